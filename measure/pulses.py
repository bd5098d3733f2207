"""Burst stimulus for the correlator benches, written as ngspice PWL sources."""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

CARRIER_HZ = 4e9
SIGMA_S = 0.24e-9
PERIOD_S = 25e-9
PULSES = 64
WINDOW_S = 2e-9
DUMP_S = 20e-9
FIRST_PULSE_S = 30e-9
STROBE_DELAY_S = 5e-9
STROBE_S = 10e-9
CLOCK_DELAY_S = 14e-9
BURST_S = 1650e-9
DELAY_S = 1.5e-9
ECHO_PORT_VPP = 0.170
REPLICA_VPP = 0.650
EDGE_S = 50e-12
SPAN_S = 0.9e-9

KINDS = ("quiet", "aligned", "inverted", "delayed")


def envelope_cosine(t):
    return np.exp(-t**2 / (2 * SIGMA_S**2)) * np.cos(2 * np.pi * CARRIER_HZ * t)


def peak_to_peak():
    t = np.linspace(-SPAN_S, SPAN_S, 200001)
    shape = envelope_cosine(t)
    return shape.max() - shape.min()


def side_amplitudes():
    """Open-circuit amplitude a side: the echo source gives twice the port voltage into a matched port."""
    scale = 1 / peak_to_peak()
    echo = ECHO_PORT_VPP * scale  # 2 x port vpp differential, halved a side
    replica = REPLICA_VPP / 2 * scale
    return echo, replica


@dataclasses.dataclass
class Burst:
    kind: str
    start: float

    @property
    def pulse_times(self):
        return [self.start + FIRST_PULSE_S + k * PERIOD_S for k in range(PULSES)]

    @property
    def replica_times(self):
        shift = DELAY_S if self.kind == "delayed" else 0.0
        return [t + shift for t in self.pulse_times]

    @property
    def echo_sign(self):
        return {"quiet": 0.0, "aligned": 1.0, "inverted": -1.0, "delayed": 1.0}[self.kind]

    @property
    def strobe(self):
        return self.replica_times[-1] + WINDOW_S / 2 + STROBE_DELAY_S

    @property
    def clock(self):
        return self.strobe + CLOCK_DELAY_S


def schedule(kinds, first_start):
    unknown = [kind for kind in kinds if kind not in KINDS]
    if unknown:
        raise ValueError(f"unknown burst kinds {unknown}")
    return [Burst(kind, first_start + n * BURST_S) for n, kind in enumerate(kinds)]


def gate(centres, end):
    """Pulse amplitude sign, held within SPAN_S of each centre and zero elsewhere.

    Its corners are the only breakpoints that the pulses give the simulator, so the steps
    inside a pulse are set by the truncation error and not by a dense table.
    """
    points = [(0.0, 0.0)]
    for centre, sign in centres:
        if sign == 0:
            continue
        points += [(centre - SPAN_S, 0.0), (centre - SPAN_S + EDGE_S, sign), (centre + SPAN_S - EDGE_S, sign), (centre + SPAN_S, 0.0)]
    points.append((end, 0.0))
    if any(b[0] < a[0] for a, b in zip(points, points[1:])):
        raise ValueError("pulses overlap or are out of order")
    return points


def centre_track(centres, end):
    """The centre of the nearest pulse in ns, stepping halfway between pulses where the gate is zero."""
    times = [centre for centre, _ in centres]
    points = [(0.0, times[0] * 1e9)]
    for before, after in zip(times, times[1:]):
        middle = (before + after) / 2
        points += [(middle, before * 1e9), (middle + EDGE_S, after * 1e9)]
    points.append((end, times[-1] * 1e9))
    return points


def logic(edges, end, initial=0):
    """A 0/vdd waveform from (time, level) changes, with EDGE_S ramps."""
    points, level = [(0.0, initial)], initial
    for time, new in edges:
        if new == level:
            continue
        if time <= points[-1][0] + EDGE_S:
            raise ValueError(f"logic edges too close at {time:g} s")
        points += [(time, level), (time + EDGE_S, new)]
        level = new
    points.append((end, level))
    return points


def pwl(name, positive, points, level="{vdd}"):
    rows = []
    for time, value in points:
        text = level if value == 1 and level else ("0" if value == 0 else f"{value:.9g}")
        rows.append(f"+ {time:.6e} {text}")
    return f"{name} {positive} 0 pwl(\n" + "\n".join(rows) + "\n+ )"


@dataclasses.dataclass
class Plan:
    bursts: list
    enable_at: float
    reset_until: float
    end: float
    disable_at: float = None


def plan(kinds, enable_at=100e-9, wake_s=400e-9, disable_at=None):
    first = enable_at + wake_s
    bursts = schedule(kinds, first)
    end = bursts[-1].start + BURST_S
    if disable_at is not None and not enable_at < disable_at < end:
        raise ValueError("en must fall after it rises and before the last burst ends")
    return Plan(bursts, enable_at, enable_at / 2, end, disable_at)


def sources(plan_):
    """PWL sources: echo and replica open-circuit voltage a side, and the logic waveforms at the driver inputs.

    Where en falls, the transmitter and the replica shaper sleep with the macro, so the echo and
    replica pulses stop there while win, dump, strobe and the search clock keep running.
    """
    bursts = plan_.bursts

    def awake(t):
        return plan_.disable_at is None or t + SPAN_S < plan_.disable_at

    echoes = [(t, b.echo_sign if awake(t) else 0.0) for b in bursts for t in b.pulse_times]
    replicas = [(t, 1.0 if awake(t) else 0.0) for b in bursts for t in b.replica_times]
    lines = [
        pwl("vecho_gate", "echo_gate", gate(echoes, plan_.end), level=None),
        pwl("vecho_centre", "echo_centre", centre_track(echoes, plan_.end), level=None),
        pwl("vrep_gate", "rep_gate", gate(replicas, plan_.end), level=None),
        pwl("vrep_centre", "rep_centre", centre_track(replicas, plan_.end), level=None),
    ]
    windows, dumps, strobes, clocks = [], [], [], []
    for burst in bursts:
        dumps += [(burst.start, 1), (burst.start + DUMP_S, 0)]
        for centre in burst.replica_times:
            windows += [(centre - WINDOW_S / 2, 1), (centre + WINDOW_S / 2, 0)]
        strobes += [(burst.strobe, 1), (burst.strobe + STROBE_S, 0)]
        clocks += [(burst.clock, 1), (burst.clock + STROBE_S, 0)]
    start_edge = bursts[0].start - 2 * STROBE_S
    clocks = [(start_edge, 1), (start_edge + STROBE_S, 0)] + clocks
    lines += [
        pwl("ven_src", "en_src", logic([(plan_.enable_at, 1)] + [(plan_.disable_at, 0)] * (plan_.disable_at is not None), plan_.end)),
        pwl("vwin_src", "win_src", logic(windows, plan_.end)),
        pwl("vdump_src", "dump_src", logic(dumps, plan_.end, initial=1)),
        pwl("vstrobe_src", "strobe_src", logic(strobes, plan_.end)),
        pwl("vclk_src", "clk_src", logic(clocks, plan_.end)),
        pwl("vrstn_src", "rstn_src", logic([(plan_.reset_until / 5, 0), (plan_.reset_until, 1)], plan_.end, initial=1)),
        pwl("vstart_src", "start_src", logic([(start_edge - STROBE_S, 1), (start_edge + STROBE_S + EDGE_S * 4, 0)], plan_.end)),
    ]
    return lines


def timing_params(plan_):
    """Pulse shape and run lengths; the decks find each burst by counting strobe and clock edges."""
    echo, replica = side_amplitudes()
    lines = [f".param t_end={plan_.end:.6e}",
             f".param echo_amplitude={echo:.6g} replica_amplitude={replica:.6g}",
             f".param pulse_sigma_ns={SIGMA_S * 1e9:g} carrier_ghz={CARRIER_HZ * 1e-9:g}"]
    if plan_.disable_at is not None:
        lines.append(f".param t_disable={plan_.disable_at:.6e}")
    return lines


def write(kinds, path, **options):
    plan_ = plan(kinds, **options)
    text = "\n".join([f"* burst stimulus written by measure/pulses.py: {' '.join(kinds)}", *timing_params(plan_), *sources(plan_)])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text + "\n")
    return plan_


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.pulses")
    parser.add_argument("output")
    parser.add_argument("kinds", nargs="+", choices=KINDS)
    parser.add_argument("--enable-ns", type=float, default=100.0)
    parser.add_argument("--wake-ns", type=float, default=400.0)
    parser.add_argument("--disable-ns", type=float)
    options = parser.parse_args(arguments)
    disable = None if options.disable_ns is None else options.disable_ns * 1e-9
    write(options.kinds, options.output, enable_at=options.enable_ns * 1e-9, wake_s=options.wake_ns * 1e-9, disable_at=disable)


if __name__ == "__main__":
    main(sys.argv[1:])
