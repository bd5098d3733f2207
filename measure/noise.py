"""Noise figures of the multiplier, integrator and comparator from ngspice .noise spectra.

Every figure here is an estimate from small-signal .noise runs at fixed states, because ngspice
has no periodic noise analysis and its devices are silent in transient.
"""

import math
import re
from pathlib import Path

import numpy as np
from scipy import special

BOLTZMANN = 1.380649e-23

# instance prefixes of the chain bench and the share each belongs to
GROUPS = {
    "xmult": "multiplier",
    "xintg": "integrator",
    "xcomp": "comparator",
    "xbias": "bias",
    "xdac": "dac",
    "recho_p": "echo_source",
    "recho_n": "echo_source",
    "rrep_p": "replica_source",
    "rrep_n": "replica_source",
    "xdrive": "drivers",
}

# a device's own spectra must add up to the total within this share
SUM_TOLERANCE = 0.005


class NoiseError(RuntimeError):
    pass


def read_raw(path):
    """Frequency and every real vector of an ngspice ascii raw file, by name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"missing raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path} is not an ascii raw file") from None
    if "Flags: real" not in lines:
        raise NoiseError(f"{path} holds complex data")

    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) < 3:
            raise NoiseError(f"unparsed variable line {line!r} in {path}")
        names.append(fields[2])

    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise NoiseError(f"unparsed value line {line!r} in {path}") from None
    if len(numbers) != count * points:
        raise NoiseError(f"{path} holds {len(numbers)} values for {count} vectors of {points} points")
    table = np.array(numbers).reshape(points, count)

    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index])
    if names[0] != "frequency":
        raise NoiseError(f"{path} has no frequency scale")
    frequency = vectors.pop("frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path} has a frequency scale that does not rise")
    for name, vector in vectors.items():
        if not np.all(np.isfinite(vector)):
            raise NoiseError(f"{name} in {path} is not finite")
    return frequency, vectors


def instance(total_name):
    """The top-level instance of a device's total spectrum, onoise_n.xmult.xcore.x3.n1 giving xmult."""
    name = total_name[len("onoise_"):]
    if re.match(r"^[a-z]\.", name):
        name = name[2:]
    return name.split(".")[0]


def group_of(total_name):
    top = instance(total_name)
    for prefix, group in GROUPS.items():
        if top.startswith(prefix):
            return group
    return "other"


def device_totals(vectors):
    """The onoise spectra that are a device's total, those whose name heads other spectra."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    heads = set()
    ordered = sorted(names)
    for index, name in enumerate(ordered):
        if index + 1 < len(ordered) and ordered[index + 1].startswith(name + "_"):
            heads.add(name)
    return sorted(heads)


def shares(vectors):
    """Power spectral density (V^2/Hz) of each group, checked against the total spectrum."""
    if "onoise_spectrum" not in vectors:
        raise NoiseError("no onoise_spectrum in the noise run")
    totals = device_totals(vectors)
    if not totals:
        raise NoiseError("the noise run holds no device spectra")
    power = {}
    for name in totals:
        group = group_of(name)
        power[group] = power.get(group, 0.0) + vectors[name] ** 2
    whole = vectors["onoise_spectrum"] ** 2
    summed = sum(power.values())
    error = np.max(np.abs(summed - whole) / np.maximum(whole, 1e-300))
    if error > SUM_TOLERANCE:
        raise NoiseError(f"device spectra add up to the total only within {error:.3g}")
    return power


def _log_interpolator(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("frequency and density must be vectors of equal length, at least 2 points")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise NoiseError("a noise density is negative or not finite")
    log_f = np.log(frequency)
    log_s = np.log(np.maximum(density, 1e-300))

    def at(f):
        return np.exp(np.interp(np.log(f), log_f, log_s))
    return at


def integration_density(frequency, density, band):
    """G^2 S of an integrator's output density S_out = G^2 S / (2 pi f)^2, read in its integrating band.

    The median of S_out (2 pi f)^2 over the band is taken (V^2/s), and the band must hold at least
    three points that agree within a factor of 2, or the output is not integrating there.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape:
        raise NoiseError("frequency and density differ in length")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise NoiseError(f"fewer than 3 points in the integrating band {band[0]:g} to {band[1]:g} Hz")
    scaled = density[inside] * (2.0 * np.pi * frequency[inside]) ** 2
    if not np.all(np.isfinite(scaled)) or np.any(scaled <= 0):
        raise NoiseError("the output density is not positive in the integrating band")
    if scaled.max() > 2.0 * scaled.min():
        raise NoiseError(f"the output density times f^2 spreads {scaled.max() / scaled.min():.3g} times over the integrating band")
    return float(np.median(scaled))


def window_variance(integrated, window):
    """Variance (V^2) that one rectangular window of length window adds, for G^2 S of a white input.

    The window integrates its input with a weight of G over its length, so the variance is
    G^2 S window / 2, S being one-sided.
    """
    if integrated < 0 or window <= 0:
        raise NoiseError(f"no window variance for {integrated} V^2/s over {window} s")
    return integrated * window / 2.0


def direct_variance(frequency, density, integrated_density, low):
    """Noise above low that is not integrated: the part of a density above its integrated part."""
    frequency = np.asarray(frequency, dtype=float)
    excess = np.maximum(np.asarray(density, dtype=float) - np.asarray(integrated_density, dtype=float), 0.0)
    return band_variance(frequency, np.maximum(excess, 1e-300), low, frequency[-1])


def band_variance(frequency, density, low=None, high=None):
    """Integral of a one-sided density over [low, high] on the run's own log grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    low = frequency[0] if low is None else max(low, frequency[0])
    high = frequency[-1] if high is None else min(high, frequency[-1])
    if not low < high:
        raise NoiseError(f"band {low:g} to {high:g} Hz lies outside the run")
    at = _log_interpolator(frequency, density)
    grid = np.geomspace(low, high, 4000)
    return float(np.trapezoid(at(grid), grid))


def error_rate(signal, sigma):
    """Probability that Gaussian noise of rms sigma exceeds the signal, Q(signal/sigma)."""
    if sigma <= 0 or not math.isfinite(sigma) or not math.isfinite(signal):
        raise NoiseError(f"no error rate for signal {signal} and sigma {sigma}")
    return float(0.5 * special.erfc(signal / sigma / math.sqrt(2.0)))


def log10_error_rate(signal, sigma):
    """log10 of Q(signal/sigma), finite where Q itself underflows."""
    if sigma <= 0 or not math.isfinite(sigma) or not math.isfinite(signal):
        raise NoiseError(f"no error rate for signal {signal} and sigma {sigma}")
    x = signal / sigma
    return float(special.log_ndtr(-x) / math.log(10.0))


def signal_for_rate(rate, sigma):
    """The signal at which Q(signal/sigma) equals rate."""
    if not 0 < rate < 0.5:
        raise NoiseError(f"error rate {rate} outside (0, 0.5)")
    return float(-special.ndtri(rate) * sigma)


def thermal_ratio(current_density_squared, conductance, temp_c):
    """A port's noise current density (A^2/Hz) over 4kT times its conductance."""
    if conductance <= 0:
        raise NoiseError(f"conductance {conductance} is not positive")
    return current_density_squared / (4.0 * BOLTZMANN * (temp_c + 273.15) * conductance)


def matched_source_rms(signal, peak, energy, resistance, temp_c, count):
    """Output rms that a matched port's source noise adds to a correlator output of size signal.

    A port fed from resistance a side and matched has a differential noise of kT resistance V^2/Hz,
    two-sided. A correlator that weights the port with the pulse shape p (peak 1) passes it as
    it passes a pulse of differential peak amplitude peak, so over count pulses the noise is
    signal sqrt(kT resistance / (peak^2 energy count)), energy being the integral of p^2.
    """
    if min(peak, energy, resistance, count) <= 0 or temp_c <= -273.15:
        raise NoiseError("source noise needs a positive peak, pulse energy, resistance and count")
    return signal * math.sqrt(BOLTZMANN * (temp_c + 273.15) * resistance / (peak**2 * energy * count))
