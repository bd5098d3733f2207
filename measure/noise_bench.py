"""The noise bench: the kit's noise check, then .noise of the chain at fixed states and the figures it implies."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import noise, pulses
from measure.deck_runner import BenchError, DeckRunner

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches/noise"

SWEEP = "dec 20 1e4 2e10"
# the integrator's output falls as 1/f^2 between its open-loop pole near 0.2 MHz and the
# integrating loop's unity-gain frequency of 35 to 58 MHz
INTEGRATING_BAND = (2e6, 10e6)
GAIN_HZ = 5e6
WINDOW_S = 2e-9
WINDOWS = pulses.PULSES
STEER_TEST_A = 20e-6

# kit check bounds: passives and a switch at 4kT Re(Y), and a channel noise factor
# of the order that long-channel theory gives
THERMAL_BOUNDS = (0.9, 1.1)
GAMMA_BOUNDS = (0.3, 3.0)
KIT_FREQUENCY = {"rppd": 10e6, "rsil": 10e6, "rcap": 1e9, "switch": 10e6, "nmos": 100e6, "pmos": 100e6}

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def parse_figures(text, expected):
    """name = value lines of an ngspice log; every expected name must be there and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in expected:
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


def quad_gates(netlist):
    """Nets of corr_mult_core on the far plates of the replica coupling capacitors, for rep_p and rep_n."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt corr_mult_core\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no corr_mult_core in {netlist}")
    gates = {}
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[3].lower() == "cap_cmim" and fields[0][0] in "xX":
            for port, other in ((fields[1], fields[2]), (fields[2], fields[1])):
                if port in ("rep_p", "rep_n"):
                    gates.setdefault(port, []).append(other)
    if sorted(gates) != ["rep_n", "rep_p"] or any(len(nets) != 1 for nets in gates.values()):
        raise BenchError(f"expected one coupling capacitor on each of rep_p and rep_n, found {gates}")
    return gates["rep_p"][0], gates["rep_n"][0]


class Runner(DeckRunner):
    def __init__(self, folder, header, netlist):
        fill = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT}
        super().__init__(folder, DECKS, fill, ("simulation(s) aborted", "error:", "no convergence", "using klu"),
                         parse_figures)


# kit check

def kit_control():
    lines = []
    for port, frequency in KIT_FREQUENCY.items():
        point = f"lin 1 {frequency:g} {frequency:g}"
        lines += [
            f"alter i{port} acmag = 1",
            f"ac {point}",
            f"let admittance = real(1/v({port}))",
            f"let impedance = mag(v({port}))",
            f'echo "kit_{port}_g = $&admittance"',
            "set zplot = $curplot",
            f"noise v({port}) i{port} {point}",
            "let current = inoise_spectrum^2",
            f'echo "kit_{port}_in2 = $&current"',
            f"alter i{port} acmag = 0",
        ]
        if port in ("nmos", "pmos"):
            # gm from the drain voltage that a gate drive gives, over the port's impedance
            lines += [
                f"alter v{port}_gate acmag = 1",
                f"ac {point}",
                f"let transconductance = mag(v({port}))/{{$zplot}}.impedance",
                f'echo "kit_{port}_gm = $&transconductance"',
                f"alter v{port}_gate acmag = 0",
            ]
        lines.append("destroy all")
    return "\n".join(lines)


def kit_expected():
    names = ["kit_temp_c"]
    for port in KIT_FREQUENCY:
        names += [f"kit_{port}_g", f"kit_{port}_in2"]
        if port in ("nmos", "pmos"):
            names.append(f"kit_{port}_gm")
    return names


def kit_figures(values):
    """Ratios of the kit's noise to 4kT Re(Y) and 4kT gm, and the ports that fall outside their bounds."""
    temp = values["kit_temp_c"]
    figures, failures = {}, []
    for port in KIT_FREQUENCY:
        if port in ("nmos", "pmos"):
            name, bounds = f"kit_{port}_gamma", GAMMA_BOUNDS
            ratio = noise.thermal_ratio(values[f"kit_{port}_in2"], values[f"kit_{port}_gm"], temp)
        else:
            name, bounds = f"kit_{port}_thermal_ratio", THERMAL_BOUNDS
            ratio = noise.thermal_ratio(values[f"kit_{port}_in2"], values[f"kit_{port}_g"], temp)
        figures[name] = ratio
        if not bounds[0] <= ratio <= bounds[1]:
            failures.append(f"{name} = {ratio:.4g} outside {bounds}")
    return figures, failures


# chain

def replica_side_peak():
    """Open-circuit peak of the replica source a side at the pulse centre, V."""
    return pulses.side_amplitudes()[1]


def chain_control(gate_p, gate_n):
    gates = f"v(xmult.xcore.{gate_p}) - v(xmult.xcore.{gate_n})"
    lines = [
        "op",
        "let ib_mult_ua = i(vsense_mult)*1e6",
        "let vcmi_mv = v(vcmi)*1e3",
        "let quiet_out_mv = (v(out_p) - v(out_n))*1e3",
        'echo "ib_mult_ua = $&ib_mult_ua"',
        'echo "vcmi_mv = $&vcmi_mv"',
        'echo "quiet_out_mv = $&quiet_out_mv"',
        "destroy all",
        "",
        "* replica peak at the quad gates",
        f"alter vrep acmag = {replica_side_peak():.9g}",
        "ac lin 1 4e9 4e9",
        f"let gate_peak = mag({gates})",
        "let gate_peak_mv = gate_peak*1e3",
        'echo "replica_gate_peak_mv = $&gate_peak_mv"',
        "set acplot = $curplot",
        "alter vrep acmag = 0",
        "",
        "* dc steering current for that gate voltage",
        f"alter isteer_p dc = {STEER_TEST_A:g}",
        f"alter isteer_n dc = {STEER_TEST_A:g}",
        "op",
        f"let steer = {STEER_TEST_A:g}*{{$acplot}}.gate_peak/({gates})",
        "let steer_ua = steer*1e6",
        'echo "steer_ua = $&steer_ua"',
        "let steer_twice = 2*steer",
        "set steer_twice = $&steer_twice",
        "alter isteer_p dc = $&steer",
        "alter isteer_n dc = $&steer",
        "op",
        f"let steered_gate_mv = ({gates})*1e3",
        "let steered_out_mv = (v(out_p) - v(out_n))*1e3",
        'echo "steered_gate_mv = $&steered_gate_mv"',
        'echo "steered_out_mv = $&steered_out_mv"',
        "",
        "* integrator gain in its integrating band",
        "alter vintg_in acmag = 1",
        f"ac lin 1 {GAIN_HZ:g} {GAIN_HZ:g}",
        f"let gain_per_ns = mag(v(out_p) - v(out_n))*2*pi*{GAIN_HZ:g}*1e-9",
        'echo "integrator_gain_per_ns = $&gain_per_ns"',
        "alter vintg_in acmag = 0",
        "destroy all",
        "",
        "* quad steered",
        f"noise v(out_p, out_n) vecho {SWEEP} 1",
        "setplot previous",
        "write steered_out.raw",
        "destroy all",
        f"noise v(xcomp.pa, xcomp.pb) vcomp_in {SWEEP} 1",
        "setplot previous",
        "write steered_comp.raw",
        "destroy all",
        "",
        "* quad steered twice as hard",
        "alter isteer_p dc = $steer_twice",
        "alter isteer_n dc = $steer_twice",
        f"noise v(out_p, out_n) vecho {SWEEP} 1",
        "setplot previous",
        "write doubled_out.raw",
        "destroy all",
        "",
        "* quad balanced",
        "alter isteer_p dc = 0",
        "alter isteer_n dc = 0",
        f"noise v(out_p, out_n) vecho {SWEEP} 1",
        "setplot previous",
        "write balanced_out.raw",
        "destroy all",
    ]
    return "\n".join(lines)


CHAIN_EXPECTED = ["ib_mult_ua", "vcmi_mv", "quiet_out_mv", "replica_gate_peak_mv", "steer_ua", "steered_gate_mv",
                  "steered_out_mv", "integrator_gain_per_ns"]
SOURCE_OHM = 50.0


def in_band(frequency):
    return (frequency >= INTEGRATING_BAND[0]) & (frequency <= INTEGRATING_BAND[1])


def output_figures(frequency, vectors):
    """rms of one window and of a burst at the integrator output, uV, the shares, and G^2 S."""
    power = noise.shares(vectors)
    total = vectors["onoise_spectrum"] ** 2
    integrated = noise.integration_density(frequency, total, INTEGRATING_BAND)
    window = 1e6 * math.sqrt(noise.window_variance(integrated, WINDOW_S))
    band = in_band(frequency)
    share = {group: 100.0 * float(density[band].sum() / total[band].sum()) for group, density in power.items()}
    figures = {
        "window_uv": window,
        "burst_uv": window * math.sqrt(WINDOWS),
        "multiplier_pct": share.get("multiplier", 0.0),
        "integrator_pct": share.get("integrator", 0.0),
        "rest_pct": 100.0 - share.get("multiplier", 0.0) - share.get("integrator", 0.0),
    }
    return figures, integrated


def strobe_figures(frequency, vectors, integrated):
    """Noise at the latch input referred to the comparator input, uV: the comparator's own, and the
    integrator output noise above the integrating band that is not integrated, both filtered by the
    preamplifier."""
    power = noise.shares(vectors)
    if "comparator" not in power:
        raise BenchError("no comparator devices in the preamplifier's noise run")
    if "inoise_spectrum" not in vectors:
        raise BenchError("no inoise_spectrum in the preamplifier's noise run")
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    low = int(abs(frequency - INTEGRATING_BAND[0]).argmin())
    own = noise.band_variance(frequency, power["comparator"])
    rest = vectors["onoise_spectrum"] ** 2 - power["comparator"]
    integrated_at_latch = integrated * (gain / (2.0 * np.pi * frequency)) ** 2
    direct = noise.direct_variance(frequency, rest, integrated_at_latch, INTEGRATING_BAND[1])
    return {
        "comp_gain": float(gain[low]),
        "comp_input_uv": 1e6 * math.sqrt(own) / float(gain[low]),
        "direct_uv": 1e6 * math.sqrt(direct) / float(gain[low]),
    }


def source_figure(corner_temp):
    """rms of the echo source's own noise over a burst from a matched correlator, uV per mV of aligned output.

    The aligned output comes from a system bench run, which this bench can't see, so the noise record
    scales the figure by it."""
    peak = pulses.ECHO_PORT_VPP / pulses.peak_to_peak()
    t = np.linspace(-pulses.SPAN_S, pulses.SPAN_S, 20001)
    energy = float(np.trapezoid(pulses.envelope_cosine(t) ** 2, t))
    return 1e3 * noise.matched_source_rms(1.0, peak, energy, SOURCE_OHM, corner_temp, WINDOWS)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {missing} unset")
    return {name: os.environ[name] for name in names}


def main(arguments):
    argparse.ArgumentParser(prog="python3 -m measure.noise_bench").parse_args(arguments)
    env = environment()
    runner = Runner(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])

    kit = runner.ngspice(runner.deck("kit.sp", "kit", CONTROL=kit_control()), kit_expected())
    figures, failures = kit_figures(kit)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if failures:
        raise BenchError("the kit's noise is off: " + "; ".join(failures))

    gate_p, gate_n = quad_gates(env["SIGNOFF_NETLIST"])
    deck = runner.deck("chain.sp", "chain", GATE_P=gate_p, GATE_N=gate_n, CONTROL=chain_control(gate_p, gate_n))
    operating = runner.ngspice(deck, CHAIN_EXPECTED)
    for name in CHAIN_EXPECTED:
        print(f"{name} = {operating[name]:.6g}")

    folder = Path(env["SIGNOFF_DIR"])
    steered, integrated = output_figures(*noise.read_raw(folder / "steered_out.raw"))
    balanced, _ = output_figures(*noise.read_raw(folder / "balanced_out.raw"))
    doubled, _ = output_figures(*noise.read_raw(folder / "doubled_out.raw"))
    strobe = strobe_figures(*noise.read_raw(folder / "steered_comp.raw"), integrated)
    print(f"doubled_window_uv = {doubled['window_uv']:.4g}")
    gain = operating["integrator_gain_per_ns"] * 1e9
    print(f"integrator_input_nv = {1e9 * math.sqrt(integrated) / gain:.4g}")
    for state, values in (("steered", steered), ("balanced", balanced)):
        for name, value in values.items():
            print(f"{state}_{name} = {value:.4g}")
    for name, value in strobe.items():
        print(f"{name} = {value:.4g}")
    print(f"source_burst_uv_per_mv = {source_figure(kit['kit_temp_c']):.6g}")
    for name, seconds in runner.cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, noise.NoiseError, OSError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
