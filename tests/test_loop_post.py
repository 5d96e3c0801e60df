import pytest

from talus import loop_post


def write(folder, text):
    (folder / "loop_op.dat").write_text(text)
    return folder


def test_points_at_equilibrium_pass(tmp_path):
    loop_post.check_operating_points(write(tmp_path, "0 0.0042 17.58\n1 -0.0031 17.58\n"))


@pytest.mark.parametrize("text", [
    "0 1052.8 1.817\n1 0.004 17.5\n",   # the transfer point of the transient fallback at slow_cold
    "0 0.004 17.5\n1 -12.0 17.5\n",     # the hold point off by a little more than the limit
])
def test_point_off_equilibrium_fails(tmp_path, text):
    with pytest.raises(ValueError, match="at the operating point"):
        loop_post.check_operating_points(write(tmp_path, text))


@pytest.mark.parametrize("text", ["", "0 0.004 17.5\n", "0 0.004 17.5\n0 0.004 17.5\n", "0 nan 17.5\n1 0 17.5\n",
                                  "0 0.004\n1 0.004\n"])
def test_missing_or_garbled_points_fail(tmp_path, text):
    with pytest.raises(ValueError):
        loop_post.check_operating_points(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        loop_post.check_operating_points(tmp_path)
