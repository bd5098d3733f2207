"""Datasheet plots drawn from the runs that `signoff run signoff/correlator.toml` leaves."""

import argparse
import math
import re
import sys
import tomllib
import warnings
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from .pulses import BURST_S
from .s11 import BAND_HZ, reflection, worst_db
from .wrdata import DataError, read_complex

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/correlator.limits.toml"
GENERATOR = "measure/datasheet_plots.py"
SIZE_IN = (6.0, 3.5)
DPI = 100

BURSTS = ("aligned", "inverted", "delayed")
WAKE_COLUMNS = ("supply", "vcmi", "vcmo", "mult_cm", "out_cm")
WAKE_SHOWN_NS = 400
GRID_S = 1e-9

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(Error\b|Traceback|.*simulation\(s\) aborted)")
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<number>\d+)$")


@dataclass
class Limits:
    corners: list
    s11_max_db: float
    residual_max_mv: float
    samples: int
    sample_corner: str
    wake_max_ns: float


def read_limits(path=LIMITS):
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DataError(f"cannot read {path}: {error}") from None
    rows = {row.get("name"): row for row in config.get("spec", [])}
    corners = [corner.get("name") for corner in config.get("corner", [])]
    if len(corners) != 3 or not all(corners):
        raise DataError(f"{path} names {len(corners)} corners, the plots expect three")

    # mismatch runs at the row's own corner, or else at the typical one
    typical = [corner.get("name") for corner in config.get("corner", []) if corner.get("process") == "tt"]
    sample_corners = rows.get("residual_offset", {}).get("corners", typical)
    if len(sample_corners) != 1:
        raise DataError(f"{path} gives the residual offset's samples {len(sample_corners)} corners, the plots expect one")
    try:
        return Limits(corners, float(rows["s11_echo"]["max"]), float(rows["residual_offset"]["max"]),
                      int(rows["residual_offset"]["samples"]), sample_corners[0], float(rows["wakeup"]["max"]))
    except (KeyError, TypeError, ValueError) as error:
        raise DataError(f"{path} lacks a row or key that the plots need: {error}") from None


def printed_figures(log, names):
    """Figures that a run printed as `name = number`; each named figure must be printed exactly once."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise DataError(f"cannot read {log}: {error}") from None
    found = {}
    for line in text.splitlines():
        if ERROR.match(line):
            raise DataError(f"{log} says {line.strip()!r}")
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise DataError(f"{log} prints {match[1]} more than once")
        try:
            value = float(match[2])
        except ValueError:
            raise DataError(f"{log}: {match[1]} is {match[2]!r}, not a number") from None
        if not math.isfinite(value):
            raise DataError(f"{log}: {match[1]} is {match[2]}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DataError(f"{log} does not print {', '.join(missing)}")
    return found


def read_waveform(path, names, points=2):
    """Time and named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not Path(path).is_file():
        raise DataError(f"{path} is missing")
    try:
        with open(path) as stream:
            header = stream.readline().split()
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                table = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise DataError(f"{path}: {error}") from None
    expected = ["time", *names]
    if header != expected:
        raise DataError(f"{path}: columns are {header}, expected {expected}")
    if table.shape[0] < points or table.shape[1] != len(expected):
        raise DataError(f"{path}: expected at least {points} rows of {len(expected)} columns, got shape {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise DataError(f"{path}: times must rise and every value must be finite")
    return table[:, 0], {name: table[:, k + 1] for k, name in enumerate(names)}


def corner_run(runs, bench, corner):
    folder = Path(runs) / "spec" / bench / corner
    if not folder.is_dir():
        raise DataError(f"no run of the {bench} bench at {corner}: {folder} is missing")
    return folder


def sample_runs(runs, bench, corner, count):
    """Mismatch runs of a bench at a corner in sample order; samples 1 to count must all be there, and no other."""
    folder = Path(runs) / "spec" / bench
    if not folder.is_dir():
        raise DataError(f"no run of the {bench} bench: {folder} is missing")
    found = {}
    for entry in folder.iterdir():
        match = SAMPLE.match(entry.name)
        if match and match["corner"] == corner and entry.is_dir():
            found[int(match["number"])] = entry
    if sorted(found) != list(range(1, count + 1)):
        raise DataError(f"{folder} holds samples {sorted(found)} at {corner}, expected 1 to {count}")
    return [found[number] for number in sorted(found)]


def worst(values):
    """Key and value of the largest value."""
    if not values:
        raise DataError("nothing to pick a worst from")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def s11_curves(runs, corners):
    curves, sources = {}, []
    for corner in corners:
        path = corner_run(runs, "s11", corner) / "s11.csv"
        frequency, impedance = read_complex(path)
        curves[corner] = (frequency, impedance, worst_db(frequency, impedance))
        sources.append(path)
    return curves, sources


def burst_waveforms(runs, corners):
    waveforms, sources = {}, []
    for corner in corners:
        folder = corner_run(runs, "system", corner)
        path = folder / "bursts.csv"
        aligned_mv = printed_figures(folder / "run.log", ["aligned_mv"])["aligned_mv"]
        time, columns = read_waveform(path, ["out_diff"])
        span = time[-1] - time[0]
        if abs(span - len(BURSTS) * BURST_S) > GRID_S:
            raise DataError(f"{path} spans {span * 1e9:.1f} ns, not the last {len(BURSTS)} bursts of {BURST_S * 1e9:.0f} ns")
        waveforms[corner] = (time - time[0], columns["out_diff"], aligned_mv)
        sources += [path, folder / "run.log"]
    return waveforms, sources


def trim_offsets(runs, corner, count):
    offsets, sources = [], []
    for folder in sample_runs(runs, "trim", corner, count):
        log = folder / "run.log"
        figures = printed_figures(log, ["untrimmed_mv", "residual_mv"])
        offsets.append((figures["untrimmed_mv"], figures["residual_mv"]))
        sources.append(log)
    return (corner, np.array(offsets)), sources


def wake_waveforms(runs, corners):
    waveforms, sources = {}, []
    for corner in corners:
        folder = corner_run(runs, "wake", corner)
        figures = printed_figures(folder / "run.log", ["enable_at", "ready_ns"])
        time, columns = read_waveform(folder / "wake.csv", list(WAKE_COLUMNS))
        if not time[0] < figures["enable_at"] < time[-1]:
            raise DataError(f"{folder / 'wake.csv'} does not span the enable edge at {figures['enable_at']:g} s")
        waveforms[corner] = ((time - figures["enable_at"]) * 1e9, columns, figures["ready_ns"])
        sources += [folder / "wake.csv", folder / "run.log"]
    return waveforms, sources


def load(runs, limits):
    """Every curve and figure that the plots need, read before anything is drawn."""
    return {
        "s11": s11_curves(runs, limits.corners),
        "bursts": burst_waveforms(runs, limits.corners),
        "trim": trim_offsets(runs, limits.sample_corner, limits.samples),
        "wake": wake_waveforms(runs, limits.corners),
    }


def shown(path, runs):
    """A path inside the run folder, relative to it."""
    return Path(path).resolve().relative_to(Path(runs).resolve()).as_posix()


def source_folders(paths, runs):
    """Run folders of the files in their order, relative to the run folder, one brace pattern for the
    folders that share a parent."""
    parents = {}
    for path in paths:
        folder = Path(path).parent
        names = parents.setdefault(folder.parent, [])
        if folder.name not in names:
            names.append(folder.name)
    parts = []
    for parent, names in parents.items():
        samples = [SAMPLE.match(name) for name in names]
        if len(names) > 2 and all(samples) and len({match["corner"] for match in samples}) == 1 \
                and [int(match["number"]) for match in samples] == list(range(1, len(names) + 1)):
            parts.append(f"{shown(parent, runs)}/{samples[0]['corner']}_sample_{{1..{len(names)}}}")
        elif len(names) == 1:
            parts.append(f"{shown(parent, runs)}/{names[0]}")
        else:
            parts.append(f"{shown(parent, runs)}/{{{','.join(names)}}}")
    return " ".join(parts)


def corner_colours(corners):
    return dict(zip(corners, ["tab:blue", "tab:red", "tab:green"]))


def new_figure(columns=1):
    figure, axes = pyplot.subplots(1, columns, figsize=SIZE_IN)
    return figure, axes


def save(figure, path, sources, commit, top=1.0):
    note = f"{GENERATOR}, from {sources} of the run at commit {commit}"
    figure.text(0.01, 0.01, note, fontsize=5, color="0.4", ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, top))
    figure.savefig(path, dpi=DPI, metadata={"Software": GENERATOR, "Source": sources, "Comment": f"commit {commit}"})
    pyplot.close(figure)


def draw_s11(path, curves, limits, sources, commit):
    figure, axes = new_figure()
    colours = corner_colours(limits.corners)
    for corner, (frequency, impedance, worst_value) in curves.items():
        s11_db = 20 * np.log10(np.maximum(np.abs(reflection(impedance)), 1e-12))
        axes.plot(frequency / 1e9, s11_db, color=colours[corner], label=f"{corner}, worst {worst_value:.1f} dB")
    axes.axhline(limits.s11_max_db, color="0.3", linestyle="--", linewidth=1, label=f"limit {limits.s11_max_db:g} dB")
    highest = max(float(np.max(line.get_ydata())) for line in axes.get_lines()[:-1])
    axes.set_ylim(top=max(limits.s11_max_db, highest) + 5)
    axes.set_xlim(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential S11 (dB)")
    axes.grid(True, linewidth=0.4)
    axes.legend(frameon=False, fontsize=8, loc="upper center", ncol=2)
    save(figure, path, sources, commit)


def draw_bursts(path, waveforms, limits, sources, commit):
    figure, axes = new_figure()
    colours = corner_colours(limits.corners)
    for corner, (time, out_diff, aligned_mv) in waveforms.items():
        axes.plot(time * 1e6, out_diff * 1e3, color=colours[corner], linewidth=1, label=f"{corner}, aligned {aligned_mv:.0f} mV")
    burst_us = BURST_S * 1e6
    for n, kind in enumerate(BURSTS):
        if n:
            axes.axvline(n * burst_us, color="0.6", linewidth=0.8)
        axes.text((n + 0.5) * burst_us, 1.01, kind, transform=axes.get_xaxis_transform(), ha="center", va="bottom", fontsize=8)
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.set_xlim(0, len(BURSTS) * burst_us)
    axes.set_xlabel("time from the start of the aligned burst (us)")
    axes.set_ylabel("out_p - out_n (mV)")
    axes.grid(True, linewidth=0.4)
    axes.legend(frameon=False, fontsize=8, loc="upper right")
    save(figure, path, sources, commit)


def draw_trim(path, trim, limits, sources, commit):
    corner, offsets = trim
    figure, axes = new_figure()
    samples = np.arange(1, len(offsets) + 1)
    worst_sample, worst_residual = worst({n: value for n, value in zip(samples, offsets[:, 1])})
    axes.plot(samples, offsets[:, 0], "o", markerfacecolor="none", color="tab:blue", label="before trim")
    axes.plot(samples, offsets[:, 1], "o", color="tab:red", label=f"after trim, worst {worst_residual:.2f} mV (sample {worst_sample})")
    axes.axhline(limits.residual_max_mv, color="0.3", linestyle="--", linewidth=1, label=f"limit after trim {limits.residual_max_mv:g} mV")
    # symlog keeps a residual of zero on the plot, where a log axis would drop it
    axes.set_yscale("symlog", linthresh=0.1)
    axes.set_ylim(bottom=0)
    axes.set_xticks(samples)
    axes.set_xlabel(f"mismatch sample ({corner})")
    axes.set_ylabel("output offset magnitude (mV)")
    axes.grid(True, linewidth=0.4)
    axes.legend(frameon=False, fontsize=8)
    save(figure, path, sources, commit)


def draw_wake(path, waveforms, limits, sources, commit):
    figure, (supply_axes, input_axes, output_axes) = new_figure(3)
    colours = corner_colours(limits.corners)
    for corner, (time, columns, ready_ns) in waveforms.items():
        colour = colours[corner]
        supply_axes.plot(time, columns["supply"] * 1e3, color=colour, linewidth=1, label=f"{corner}, ready {ready_ns:.0f} ns")
        input_axes.plot(time, columns["vcmi"], color=colour, linewidth=1)
        input_axes.plot(time, columns["mult_cm"], color=colour, linewidth=1, linestyle="--")
        output_axes.plot(time, columns["vcmo"], color=colour, linewidth=1)
        output_axes.plot(time, columns["out_cm"], color=colour, linewidth=1, linestyle="--")
    supply_axes.plot([], [], color="0.3", linewidth=1, linestyle=":", label=f"limit {limits.wake_max_ns:g} ns")
    supply_axes.set_ylabel("supply current (mA)")
    input_axes.set_ylabel("vcmi, multiplier cm (V)")
    output_axes.set_ylabel("vcmo, integrator cm (V)")
    input_axes.plot([], [], color="0.3", linewidth=1, label="vcmi")
    input_axes.plot([], [], color="0.3", linewidth=1, linestyle="--", label="multiplier cm")
    output_axes.plot([], [], color="0.3", linewidth=1, label="vcmo")
    output_axes.plot([], [], color="0.3", linewidth=1, linestyle="--", label="integrator cm")
    for axes in (supply_axes, input_axes, output_axes):
        axes.axvline(limits.wake_max_ns, color="0.3", linestyle=":", linewidth=1)
        axes.set_xlim(-20, WAKE_SHOWN_NS)
        axes.set_xlabel("time after en (ns)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.yaxis.label.set_size(8)
        axes.grid(True, linewidth=0.4)
    input_axes.legend(frameon=False, fontsize=6, loc="lower right")
    output_axes.legend(frameon=False, fontsize=6, loc="lower right")
    figure.legend(*supply_axes.get_legend_handles_labels(), frameon=False, fontsize=7, loc="upper center", ncol=4)
    save(figure, path, sources, commit, top=0.93)


PLOTS = {
    "s11": ("datasheet_s11.png", draw_s11, "differential S11 at the echo pins"),
    "bursts": ("datasheet_bursts.png", draw_bursts, "integrator output through the aligned, inverted and delayed bursts of the system bench"),
    "trim": ("datasheet_trim.png", draw_trim, "output offset before and after trim over the mismatch samples of the trim bench"),
    "wake": ("datasheet_wake.png", draw_wake, "supply current and common-mode levels after en rises (ready time in the legend)"),
}


def record(path, command, commit, drawn):
    lines = [
        "# Datasheet plots",
        "",
        f"Generated by {GENERATOR} (make datasheet-plots) from the runs of `{command}` at commit {commit}. Do not edit by hand.",
        "",
        "Every plot comes from transistor-level ngspice runs of `signoff run signoff/correlator.toml`, with the multiplier core "
        "and its CMFB amplifier from their extraction and the other blocks from their schematics. Limits are the specification's. "
        "The folders that each plot is drawn from are inside the run's output folder.",
        "",
        "| plot | shows | drawn from |",
        "|---|---|---|",
    ]
    for name, shows, sources in drawn:
        lines.append(f"| {name} | {shows} | {sources} |")
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.datasheet_plots", description=__doc__)
    parser.add_argument("runs", nargs="?", default="build/signoff/correlator", help="folder that signoff run leaves")
    parser.add_argument("out", nargs="?", default="doc", help="folder for the plots and their list")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file that names the corners, samples and limits")
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--revision", required=True, help="the commit that the runs were made at")
    options = parser.parse_args(arguments)

    try:
        commit = options.revision.strip()
        if not commit:
            raise DataError("no commit given for the runs, which make signoff writes into the run folder")
        limits = read_limits(options.limits)
        if not Path(options.runs).is_dir():
            raise DataError(f"{options.runs} is missing, run make signoff first")
        data = load(options.runs, limits)
        out = Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        drawn = []
        for key, (name, draw, shows) in PLOTS.items():
            values, paths = data[key]
            sources = source_folders(paths, options.runs)
            draw(out / name, values, limits, sources, commit)
            drawn.append((name, shows, sources))
        record(out / "datasheet_plots.md", options.command, commit, drawn)
    except DataError as error:
        raise SystemExit(f"datasheet plots: {error}") from None
    for name, _, _ in drawn:
        print(f"wrote {out / name}")


if __name__ == "__main__":
    main(sys.argv[1:])
