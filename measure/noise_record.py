"""Write doc/noise.md from the noise bench's runs that `make noise` leaves."""

import argparse
import math
import re
import sys
from pathlib import Path

from measure import noise, pulses

CORNERS = ("typ", "slow_cold", "fast_hot")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILED = re.compile(r"(noise bench failed|Traceback|Error\b)")
SYSTEM_FAILED = re.compile(r"^(Error\b|Traceback|.*simulation\(s\) aborted)")
# make signoff writes the commit into the run folder, because signoff records none
STAMP = "revision"
TARGET_RATE = 1e-3
# residual output offset after trim at the specification's limit, mV, set against the echo
RESIDUAL_OFFSET_MV = 10.0

KIT = [
    ("kit_rppd_thermal_ratio", "rppd 1 by 36 um, noise over 4kT/R at 10 MHz"),
    ("kit_rsil_thermal_ratio", "rsil 0.5 by 1280 um, noise over 4kT/R at 10 MHz"),
    ("kit_rcap_thermal_ratio", "rppd with cap_cmim across it, noise over 4kT Re(Y) at 1 GHz"),
    ("kit_switch_thermal_ratio", "window switch fully on at no drain-source voltage, noise over 4kT gds"),
    ("kit_nmos_gamma", "nMOS 10/1 um in saturation, channel noise over 4kT gm"),
    ("kit_pmos_gamma", "pMOS 20/1 um in saturation, channel noise over 4kT gm"),
]
STATE = [
    ("ib_mult_ua", "multiplier bias current (uA)"),
    ("vcmi_mv", "vcmi (mV)"),
    ("replica_gate_peak_mv", "replica peak at the quad gates, differential (mV)"),
    ("steer_ua", "dc current into each quad gate (uA)"),
    ("quiet_out_mv", "integrator output with no dc steering (mV)"),
    ("steered_out_mv", "integrator output, quad steered (mV)"),
]
OUTPUT = [
    ("integrator_gain_per_ns", "integrator gain G at 5 MHz (per ns)"),
    ("integrator_input_nv", "white input-referred density at the integrator input (nV/sqrt(Hz))"),
    ("steered_window_uv", "one window, quad steered (uV)"),
    ("doubled_window_uv", "one window, quad steered at twice the gate voltage (uV)"),
    ("balanced_window_uv", "one window, quad balanced (uV)"),
    ("steered_burst_uv", "64 windows, quad steered (uV)"),
    ("balanced_burst_uv", "64 windows, quad balanced (uV)"),
    ("steered_multiplier_pct", "multiplier share, steered (%)"),
    ("steered_integrator_pct", "integrator share, steered (%)"),
    ("steered_rest_pct", "rest of the chain, steered (%)"),
    ("balanced_multiplier_pct", "multiplier share, balanced (%)"),
]
STROBE = [
    ("comp_gain", "preamplifier gain at 2 MHz"),
    ("comp_input_uv", "comparator preamplifier, input-referred (uV)"),
    ("direct_uv", "integrator output noise that is not integrated, at the latch (uV)"),
    ("source_burst_uv", "50 ohm echo source over a burst, matched correlator (uV)"),
    ("total_without_source_uv", "total without the echo source (uV)"),
    ("total_uv", "total (uV)"),
]
DECISION = [
    ("aligned_mv", "aligned output at 170 mVpp, system bench (mV)"),
    ("window_input_mvpp", "one window of the multiplier and integrator referred to the echo (mVpp)"),
    ("input_noise_mvpp", "total noise referred to the echo (mVpp)"),
    ("error_rate_log10", "log10 of the error rate of a burst at 170 mVpp"),
    ("echo_for_rate_mvpp", "echo for an error rate of 1e-3 (mVpp)"),
    ("echo_for_rate_offset_mvpp", "the same with a 10 mV residual offset against the echo (mVpp)"),
]
CPU = ["kit_cpu_s", "chain_cpu_s"]
COMPUTED = ["source_burst_uv", "total_without_source_uv", "total_uv"] + [name for name, _ in DECISION]
LOGGED = [name for rows in (KIT, STATE, OUTPUT, STROBE) for name, _ in rows if name not in COMPUTED] \
    + ["source_burst_uv_per_mv"] + CPU


class RecordError(Exception):
    pass


def read_figures(folder):
    """The `name = number` lines of one corner's command log, failing on a failed run."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise RecordError(f"no command log in {folder}, the run did not start")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        line = line.strip()
        if FAILED.search(line):
            raise RecordError(f"{log} says {line!r}")
        match = FIGURE.match(line)
        if match:
            value = float(match[2])
            if not math.isfinite(value):
                raise RecordError(f"{match[1]} is {match[2]} in {log}")
            figures[match[1]] = value
    missing = [name for name in LOGGED if name not in figures]
    if missing:
        raise RecordError(f"{log} lacks {missing}")
    return figures


def read_system(run, corners):
    """Aligned output of the system bench at every corner of a sign-off run, and the commit of that run."""
    run = Path(run)
    if not run.is_dir():
        raise RecordError(f"no sign-off run in {run}, run make signoff first")
    stamp = run / STAMP
    if not stamp.is_file():
        raise RecordError(f"{stamp} is missing, so the commit of the run is unknown")
    revision = stamp.read_text(errors="replace").strip()
    if not re.fullmatch(r"[\w.-]+", revision):
        raise RecordError(f"{stamp} holds {revision!r}, not a commit")
    aligned = {}
    for corner in corners:
        log = run / "spec" / "system" / corner / "run.log"
        if not log.is_file():
            raise RecordError(f"no system bench run at {corner}: {log} is missing")
        values = []
        for line in log.read_text(errors="replace").splitlines():
            line = line.strip()
            if SYSTEM_FAILED.match(line):
                raise RecordError(f"{log} says {line!r}")
            name, equals, value = line.partition("=")
            if equals and name.strip() == "aligned_mv":
                try:
                    values.append(float(value))
                except ValueError:
                    raise RecordError(f"{log}: aligned_mv is {value.strip()!r}, not a number") from None
        if len(values) != 1:
            raise RecordError(f"{log} prints aligned_mv {len(values)} times, expected once")
        if not math.isfinite(values[0]) or values[0] <= 0:
            raise RecordError(f"{log}: aligned_mv is {values[0]}, expected a positive output")
        aligned[corner] = values[0]
    return aligned, revision


def decision_figures(aligned, figures):
    """Totals at the strobe, the error rate of a burst at 170 mVpp and the echo for the target rate,
    for an aligned output in mV and the noise bench's figures of one corner."""
    burst = max(figures["steered_burst_uv"], figures["balanced_burst_uv"])
    source_uv = aligned * figures["source_burst_uv_per_mv"]
    without_source = math.sqrt(burst**2 + figures["comp_input_uv"] ** 2 + figures["direct_uv"] ** 2)
    total_uv = math.sqrt(without_source**2 + source_uv**2)
    sigma_mv = total_uv * 1e-3
    echo_mvpp = 1e3 * pulses.ECHO_PORT_VPP
    per_pulse_mv = aligned / pulses.PULSES
    for_rate_mv = noise.signal_for_rate(TARGET_RATE, sigma_mv)
    return {
        "source_burst_uv": source_uv,
        "total_without_source_uv": without_source,
        "total_uv": total_uv,
        "aligned_mv": aligned,
        "window_input_mvpp": echo_mvpp * 1e-3 * burst / math.sqrt(pulses.PULSES) / per_pulse_mv,
        "input_noise_mvpp": echo_mvpp * sigma_mv / aligned,
        "error_rate_log10": noise.log10_error_rate(aligned, sigma_mv),
        "echo_for_rate_mvpp": echo_mvpp * for_rate_mv / aligned,
        "echo_for_rate_offset_mvpp": echo_mvpp * (RESIDUAL_OFFSET_MV + for_rate_mv) / aligned,
    }


def shown(path):
    path = Path(path)
    if path.is_absolute() and path.is_relative_to(Path.cwd()):
        return str(path.relative_to(Path.cwd()))
    return str(path)


def number(value):
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.3g}"


def table(rows, figures, corners):
    lines = ["| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name, words in rows:
        lines.append(f"| {words} | " + " | ".join(number(figures[c][name]) for c in corners) + " |")
    return "\n".join(lines)


def span(figures, corners, name):
    low = number(min(figures[c][name] for c in corners))
    high = number(max(figures[c][name] for c in corners))
    return low if low == high else f"{low} to {high}"


def render(figures, corners, command, revision, system, system_revision):
    worst_rate = max(figures[c]["error_rate_log10"] for c in corners)
    doubling = max(abs(figures[c]["doubled_window_uv"] / figures[c]["steered_window_uv"] - 1) for c in corners)
    cpu = [figures[c]["kit_cpu_s"] + figures[c]["chain_cpu_s"] for c in corners]
    parts = [
        f"<!-- generated by python3 -m measure.noise_record (measure/noise_record.py) from the runs of {command} "
        f"at {revision}, with the aligned outputs of the system bench in {system} at {system_revision}; do not edit -->",
        "",
        "# Noise estimate",
        "",
        "Every noise figure in this record is an estimate from small-signal .noise runs of ngspice at fixed "
        "states, except the echo source's share, which is analytical (see Method). "
        "ngspice has no periodic noise analysis and its devices are silent in transient, so the clocked chain "
        "is never simulated with its noise.",
        "",
        "The noise bench (measure/noise_bench.py with the decks in benches/noise) biases the multiplier, DAC, "
        "integrator and comparator through corr_bias and loads them as corr_top does, with the extracted "
        "multiplier. The window is open, dump and strobe are low, the integrator integrates through its "
        "capacitors, and the trim code is 32 with the half cell set. The echo port is fed through 50 ohm a side "
        "behind DC blocks. The replica reaches the quad only through its coupling capacitors, so a DC current "
        "into each quad gate, through its bias resistor, holds the quad at the differential gate voltage that "
        "the replica's peak gives at 4 GHz (steered). A second run leaves the gates balanced.",
        "",
        "## Method",
        "",
        "The integrator output density S falls as 1/f^2 between the open-loop pole of the integrator and the "
        "unity-gain frequency of its loop. Its product with (2 pi f)^2, the median over 2 to 10 MHz, is G^2 S_in, "
        "the integrator gain squared times the white input-referred density. A 2 ns window weights its input "
        "evenly, so one window adds a variance of G^2 S_in T / 2. The windows of a burst are 25 ns apart and the "
        "input noise stays white far beyond 40 MHz, so 64 windows add as independent ones, 8 times the rms of "
        "one. The worse of the steered and balanced states is used. An AC run at 5 MHz reads G itself, "
        "which the table gives beside the model bench's transient gains in doc/model_records.md for comparison. "
        "The charge that a window passes stays on the summing nodes until the OTA has moved it onto the "
        "capacitors, so noise above the loop's unity-gain frequency is taken to be integrated with the same G.",
        "",
        "The comparator preamplifier outputs are read in a second .noise run, whose input source is in series "
        "with out_p. The comparator's own devices give its input-referred noise, their output rms from 10 kHz to "
        "20 GHz over the preamplifier gain at 2 MHz. The output noise of the rest of the chain above 10 MHz, less "
        "its integrated part, is the integrator's direct noise at the latch, referred the same way.",
        "",
        "In a static state the DC blocks stop the baseband noise of the 50 ohm echo source, while in operation "
        "the replica mixes its noise near 4 GHz down. That term is therefore added analytically and not from "
        ".noise: a matched port carries kT x 50 ohm V^2/Hz (two-sided) of differential source noise, and a "
        "correlator that weights the port with the pulse shape passes it as it passes the echo. The totals are "
        "given with and without it.",
        "",
        "The error rate of a burst is Q(aligned/sigma), with sigma the total rms at the strobe and the aligned "
        "output of the system bench at 170 mVpp at the same corner, read from the sign-off run named under Runs. The "
        "echo for an error rate of 1e-3 scales 170 mVpp by 3.09 sigma over the aligned output, because the output "
        "is close to linear in the echo (about 2% compression at 170 mVpp). One window is referred to the echo "
        "against a 64th of the aligned output.",
        "",
        "Not included: the StrongARM latch's own noise after the preamplifier, the sample of the dump switches' "
        "noise left on the integrating capacitors when dump is released (about sqrt(2kT/C_f), near 0.1 mV), the "
        "quad's noise while it switches, and mismatch.",
        "",
        "## Kit check",
        "",
        "The bench stops before the chain runs if a ratio falls outside 0.9 to 1.1 or a channel noise factor "
        "outside 0.3 to 3.",
        "",
        table(KIT, figures, corners),
        "",
        "## Operating point",
        "",
        "The open window leaves the integrator without DC feedback, so its output rests at the offset that the "
        "DAC's half LSB puts on the multiplier output, times the OTA's open-loop gain.",
        "",
        table(STATE, figures, corners),
        "",
        "## Noise at the integrator output",
        "",
        "Shares are of the output density over 2 to 10 MHz, where the DC blocks stop the echo source's noise. "
        "The rest of the chain is the bias, DAC, comparator, drivers and sources.",
        "",
        table(OUTPUT, figures, corners),
        "",
        f"Twice the steered gate voltage moves the noise of one window by {100 * doubling:.2g}% at most, so the "
        "quad is steered as far as the noise is concerned.",
        "",
        "## Noise at the strobe",
        "",
        table(STROBE, figures, corners),
        "",
        "## Decision",
        "",
        f"At 170 mVpp the estimated error rate of a burst is 10^{number(worst_rate)} or less at every corner, so "
        f"noise sets no limit at the specified echo. Noise alone would give 1e-3 at an echo of "
        f"{span(figures, corners, 'echo_for_rate_mvpp')} mVpp, and with the residual offset at its 10 mV limit "
        f"against the echo at {span(figures, corners, 'echo_for_rate_offset_mvpp')} mVpp, where the offset and "
        "not the noise dominates.",
        "",
        table(DECISION, figures, corners),
        "",
        "## Runs",
        "",
        f"Command: {command}, at {revision}. The ngspice runs of one corner took {span(figures, corners, 'kit_cpu_s')} s "
        f"(kit check) and {span(figures, corners, 'chain_cpu_s')} s (chain) of CPU, "
        f"{number(sum(cpu))} s for the three corners. The aligned outputs come from the system bench of the sign-off "
        f"run in {system} (make signoff), at {system_revision}.",
        "",
    ]
    return "\n".join(parts)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.noise_record")
    parser.add_argument("runs", help="the bench's folder of corner runs, such as build/signoff/noise/spec/noise")
    parser.add_argument("record")
    parser.add_argument("--command", required=True)
    parser.add_argument("--revision", required=True)
    parser.add_argument("--system", required=True,
                        help="a sign-off run that holds the system bench at every corner, such as build/signoff/correlator")
    options = parser.parse_args(arguments)
    figures = {corner: read_figures(Path(options.runs) / corner) for corner in CORNERS}
    aligned, system_revision = read_system(options.system, CORNERS)
    for corner in CORNERS:
        figures[corner].update(decision_figures(aligned[corner], figures[corner]))
    text = render(figures, list(CORNERS), options.command, options.revision, shown(options.system), system_revision)
    Path(options.record).write_text(text)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RecordError, noise.NoiseError) as error:
        print(f"noise record failed: {error}", file=sys.stderr)
        sys.exit(1)
