"""Records made with corr_model from one model bench run: correlation, echo compression, trim codes and offset spread."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from model import bench, params, plot

# an eighth of a carrier period for the plot, and every fourth point in the table
REPLICA_DELAYS_NS = [round(-2.0 + 0.03125 * k, 5) for k in range(129)]
TABLE_EVERY = 4
ECHOES_MVPP = [10, 20, 40, 60, 85, 100, 130, 170, 200, 250, 300, 340, 400]
MISMATCH_SAMPLES = 16
SAMPLES = 1000
SEED = 1
RESIDUAL_LIMIT_MV = 10.0


class RecordError(RuntimeError):
    pass


def use_spice_init(run):
    """Point ngspice at the start-up file (device libraries) that signoff left beside a run."""
    folder = Path(run).resolve().parents[2] / "spice"
    if not (folder / ".spiceinit").is_file():
        raise RecordError(f"no .spiceinit in {folder}")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


def printed_figures(path):
    """The `name = number` lines of a log, the last of each name."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)$", line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise RecordError(f"{path}: unparsed figure {line!r}") from None
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"{where} lacks {missing}")
    return [figures[name] for name in names]


def vdd_of(header):
    match = re.search(r"^\.param vdd=(\S+)", Path(header).read_text(), re.M)
    if not match:
        raise RecordError(f"{header} sets no vdd")
    return float(match[1])


def case(echo, delay=0.0, code=bench.TRIM_CODE, half=bench.TRIM_HALF, replica=bench.REFERENCE_REPLICA_MVPP):
    return (echo, replica, delay, code, half)


def correlation(folder, parameter_file):
    # a replica late by d is an echo early by d
    outputs = bench.run_model(folder, parameter_file, [case(bench.REFERENCE_ECHO_MVPP, -delay) for delay in REPLICA_DELAYS_NS])
    return list(zip(REPLICA_DELAYS_NS, outputs))


def compression(folder, parameter_file):
    quiet, *outputs = bench.run_model(folder, parameter_file, [case(0.0)] + [case(echo) for echo in ECHOES_MVPP])
    return [(echo, out, out - quiet) for echo, out in zip(ECHOES_MVPP, outputs)]


def trim_codes(folder, parameter_file):
    states = [(code, half) for code in range(params.CODES) for half in (0, 1)]
    outputs = bench.run_model(folder, parameter_file, [case(0.0, code=code, half=half) for code, half in states])
    return dict(zip(states, outputs))


def sensitivities(folder, parameter_file, names):
    """Output change of a quiet burst at code 32 for one unit of each named parameter, from the model."""
    values, table = params.read(parameter_file)
    files = [parameter_file]
    for name in names:
        changed = dict(values, **{name: values[name] + 1.0})
        path = Path(folder) / f"unit_{name}.params"
        params.write(path, changed, table, header=[f"{name} raised by one unit"])
        files.append(path)
    outputs = [bench.run_model(folder, path, [case(0.0, code=32, half=0)])[0] for path in files]
    return {name: outputs[k + 1] - outputs[0] for k, name in enumerate(names)}


def mismatch_header(text, seed):
    """A corner header with the kit's mismatch sections of MOS, resistors, capacitors and HBTs, and its own seed."""
    lines, swapped = [], 0
    for line in text.splitlines():
        match = re.match(r"^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?\s*$", line)
        if match:
            line = f"{match[1]}{match[2]}_mismatch"
            swapped += 1
        lines.append(line)
    if swapped != 5:
        raise RecordError(f"expected five model sections in the header, found {swapped}")
    out = "\n".join(lines) + "\n"
    if not re.search(r"seed=\d+", out):
        raise RecordError("the header sets no seed")
    return re.sub(r"seed=\d+", f"seed={seed}", out)


def multiplier_offsets(run, folder, samples=MISMATCH_SAMPLES):
    """DC offset (mV) and replica-pulse offset (mV ns) at the multiplier outputs over mismatch samples."""
    quiet = [entry for entry in bench.PULSE_CASES if entry[0] == "echo_quiet"]
    header_text = (run / "header.spice").read_text()
    readings = []
    for seed in range(1, samples + 1):
        header = folder / f"mismatch_{seed}.spice"
        header.write_text(mismatch_header(header_text, seed))
        runner = bench.Runner(folder, str(header), str(run / "cells.spice"), "normal")
        deck = runner.deck("pulse.sp", f"mismatch_{seed}", CONTROL=bench.pulse_control(quiet))
        figures = runner.ngspice(deck, bench.pulse_expected(quiet))
        readings.append((figures["echo_quiet_base"], figures["echo_quiet_whole"]))
    return np.array(readings)


def run_offsets(offsets_folder):
    """Signed OTA and comparator offsets of every sample of an offsets bench run."""
    samples = []
    for log in sorted(Path(offsets_folder).glob("*sample_*/run.log")):
        samples.append(need(printed_figures(log), ["ota_offset_mv", "comp_offset_mv"], log))
    if len(samples) < 3:
        raise RecordError(f"{offsets_folder} holds {len(samples)} samples of the offsets bench")
    return np.array(samples)


def offset_spread(gains, covariance, sigma_ota, sigma_comp, table, samples=SAMPLES, seed=SEED):
    """Untrimmed output offset and the residual at the code nearest to the comparator's threshold.

    gains holds the output per mV of multiplier DC offset, per mV ns of replica-pulse offset and per
    mV of OTA offset; covariance is that of the two multiplier offsets; table maps (code, 0) to the
    model's quiet output at that code.
    """
    generator = np.random.default_rng(seed)
    multiplier = generator.multivariate_normal([0.0, 0.0], covariance, samples)
    ota = generator.normal(0.0, sigma_ota, samples)
    comp = generator.normal(0.0, sigma_comp, samples)
    untrimmed = gains[0] * multiplier[:, 0] + gains[1] * multiplier[:, 1] + gains[2] * ota
    steps = np.array([table[(code, 0)] - table[(32, 0)] for code in range(params.CODES)])
    outputs = untrimmed[:, None] + steps[None, :]
    chosen = np.abs(outputs - comp[:, None]).argmin(axis=1)
    residual = outputs[np.arange(samples), chosen]
    inside = (untrimmed + steps.min() <= comp) & (comp <= untrimmed + steps.max())
    return untrimmed, residual, chosen, inside


def table(header, rows):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + ["| " + " | ".join(row) + " |" for row in rows]


def commit(text):
    """A --revision argument, which git describe gives as one word."""
    if not re.fullmatch(r"[\w.-]+", text.strip()):
        raise argparse.ArgumentTypeError(f"{text!r} is not a commit")
    return text.strip()


def opening(command, revision, corner):
    """The record's first lines, through its first paragraph."""
    return [f"<!-- generated by {command} at {revision} (model/records.py); do not edit -->", "",
            "# Model records", "",
            f"These records come from corr_model with the parameters that the model bench measured at {corner} "
            f"on commit {revision} (model/bench.py). Each output is read 5 ns after the last of 64 windows, as the system bench reads it, "
            f"with the trim code at {bench.TRIM_CODE} and the half cell {'set' if bench.TRIM_HALF else 'clear'} unless a table says otherwise. "
            "Transistor figures are bursts of the whole macro in ngspice with the extracted multiplier and the other blocks as schematics, "
            "run with the same settings as the model bench.", ""]


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("run", help="folder of one model bench run (spec/model/CORNER)")
    parser.add_argument("offsets", help="folder of an offsets bench run with mismatch samples (spec/offsets)")
    parser.add_argument("output", help="record to write (markdown)")
    parser.add_argument("--command", required=True, help="the command that made the record, for its first line")
    parser.add_argument("--revision", required=True, type=commit, help="the commit that the runs were made at")
    parser.add_argument("--plots", default="doc", help="folder for the correlation and compression plots")
    parser.add_argument("--work", default="build/model_records")
    options = parser.parse_args(arguments)

    run, work = Path(options.run), Path(options.work)
    use_spice_init(run)
    work.mkdir(parents=True, exist_ok=True)
    parameter_file = run / "model.params"
    params.read(parameter_file)
    printed = printed_figures(run / "command.log")
    aligned_model, aligned_transistor = need(printed, ["aligned_mv", "transistor_aligned_mv"], run / "command.log")
    corner = run.name

    runner = bench.Runner(work, str(run / "header.spice"), str(run / "cells.spice"), "normal")
    vdd = vdd_of(run / "header.spice")
    delayed_transistor = bench.transistor_burst(runner, "delayed", vdd)

    curve = correlation(work, parameter_file)
    compressed = compression(work, parameter_file)
    codes = trim_codes(work, parameter_file)
    gains = sensitivities(work, parameter_file, ["mult_offset_mv", "offset_mvns", "ota_offset_mv"])
    multiplier = multiplier_offsets(run, work)
    transistor_offsets = run_offsets(options.offsets)
    covariance = np.cov(multiplier.T, ddof=1)
    sigma_ota, sigma_comp = transistor_offsets.std(axis=0, ddof=1)
    untrimmed, residual, chosen, inside = offset_spread([gains["mult_offset_mv"], gains["offset_mvns"], gains["ota_offset_mv"]],
                                                        covariance, sigma_ota, sigma_comp, codes)
    model_delayed = dict(curve)[1.5]

    text = opening(options.command, options.revision, corner) + [
            "## Parameters", "",
            f"The model bench measured these at {corner}. Its DAC table of 128 currents is in the parameter file.", ""]
    values, _ = params.read(parameter_file)
    text += table(["parameter", "value", "meaning"], [[name, f"{values[name]:.5g}", about] for name, about in params.PARAMETERS.items()])
    text += ["", "## Correlation", "",
            "The replica and its windows are moved against the echo, as in the system bench's delayed burst. "
            "The table gives every fourth point of the plot, a half carrier period apart.", ""]
    rows = []
    for delay, out in curve[::TABLE_EVERY]:
        beside = {0.0: f"{aligned_transistor:.1f}", 1.5: f"{delayed_transistor:.1f}"}.get(delay, "")
        rows.append([f"{delay:+.3f}", f"{out:.2f}", beside])
    text += table(["replica delay (ns)", "model (mV)", "transistors (mV)"], rows)
    text += ["", f"The model reads {dict(curve)[0.0]:.1f} mV aligned against the transistors' {aligned_transistor:.1f} mV, "
             f"and {model_delayed:.2f} mV with the replica 1.5 ns late against the transistors' {delayed_transistor:.2f} mV.", "",
             "## Echo compression", "",
             "The output with the echo quiet (replica on) is subtracted in the last column.", ""]
    text += table(["echo (mVpp)", "output (mV)", "less the quiet output (mV)", "that per echo (mV/mVpp)"],
                  [[f"{echo}", f"{out:.2f}", f"{signal:.2f}", f"{signal / echo:.4f}"] for echo, out, signal in compressed])
    text += ["", "## Trim codes", "",
             "Output of a burst with the echo quiet and the replica on, at every code with the half cell clear and set.", ""]
    text += table(["code", "half clear (mV)", "half set (mV)", "step from the code below (mV)"],
                  [[f"{code}", f"{codes[(code, 0)]:.2f}", f"{codes[(code, 1)]:.2f}",
                    "" if code == 0 else f"{codes[(code, 0)] - codes[(code - 1, 0)]:.3f}"] for code in range(params.CODES)])
    sigma_dc, sigma_pulse = np.sqrt(np.diag(covariance))
    text += ["", "## Offset spread", "",
             f"The spread is drawn over {SAMPLES} samples (seed {SEED}) from transistor sigmas, and carried to the output by the model's own "
             "sensitivities. The OTA and comparator sigmas come from the offsets bench's mismatch run. The multiplier's two offsets, "
             f"its DC output and the output of a replica pulse with the echo quiet, come from {MISMATCH_SAMPLES} runs of the model bench's pulse deck "
             "on the kit's mismatch model sections with seeds 1 to 16, and are drawn with their measured covariance. "
             "The trim takes the code whose output is nearest to the comparator's own offset, which is where the search ends. "
             "The model holds no mismatch of the window gate's charge and no kick of the comparator's strobe on the integrator outputs, "
             "so this spread leaves both out. The trim bench measures them on transistors.", ""]
    text += table(["source", "sigma", "output per unit (mV)", "output sigma (mV)"], [
        ["multiplier DC output (mV)", f"{sigma_dc:.3f}", f"{gains['mult_offset_mv']:.2f}", f"{abs(gains['mult_offset_mv']) * sigma_dc:.2f}"],
        ["multiplier output of a replica pulse (mV ns)", f"{sigma_pulse:.4f}", f"{gains['offset_mvns']:.2f}", f"{abs(gains['offset_mvns']) * sigma_pulse:.2f}"],
        ["OTA input (mV)", f"{sigma_ota:.3f}", f"{gains['ota_offset_mv']:.2f}", f"{abs(gains['ota_offset_mv']) * sigma_ota:.2f}"],
        ["comparator input (mV)", f"{sigma_comp:.3f}", "1 (at the threshold)", f"{sigma_comp:.2f}"],
    ])
    over = int((np.abs(residual) > RESIDUAL_LIMIT_MV).sum())
    text += ["", *table(["figure", "value"], [
        ["untrimmed output sigma (mV)", f"{untrimmed.std(ddof=1):.2f}"],
        ["largest untrimmed output (mV)", f"{np.abs(untrimmed).max():.2f}"],
        ["samples inside the DAC's range", f"{int(inside.sum())} of {SAMPLES}"],
        ["residual sigma after trim (mV)", f"{residual.std(ddof=1):.2f}"],
        ["largest residual after trim (mV)", f"{np.abs(residual).max():.2f}"],
        [f"samples over {RESIDUAL_LIMIT_MV:g} mV after trim", f"{over} of {SAMPLES}"],
        ["codes used", f"{chosen.min()} to {chosen.max()}"],
    ])]
    Path(options.output).write_text("\n".join(text) + "\n")
    print(f"wrote {options.output}")
    note = f"generated by {options.command} at {options.revision} (model/records.py, model/plot.py)"
    plot.correlation(Path(options.plots) / "model_correlation.png", curve, [(0.0, aligned_transistor), (1.5, delayed_transistor)], corner, note)
    plot.compression(Path(options.plots) / "model_compression.png", compressed, corner, note)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RecordError, bench.BenchError, params.ParameterError) as error:
        print(f"model records failed: {error}", file=sys.stderr)
        sys.exit(1)
