"""Small datasheet plots of the model records."""

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402


def save(figure, path, note):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Description": note, "Software": "model/plot.py"})
    pyplot.close(figure)


def correlation(path, curve, points, corner, note):
    """Model output against replica delay, with the transistor bursts as markers."""
    figure, axes = pyplot.subplots(figsize=(5.0, 3.2))
    axes.plot([delay for delay, _ in curve], [out for _, out in curve], color="tab:blue", label=f"model, {corner}")
    axes.plot([delay for delay, _ in points], [out for _, out in points], "o", color="tab:red", label="transistors")
    axes.axhline(0.0, color="0.6", linewidth=0.8)
    axes.set_xlabel("replica delay (ns)")
    axes.set_ylabel("output after 64 pulses (mV)")
    axes.grid(True, linewidth=0.4)
    axes.legend(frameon=False)
    save(figure, path, note)


def compression(path, rows, corner, note):
    """Model output less the quiet output against echo amplitude, with the straight line through the smallest echo."""
    echoes = [echo for echo, _, _ in rows]
    signals = [signal for _, _, signal in rows]
    slope = signals[0] / echoes[0]
    figure, axes = pyplot.subplots(figsize=(5.0, 3.2))
    axes.plot(echoes, signals, "o-", color="tab:blue", label=f"model, {corner}")
    axes.plot([0, echoes[-1]], [0, slope * echoes[-1]], "--", color="0.5", label="linear from 10 mVpp")
    axes.set_xlabel("echo at the matched port (mVpp)")
    axes.set_ylabel("output less quiet output (mV)")
    axes.grid(True, linewidth=0.4)
    axes.legend(frameon=False)
    save(figure, path, note)
