from pathlib import Path

import pytest

from talus import noise_bench, spice

CASES = Path(__file__).parent / "cases"


def test_noise_breakdown_keeps_leaves_only():
    log = (CASES / "noise_breakdown.log").read_text()
    leaves = spice.noise_sources(log, "breakdown_hold")
    names = [name for name, _ in leaves]
    # the entry named by the device alone is left out, the flicker entry that appears twice counts twice
    assert "n.xfc.xota.xm2.nsg13_hv_pmos" not in names
    assert names.count("n.xfc.xota.xm2.nsg13_hv_pmos_flicker") == 2
    white, low = noise_bench.white_and_flicker(leaves)
    assert white == pytest.approx(3e-6 ** 2 + 4e-6 ** 2 + 1e-6 ** 2 + 48e-6 ** 2, rel=1e-9)
    assert low == pytest.approx(2 * 2e-6 ** 2, rel=1e-9)
    white, low = noise_bench.white_and_flicker(leaves, excluded=("xnext",))
    assert white == pytest.approx(3e-6 ** 2 + 4e-6 ** 2 + 1e-6 ** 2, rel=1e-9)


def test_noise_breakdown_that_does_not_add_up_fails():
    log = (CASES / "noise_breakdown.log").read_text().replace("onoise_total_rvcm_thermal = 1.0", "onoise_total_rvcm_thermal = 2.0")
    with pytest.raises(RuntimeError, match="add up"):
        spice.noise_sources(log, "breakdown_hold")
    with pytest.raises(RuntimeError, match="breakdown_out"):
        spice.noise_sources(log, "breakdown_out")


@pytest.mark.parametrize("errors", [{"c1": -30.0, "c2": 10.0, "csample": 25.0},
                                    {"csample": 25.0, "c2": 10.0, "c1": -30.0}])
def test_worst_error_counts_either_sign(errors):
    assert noise_bench.worst_error(errors) == ("c1", 30.0)
    assert noise_bench.worst_error({key: -value for key, value in errors.items()}) == ("c1", 30.0)
    with pytest.raises(ValueError):
        noise_bench.worst_error({})
