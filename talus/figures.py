import sys


def emit(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}", flush=True)


def fail(message):
    print(f"error: {message}", file=sys.stderr, flush=True)
    raise SystemExit(1)
