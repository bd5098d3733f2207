"""corr_model's parameters from the figures of the block runs."""

import math

import numpy as np
from scipy import optimize


class ExtractionError(ValueError):
    pass


def echo_shape(echo, reference, compression):
    """Conversion at an echo amplitude (mVpp) over that at the reference, for a compression in 1/Vpp^2."""
    return echo / reference * math.sqrt((1 + compression * (reference * 1e-3) ** 2) / (1 + compression * (echo * 1e-3) ** 2))


def echo_compression(reference, signals):
    """Compression (1/Vpp^2) from {echo amplitude in mVpp: signal area}, the reference among them.

    Bounded at zero, so a linear or expanding multiplier gives zero.
    """
    if reference not in signals or len(signals) < 2:
        raise ExtractionError("the echo sweep needs the reference amplitude and one more")
    if signals[reference] <= 0:
        raise ExtractionError(f"the conversion at the reference echo is {signals[reference]}")
    points = [(echo, area / signals[reference]) for echo, area in signals.items() if echo != reference]

    def error(compression):
        return sum((echo_shape(echo, reference, compression) - ratio) ** 2 for echo, ratio in points)

    largest = 1e4
    found = optimize.minimize_scalar(error, bounds=(0.0, largest), method="bounded", options={"xatol": 1e-9})
    if found.x >= largest * 0.999:
        raise ExtractionError("the echo compression runs to the end of its range")
    return found.x if found.x > 1e-6 else 0.0


def replica_knee(reference, lower, ratio):
    """Knee of tanh(replica/knee) from the conversion at a lower replica amplitude over that at the reference."""
    if not 0 < lower < reference:
        raise ExtractionError("the lower replica amplitude must be under the reference")
    linear = lower / reference
    if not linear < ratio < 1:
        raise ExtractionError(f"replica ratio {ratio:g} is outside ({linear:g}, 1), which tanh cannot give")

    def error(x):
        return math.tanh(x * linear) / math.tanh(x) - ratio

    x = optimize.brentq(error, 1e-6, 60.0, xtol=1e-12)
    return reference / x


def correlation_sigma(delay, ratio, carrier_ghz):
    """Gaussian width of exp(-t^2/2s^2) cos(2 pi f t) that gives ratio at delay (ns)."""
    carrier = math.cos(2 * math.pi * carrier_ghz * delay)
    if abs(carrier) < 0.5:
        raise ExtractionError(f"a delay of {delay} ns sits near a zero of the carrier")
    envelope = ratio / carrier
    if not 0 < envelope < 1:
        raise ExtractionError(f"envelope ratio {envelope:g} at {delay} ns is outside (0, 1)")
    return abs(delay) / math.sqrt(-2 * math.log(envelope))


def summing_fit(outputs_mv, summing_mv):
    """Offset (mV), gain and inverse-gain rise (1/V^2) from summing-node against output readings.

    The summing node is offset + out/gain * (1 + drop * out^2), fitted by least squares.
    """
    out = np.asarray(outputs_mv, float) * 1e-3
    summing = np.asarray(summing_mv, float) * 1e-3
    if out.size < 4 or out.size != summing.size:
        raise ExtractionError("the gain fit needs at least four pairs of readings")
    if np.ptp(out) < 0.05:
        raise ExtractionError("the outputs of the gain fit span under 50 mV")
    basis = np.column_stack([np.ones_like(out), out, out**3])
    (offset, linear, cubic), *_ = np.linalg.lstsq(basis, summing, rcond=None)
    if linear <= 0:
        raise ExtractionError(f"the summing node does not follow the output (slope {linear:g})")
    return offset * 1e3, 1 / linear, cubic / linear


def summing_mv(output_mv, values):
    """Summing-node difference that the model puts behind an output, in mV."""
    level = output_mv * 1e-3
    return output_mv / values["dc_gain_v_per_v"] * (1 + values["dc_gain_drop_per_v2"] * level**2) + values["ota_offset_mv"]


def gain_against_level(levels_mv, gains):
    """Gain at zero output and its relative drop per volt of |output|, g0 (1 - d |out|), by least squares."""
    level = np.abs(np.asarray(levels_mv, float)) * 1e-3
    gain = np.asarray(gains, float)
    if level.size < 3 or level.size != gain.size:
        raise ExtractionError("the gain against level needs three readings or more")
    if np.ptp(level) < 0.05:
        raise ExtractionError("the levels of the gain fit span under 50 mV")
    slope, intercept = np.polyfit(level, gain, 1)
    if intercept <= 0:
        raise ExtractionError(f"the gain at zero output is {intercept:g}")
    return intercept, -slope / intercept


def window_fit(levels_mv, areas_mvns, steps_mv, spans_ns, summing):
    """Steady gain and the share of the output lost at each window, from windows of one or more lengths.

    Each step is g (area - span summing) - loss level, solved for g and loss by least squares.
    """
    level = np.asarray(levels_mv, float)
    area = np.asarray(areas_mvns, float)
    step = np.asarray(steps_mv, float)
    behind = np.asarray(spans_ns, float) * np.asarray(summing, float)
    if not (level.size == area.size == step.size == behind.size) or level.size < 3:
        raise ExtractionError("the window fit needs three matching readings or more")
    if np.ptp(level) < 50:
        raise ExtractionError("the levels of the window fit span under 50 mV")
    basis = np.column_stack([area - behind, -level])
    (gain, loss), *_ = np.linalg.lstsq(basis, step, rcond=None)
    if gain <= 0:
        raise ExtractionError(f"the steady gain is {gain:g}")
    return gain, loss


def leak(first_mv, second_mv, span_ns):
    """Relative droop per ns between two readings of a held output."""
    if span_ns <= 0 or first_mv == 0 or second_mv / first_mv <= 0:
        raise ExtractionError("droop needs two readings of one sign over a positive span")
    return math.log(first_mv / second_mv) / span_ns


def transresistance(currents_ua, voltages_mv):
    """Slope (mV/uA) and intercept (mV) of the multiplier output against the DAC current."""
    current = np.asarray(currents_ua, float)
    voltage = np.asarray(voltages_mv, float)
    if current.size < 2 or current.size != voltage.size or np.ptp(current) == 0:
        raise ExtractionError("the DAC fit needs readings at two currents or more")
    slope, intercept = np.polyfit(current, voltage, 1)
    return slope, intercept


def error_pct(model, transistors):
    if transistors == 0:
        raise ExtractionError("the transistors' figure is zero")
    return abs(model - transistors) / abs(transistors) * 100
