import math

import numpy as np
import pytest

from conftest import ROOT
from measure import noise, noise_bench

CASES = ROOT / "tests/cases/noise"
FREQUENCY = np.logspace(4, 10.3, 127)

# an ideal differential integrator: 9.6 kohm into 0.75 pF, and two 9.6 kohm resistors' noise at 27 C
GAIN = 1.0 / (9.6e3 * 0.75e-12)
WHITE = 2 * 4 * noise.BOLTZMANN * 300.15 * 9.6e3
OPEN_LOOP_POLE = 170e3


def integrator_output(white=WHITE):
    return GAIN**2 * white / ((2 * np.pi * FREQUENCY) ** 2 + (2 * np.pi * OPEN_LOOP_POLE) ** 2)


def test_white_input_gives_known_window_rms():
    # G^2 S T / 2 = (1.389e8)^2 x 3.181e-16 x 1e-9 = 6.137e-9 V^2, 78.3 uV
    integrated = noise.integration_density(FREQUENCY, integrator_output(), noise_bench.INTEGRATING_BAND)
    assert integrated == pytest.approx(GAIN**2 * WHITE, rel=0.01)
    assert math.sqrt(noise.window_variance(integrated, 2e-9)) == pytest.approx(78.34e-6, rel=0.01)


def test_window_variance_grows_with_length_not_its_square():
    assert noise.window_variance(6.0, 4e-9) == pytest.approx(2 * noise.window_variance(6.0, 2e-9))
    assert noise.window_variance(6.0, 2e-9) == pytest.approx(6e-9)


def test_density_that_does_not_integrate_fails():
    flat = np.full(FREQUENCY.shape, 1e-16)
    with pytest.raises(noise.NoiseError, match="spreads"):
        noise.integration_density(FREQUENCY, flat, noise_bench.INTEGRATING_BAND)


def test_band_without_points_fails():
    with pytest.raises(noise.NoiseError, match="fewer than 3"):
        noise.integration_density(FREQUENCY, integrator_output(), (2.0e6, 2.1e6))


def test_negative_density_fails():
    density = integrator_output()
    density[5] = -1.0
    with pytest.raises(noise.NoiseError):
        noise.band_variance(FREQUENCY, density)


def test_flat_band_variance():
    density = np.full(FREQUENCY.shape, 1e-18)
    assert noise.band_variance(FREQUENCY, density, 1e6, 1e9) == pytest.approx(1e-18 * (1e9 - 1e6), rel=1e-3)


def test_direct_variance_takes_only_the_excess():
    integrated = integrator_output()
    excess = np.where(FREQUENCY > 0.999e7, 4e-18, 0.0)
    variance = noise.direct_variance(FREQUENCY, integrated + excess, integrated, 1e7)
    assert variance == pytest.approx(4e-18 * (FREQUENCY[-1] - 1e7), rel=0.01)


def test_error_rate_and_its_inverse():
    assert noise.error_rate(3.0902, 1.0) == pytest.approx(1e-3, rel=1e-3)
    assert noise.signal_for_rate(1e-3, 0.5) == pytest.approx(1.5451, rel=1e-3)
    assert noise.log10_error_rate(5.0, 1.0) == pytest.approx(math.log10(2.8665e-7), abs=1e-3)
    # Q(299) underflows, its logarithm does not: -x^2 / (2 ln 10) less a small term
    assert noise.log10_error_rate(199.0, 0.6655) == pytest.approx(-19420, rel=1e-3)


def test_error_rate_without_noise_fails():
    with pytest.raises(noise.NoiseError):
        noise.error_rate(1.0, 0.0)
    with pytest.raises(noise.NoiseError):
        noise.signal_for_rate(0.7, 1.0)


def test_matched_source_rms():
    # sqrt(kT 50 / (1e-10 x 64)) at 27 C is 5.689e-6 of the signal
    assert noise.matched_source_rms(1.0, 1.0, 1e-10, 50.0, 27.0, 64) == pytest.approx(5.689e-6, rel=1e-3)
    assert noise.matched_source_rms(1.0, 2.0, 1e-10, 50.0, 27.0, 64) == pytest.approx(5.689e-6 / 2, rel=1e-3)


def test_thermal_ratio():
    conductance = 1e-4
    current = 4 * noise.BOLTZMANN * (85 + 273.15) * conductance
    assert noise.thermal_ratio(current, conductance, 85.0) == pytest.approx(1.0)
    assert noise.thermal_ratio(current, conductance, 27.0) == pytest.approx(358.15 / 300.15)
    with pytest.raises(noise.NoiseError):
        noise.thermal_ratio(current, -conductance, 27.0)


def test_raw_file_and_shares():
    frequency, vectors = noise.read_raw(CASES / "shares.raw")
    assert list(frequency) == [1e6, 1e7, 1e8]
    power = noise.shares(vectors)
    assert set(power) == {"integrator", "multiplier", "echo_source"}
    assert power["integrator"] == pytest.approx(np.full(3, 9e-18))
    assert power["multiplier"] == pytest.approx(np.full(3, 16e-18))


@pytest.mark.parametrize("name", ["truncated.raw", "unparsed.raw", "missing.raw"])
def test_garbled_raw_file_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(CASES / name)


def test_device_spectra_that_miss_the_total_fail():
    _, vectors = noise.read_raw(CASES / "unbalanced.raw")
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.shares(vectors)


def test_groups():
    assert noise.group_of("onoise_n.xmult.xcore.x3.nsg13_lv_pmos") == "multiplier"
    assert noise.group_of("onoise_r.xintg.xota.xcrf.r1") == "integrator"
    assert noise.group_of("onoise_recho_n") == "echo_source"
    assert noise.group_of("onoise_n.xdrive_win.x1.nsg13_lv_nmos") == "drivers"
    assert noise.group_of("onoise_n.xother.m1") == "other"
