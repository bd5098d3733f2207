import pytest

from conftest import ROOT
from measure import noise, noise_bench

CASES = ROOT / "tests/cases/noise"


def test_quad_gates_from_coupling_capacitors():
    assert noise_bench.quad_gates(CASES / "coupling.spice") == ("a_n6510_3614", "a_n5698_1020")


@pytest.mark.parametrize("name", ["coupling_one_side.spice", "missing.spice"])
def test_quad_gates_need_both_capacitors(name):
    with pytest.raises((noise_bench.BenchError, OSError)):
        noise_bench.quad_gates(CASES / name)


def kit_values(ratio, gamma):
    values = {"kit_temp_c": 27.0}
    unit = 4 * noise.BOLTZMANN * 300.15
    for port in noise_bench.KIT_FREQUENCY:
        values[f"kit_{port}_g"] = 1e-4
        values[f"kit_{port}_gm"] = 1e-3
        if port in ("nmos", "pmos"):
            values[f"kit_{port}_in2"] = gamma * unit * 1e-3
        else:
            values[f"kit_{port}_in2"] = ratio * unit * 1e-4
    return values


def test_kit_within_bounds():
    figures, failures = noise_bench.kit_figures(kit_values(1.0, 0.8))
    assert failures == []
    assert figures["kit_rppd_thermal_ratio"] == pytest.approx(1.0)
    assert figures["kit_nmos_gamma"] == pytest.approx(0.8)


@pytest.mark.parametrize("ratio, gamma", [(0.5, 0.8), (2.0, 0.8), (1.0, -0.8), (1.0, 8.0)])
def test_kit_out_of_bounds_fails(ratio, gamma):
    _, failures = noise_bench.kit_figures(kit_values(ratio, gamma))
    assert failures


def test_parse_figures():
    text = "kit_temp_c = 27\nnoise words\nsteer_ua = 47.1\n"
    assert noise_bench.parse_figures(text, ["kit_temp_c", "steer_ua"]) == {"kit_temp_c": 27.0, "steer_ua": 47.1}


@pytest.mark.parametrize("text", ["steer_ua = 47.1\n", "kit_temp_c = nan\nsteer_ua = 1\n", "kit_temp_c = 2x7\nsteer_ua = 1\n"])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(noise_bench.BenchError):
        noise_bench.parse_figures(text, ["kit_temp_c", "steer_ua"])


def test_source_noise_per_mv_of_aligned_output():
    # the record at ab5095d gave 8.57 uV at typ (27 C) against 199 mV aligned, and 5.83 uV at fast_hot against 124 mV
    assert 199.0 * noise_bench.source_figure(27.0) == pytest.approx(8.57, abs=0.01)
    assert 124.0 * noise_bench.source_figure(85.0) == pytest.approx(5.83, abs=0.01)
    # kT R noise, so the rms follows the square root of the absolute temperature
    assert noise_bench.source_figure(85.0) / noise_bench.source_figure(-20.0) == pytest.approx((358.15 / 253.15) ** 0.5)
