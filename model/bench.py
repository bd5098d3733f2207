"""The model bench: block runs at the corner, the parameter file, the model's burst in Icarus and one transistor burst."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import pulses
from measure.deck_runner import BenchError, DeckRunner
from model import extract, params

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "decks"
MODEL_SOURCES = [ROOT / "model/corr_model.sv", ROOT / "model/corr_model_burst.sv"]

# gear and reltol 1e-4 come from the configuration's [spice] options in the header. trtol 2
# keeps the aligned burst within 0.4% of trtol 1 at typ, where the default of 7 read it 1.8% low.
# newton stalls at the default vntol of 1 uV on nodes that only leakage holds.
OPTIONS = {"normal": ".option vntol=1e-5 trtol=2", "tight": ".option vntol=1e-5 trtol=1"}
MAX_STEP = "5n"

REFERENCE_ECHO_MVPP = 1e3 * pulses.ECHO_PORT_VPP
REFERENCE_REPLICA_MVPP = 1e3 * pulses.REPLICA_VPP
TRIM_CODE = 32
TRIM_HALF = 1

# name, echo mVpp, replica mVpp, echo delay behind the replica (ns)
PULSE_CASES = [
    ("aligned", REFERENCE_ECHO_MVPP, REFERENCE_REPLICA_MVPP, 0.0),
    ("echo_half", REFERENCE_ECHO_MVPP / 2, REFERENCE_REPLICA_MVPP, 0.0),
    ("echo_double", REFERENCE_ECHO_MVPP * 2, REFERENCE_REPLICA_MVPP, 0.0),
    ("echo_quiet", 0.0, REFERENCE_REPLICA_MVPP, 0.0),
    ("replica_half", REFERENCE_ECHO_MVPP, REFERENCE_REPLICA_MVPP / 2, 0.0),
    ("early_500ps", REFERENCE_ECHO_MVPP, REFERENCE_REPLICA_MVPP, -0.5),
    ("early_1500ps", REFERENCE_ECHO_MVPP, REFERENCE_REPLICA_MVPP, -1.5),
]
PULSE_T0_NS = 110.0
PULSE_END_NS = 122.0

# integrator slots of 25 ns: R raises the output through a 10 ns window with the dac at code
# 63, Q opens a 2 ns window with both ports quiet, P opens one on an aligned pulse. every
# reading is taken at least 12 ns after its window closes, when the summing nodes have settled.
SLOTS = "QP" + "RRRQP" * 5
SLOT_NS = 25.0
FIRST_SLOT_NS = 30.0
RAMP_WINDOW_NS = 10.0
DROOP_NS = (20.0, 220.0)
# the integrator alone, for its pulse gain: fewer ramps, still over 50 mV of output, and no droop
GAIN_SLOTS = "QP" + "RRRQP" * 3

DAC_START_NS = 40.0
DAC_STATE_NS = 5.0

FIGURE = re.compile(r"^fig_(\w+) = (\S+)\s*$")


def parse_figures(text, expected):
    """The fig_NAME = VALUE lines of an ngspice log; every expected name must be there with a finite value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"unparsed figure line {line!r}") from None
            if not math.isfinite(value):
                raise BenchError(f"figure {match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [name for name in expected if name not in found]
    if missing:
        raise BenchError(f"missing figures {missing}")
    return found


class Runner(DeckRunner):
    def __init__(self, folder, header, netlist, accuracy):
        fill = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "OPTIONS": OPTIONS[accuracy]}
        super().__init__(folder, DECKS, fill, ("timestep too small", "simulation(s) aborted", "Error:"), parse_figures)


def side_amplitudes(echo_mvpp, replica_mvpp):
    """Open-circuit amplitude a side of the echo and replica sources, as measure/pulses.py sets them."""
    shape = pulses.peak_to_peak()
    return echo_mvpp * 1e-3 / shape, replica_mvpp * 1e-3 / 2 / shape


def pulse_control(cases=PULSE_CASES):
    lines = []
    t0 = PULSE_T0_NS
    for name, echo, replica, delay in cases:
        echo_side, replica_side = side_amplitudes(echo, replica)
        lines += [
            f"* {name}",
            f"alter vecho_level dc = {echo_side:.9g}",
            f"alter vrep_level dc = {replica_side:.9g}",
            f"alter vecho_shift dc = {delay:.9g}",
            f"tran 10p {PULSE_END_NS}n 0 {MAX_STEP}",
            "let mult = (v(xtop.mult_p) - v(xtop.mult_n))*1e3",
            "let out = (v(out_p) - v(out_n))*1e3",
            f"meas tran base_{name} find mult at={t0 - 3}n",
            f"let signal = mult - base_{name}",
            "let moment = signal*time*1e9",
            f"meas tran window_{name} integ signal from={t0 - 1}n to={t0 + 1}n",
            f"meas tran whole_{name} integ signal from={t0 - 3}n to={t0 + 5}n",
            f"meas tran first_{name} integ moment from={t0 - 3}n to={t0 + 5}n",
            f"let centre_{name} = first_{name}/whole_{name}",
            f"let spread = signal*(time*1e9 - centre_{name})^2",
            f"meas tran second_{name} integ spread from={t0 - 3}n to={t0 + 5}n",
            f"meas tran raw_{name} integ mult from={t0 - 1}n to={t0 + 1}n",
            f"meas tran before_{name} find out at={t0 - 2}n",
            f"meas tran after_{name} find out at={PULSE_END_NS - 0.5}n",
        ]
        # integrals of mV over seconds, printed in mV ns
        for figure, text in [
            ("window", f"window_{name}*1e9"),
            ("whole", f"whole_{name}*1e9"),
            ("centre", f"centre_{name} - {t0}"),
            ("spread", f"sqrt(abs(second_{name}/whole_{name}))"),
            ("raw", f"raw_{name}*1e9"),
            ("step", f"after_{name} - before_{name}"),
            ("base", f"base_{name}"),
        ]:
            lines += [f"let value = {text}", f'echo "fig_{name}_{figure} = $&value"']
        lines += ["set tp = $curplot", "setplot const", "destroy $tp"]
    return "\n".join(lines)


PULSE_FIGURES = ("window", "whole", "centre", "spread", "raw", "step", "base")


def pulse_expected(cases=PULSE_CASES):
    return [f"{name}_{figure}" for name, *_ in cases for figure in PULSE_FIGURES]


def slot_windows(slots=SLOTS):
    """(kind, window start, window end) in ns for each slot."""
    windows = []
    for k, kind in enumerate(slots):
        start = FIRST_SLOT_NS + SLOT_NS * k
        if kind == "R":
            windows.append((kind, start, start + RAMP_WINDOW_NS))
        else:
            windows.append((kind, start + 10.0, start + 12.0))
    return windows


def logic_pwl(name, node, spans, end, inverted=False):
    """A 0/vdd PWL source that is high over each (start, stop) in ns, or low there when inverted."""
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points = [f"0 {low}"]
    for start, stop in spans:
        points += [f"{start:.3f}n {low}", f"{start + 0.05:.3f}n {high}", f"{stop:.3f}n {high}", f"{stop + 0.05:.3f}n {low}"]
    points.append(f"{end:.3f}n {low}")
    return f"{name} {node} 0 pwl(" + "\n+ ".join(points) + ")"


def integrator_parts(slots=SLOTS, droops=DROOP_NS):
    windows = slot_windows(slots)
    last = windows[-1][2]
    stop = max(last + max(droops, default=0.0), FIRST_SLOT_NS + SLOT_NS * len(slots)) + 1
    ramps = []
    for k, (kind, _, _) in enumerate(windows):
        if kind == "R":
            start = FIRST_SLOT_NS + SLOT_NS * k
            if ramps and start - 2.0 - ramps[-1][1] < 5.0:
                ramps[-1] = (ramps[-1][0], start + RAMP_WINDOW_NS + 2.0)
            else:
                ramps.append((start - 2.0, start + RAMP_WINDOW_NS + 2.0))
    timing = "\n".join([
        logic_pwl("vwin_src", "win_src", [(start, end) for _, start, end in windows], stop),
        logic_pwl("vramp_src", "ramp_src", ramps, stop),
        logic_pwl("vhold_src", "hold_src", ramps, stop, inverted=True),
    ])

    centres = [(start + 1.0) * 1e-9 for kind, start, _ in windows if kind == "P"]
    echo, replica = side_amplitudes(REFERENCE_ECHO_MVPP, REFERENCE_REPLICA_MVPP)
    pulse_lines = "\n".join([
        f".param echo_amplitude={echo:.9g} replica_amplitude={replica:.9g}",
        f".param pulse_sigma_ns={pulses.SIGMA_S * 1e9:g} carrier_ghz={pulses.CARRIER_HZ * 1e-9:g}",
        pulses.pwl("vgate", "gate", pulses.gate([(centre, 1.0) for centre in centres], stop * 1e-9), level=None),
        pulses.pwl("vcentre", "centre", pulses.centre_track([(centre, 1.0) for centre in centres], stop * 1e-9), level=None),
    ])

    lines = [
        f"tran 10p {stop}n 0 {MAX_STEP}",
        "let mult = (v(xtop.mult_p) - v(xtop.mult_n))*1e3",
        "let out = (v(out_p) - v(out_n))*1e3",
        "let summing = (v(xtop.xintg.sum_p) - v(xtop.xintg.sum_n))*1e3",
    ]
    for k, (kind, start, end) in enumerate(windows):
        slot_end = FIRST_SLOT_NS + SLOT_NS * (k + 1) - 1.0
        lines += [
            f"meas tran before_{k} find out at={start - 1}n",
            f"meas tran area_{k} integ mult from={start}n to={end}n",
            f"meas tran after_{k} find out at={slot_end}n",
            f"meas tran summing_{k} find summing at={slot_end}n",
            f"let value = area_{k}*1e9",
            f'echo "fig_area_{k} = $&value"',
            f'echo "fig_before_{k} = $&before_{k}"',
            f'echo "fig_after_{k} = $&after_{k}"',
            f'echo "fig_summing_{k} = $&summing_{k}"',
        ]
    for k, wait in enumerate(droops):
        lines += [f"meas tran droop_{k} find out at={last + wait}n", f'echo "fig_droop_{k} = $&droop_{k}"']
    return timing, pulse_lines, "\n".join(lines)


def integrator_expected(slots=SLOTS, droops=DROOP_NS):
    names = [f"{kind}_{k}" for k in range(len(slots)) for kind in ("area", "before", "after", "summing")]
    return names + [f"droop_{k}" for k in range(len(droops))]


def dac_states():
    return [(code, half) for code in range(params.CODES) for half in (0, 1)]


def dac_parts():
    states = dac_states()
    sources = []
    for bit, name in [(5, "t5"), (4, "t4"), (3, "t3"), (2, "t2"), (1, "t1"), (0, "t0"), (None, "half")]:
        points, level = ["0 0"], 0
        for index, (code, half) in enumerate(states):
            new = half if bit is None else (code >> bit) & 1
            if new != level:
                time = DAC_START_NS + index * DAC_STATE_NS
                points += [f"{time - 0.05}n {'{vdd}' if level else '0'}", f"{time}n {'{vdd}' if new else '0'}"]
                level = new
        sources.append(f"v{name}_src {name}_src 0 pwl(" + " ".join(points) + ")")
    stop = DAC_START_NS + len(states) * DAC_STATE_NS
    lines = [
        f"tran 10p {stop}n 0 {MAX_STEP}",
        "let current = (i(vsense_p) - i(vsense_n))*1e6",
        "let voltage = (v(mult_p) - v(mult_n))*1e3",
    ]
    for index, (code, half) in enumerate(states):
        read = DAC_START_NS + (index + 1) * DAC_STATE_NS - 1
        lines += [
            f"meas tran i_{code}_{half} find current at={read}n",
            f"meas tran v_{code}_{half} find voltage at={read}n",
            f'echo "fig_i_{code}_{half} = $&i_{code}_{half}"',
            f'echo "fig_v_{code}_{half} = $&v_{code}_{half}"',
        ]
    return "\n".join(sources), "\n".join(lines)


def dac_expected():
    return [f"{kind}_{code}_{half}" for code, half in dac_states() for kind in ("i", "v")]


def burst_parts(folder, kind, code, half, vdd):
    stimulus = Path(folder) / f"stimulus_{kind}.inc"
    plan = pulses.write([kind], stimulus, enable_at=20e-9, wake_s=280e-9)
    trim = [f"xdrive_t{bit} t{bit} {'vdig' if (code >> bit) & 1 else '0'} vdig 0 sg13g2_buf_1" for bit in range(5, -1, -1)]
    trim.append(f"xdrive_half half {'vdig' if half else '0'} vdig 0 sg13g2_buf_1")
    control = "\n".join([
        f"tran 10p {plan.end * 1e9:.3f}n 0 {MAX_STEP}",
        "let out = (v(out_p) - v(out_n))*1e3",
        f"meas tran at_strobe find out when v(strobe)={vdd / 2:.6g} rise=1",
        'echo "fig_burst_mv = $&at_strobe"',
    ])
    return stimulus, "\n".join(trim), control


def transistor_burst(runner, kind, vdd):
    stimulus, trim, control = burst_parts(runner.folder, kind, TRIM_CODE, TRIM_HALF, vdd)
    deck = runner.deck("burst.sp", f"burst_{kind}", STIMULUS=stimulus, TRIM=trim, CONTROL=control)
    return runner.ngspice(deck, ["burst_mv"])["burst_mv"]


def window_step(integrator, k):
    """Integrator output change across slot k."""
    return integrator[f"after_{k}"] - integrator[f"before_{k}"]


def pulse_gain(integrator, slots=SLOTS):
    """Integrator step per multiplier output area of a pulse, at zero output, and its drop per volt.

    Each pulse window is paired with the quiet window before it, so what the window passes
    without a pulse drops out.
    """
    pairs = [(k - 1, k) for k, (kind, _, _) in enumerate(slot_windows(slots)) if kind == "P"]
    levels = [integrator[f"before_{p}"] for _, p in pairs]
    gains = [(window_step(integrator, p) - window_step(integrator, q)) / (integrator[f"area_{p}"] - integrator[f"area_{q}"]) for q, p in pairs]
    return extract.gain_against_level(levels, gains)


def integrator_run(runner, slots=SLOTS, droops=DROOP_NS):
    timing, pulse_lines, control = integrator_parts(slots, droops)
    return runner.ngspice(runner.deck("integrator.sp", "integrator", TIMING=timing, PULSES=pulse_lines, CONTROL=control),
                          integrator_expected(slots, droops))


def block_runs(runner):
    pulse = runner.ngspice(runner.deck("pulse.sp", "pulse", CONTROL=pulse_control()), pulse_expected())
    integrator = integrator_run(runner)
    codes, control = dac_parts()
    dac = runner.ngspice(runner.deck("dac.sp", "dac", CODES=codes, CONTROL=control), dac_expected())
    return pulse, integrator, dac


def parameters(pulse, integrator, dac):
    """The model's parameters and DAC table, with the checks that the bench prints beside them."""
    values, checks = {}, {}
    offset = pulse["echo_quiet_whole"]
    signal = {name: pulse[f"{name}_whole"] - offset * (replica / REFERENCE_REPLICA_MVPP) ** 2 for name, _, replica, _ in PULSE_CASES}
    by_echo = {echo: signal[name] for name, echo, replica, delay in PULSE_CASES if replica == REFERENCE_REPLICA_MVPP and delay == 0 and echo > 0}

    values["reference_echo_mvpp"] = REFERENCE_ECHO_MVPP
    values["reference_replica_mvpp"] = REFERENCE_REPLICA_MVPP
    values["conversion_mvns"] = signal["aligned"]
    values["echo_compression_per_vpp2"] = extract.echo_compression(REFERENCE_ECHO_MVPP, by_echo)
    values["replica_knee_mvpp"] = extract.replica_knee(REFERENCE_REPLICA_MVPP, REFERENCE_REPLICA_MVPP / 2, signal["replica_half"] / signal["aligned"])
    values["offset_mvns"] = offset
    values["carrier_ghz"] = pulses.CARRIER_HZ * 1e-9
    values["correlation_sigma_ns"] = extract.correlation_sigma(-0.5, signal["early_500ps"] / signal["aligned"], values["carrier_ghz"])
    values["product_delay_ns"] = pulse["aligned_centre"]
    values["product_sigma_ns"] = pulse["aligned_spread"]

    slots = slot_windows()
    held = [integrator[f"after_{k}"] for k in range(len(slots))]
    summing = [integrator[f"summing_{k}"] for k in range(len(slots))]
    values["ota_offset_mv"], values["dc_gain_v_per_v"], values["dc_gain_drop_per_v2"] = extract.summing_fit(held, summing)

    def step(k):
        return window_step(integrator, k)

    # the ramp and quiet windows differ in length, which parts the per-ns loss behind the summing
    # nodes from the loss at the window's edges
    steady = [k for k, (kind, _, _) in enumerate(slots) if kind in "RQ"]
    values["steady_gain_per_ns"], values["edge_loss_per_window"] = extract.window_fit(
        [integrator[f"before_{k}"] for k in steady], [integrator[f"area_{k}"] for k in steady], [step(k) for k in steady],
        [slots[k][2] - slots[k][1] for k in steady], [extract.summing_mv(integrator[f"before_{k}"], values) for k in steady])
    values["integrator_gain_per_ns"], values["pulse_gain_drop_per_v"] = pulse_gain(integrator)
    checks["single_pulse_gain_per_ns"] = (pulse["aligned_step"] - pulse["echo_quiet_step"]) / (pulse["aligned_raw"] - pulse["echo_quiet_raw"])
    values["leak_per_ns"] = extract.leak(integrator["droop_0"], integrator["droop_1"], DROOP_NS[1] - DROOP_NS[0])

    currents = {state: dac[f"i_{state[0]}_{state[1]}"] for state in dac_states()}
    voltages = [dac[f"v_{code}_{half}"] for code, half in dac_states()]
    values["dac_mv_per_ua"], values["mult_offset_mv"] = extract.transresistance([currents[state] for state in dac_states()], voltages)

    checks["window_share"] = pulse["aligned_window"] / pulse["aligned_whole"]
    checks["early_1500ps_window_mvns"] = pulse["early_1500ps_window"] - pulse["echo_quiet_window"]
    checks["aligned_window_mvns"] = pulse["aligned_window"]
    return values, currents, checks


def run_model(folder, parameter_file, cases):
    """Bursts of the model in Icarus, one for each (echo, replica, delay, code, half); returns the outputs in mV."""
    folder = Path(folder)
    binary = folder / "corr_model_burst.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, MODEL_SOURCES)], check=True)
    case_file = folder / "model_cases.txt"
    case_file.write_text("".join(f"{e:.9g} {r:.9g} {d:.9g} {c} {h}\n" for e, r, d, c, h in cases))
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameter_file}", f"+cases={case_file}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model failed: {result.stdout}{result.stderr}")
    outputs = [float(match) for match in re.findall(r"^out_mv = (\S+)$", result.stdout, re.M)]
    if len(outputs) != len(cases):
        raise BenchError(f"the model printed {len(outputs)} outputs for {len(cases)} bursts")
    return outputs


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {missing} unset")
    return {name: os.environ[name] for name in names}


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("--accuracy", choices=sorted(OPTIONS), default="normal")
    parser.add_argument("--params-only", action="store_true", help="stop after writing the parameter file")
    parser.add_argument("--integrator-only", action="store_true", help="run the integrator block alone and print its pulse gain")
    options = parser.parse_args(arguments)
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    runner = Runner(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], options.accuracy)

    if options.integrator_only:
        gain, drop = pulse_gain(integrator_run(runner, GAIN_SLOTS, ()), GAIN_SLOTS)
        print(f"integrator_gain_per_ns = {gain:.6g}")
        print(f"pulse_gain_drop_per_v = {drop:.6g}")
        report_cpu(runner)
        return

    pulse, integrator, dac = block_runs(runner)
    values, currents, checks = parameters(pulse, integrator, dac)
    parameter_file = folder / "model.params"
    params.write(parameter_file, values, currents, header=[f"corr_model parameters at {env['SIGNOFF_CORNER']}, written by model/bench.py from its block runs"])
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for name, value in checks.items():
        print(f"{name} = {value:.6g}")
    if options.params_only:
        report_cpu(runner)
        return

    model_mv = run_model(folder, parameter_file, [(REFERENCE_ECHO_MVPP, REFERENCE_REPLICA_MVPP, 0.0, TRIM_CODE, TRIM_HALF)])[0]
    transistor_mv = transistor_burst(runner, "aligned", float(env["SIGNOFF_VDD"]))
    print(f"aligned_mv = {model_mv:.6g}")
    print(f"transistor_aligned_mv = {transistor_mv:.6g}")
    print(f"aligned_error_pct = {extract.error_pct(model_mv, transistor_mv):.4g}")
    report_cpu(runner)


def report_cpu(runner):
    for name, seconds in runner.cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, extract.ExtractionError, params.ParameterError, subprocess.CalledProcessError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
