import re

import numpy as np
import pytest

from measure import pulses


def test_ten_db_band_spans_three_to_five_ghz():
    step = 1e-12
    t = np.arange(-4e-9, 4e-9, step)
    spectrum = np.abs(np.fft.rfft(pulses.envelope_cosine(t))) ** 2
    frequency = np.fft.rfftfreq(t.size, step)
    inside = frequency[spectrum >= spectrum.max() / 10]
    # the gaussian power spectrum falls 10 dB at 1.006 GHz either side of the carrier
    assert inside.min() == pytest.approx(2.994e9, abs=0.03e9)
    assert inside.max() == pytest.approx(5.006e9, abs=0.03e9)


def test_amplitudes_give_the_port_voltages():
    echo, replica = pulses.side_amplitudes()
    swing = pulses.peak_to_peak()
    # open-circuit a side equals the matched differential port voltage
    assert echo * swing == pytest.approx(0.170, rel=1e-6)
    assert 2 * replica * swing == pytest.approx(0.650, rel=1e-6)
    # the trough half a carrier period off the peak is near exp(-(125/240)^2/2), 0.873
    assert swing == pytest.approx(1.876, abs=0.002)


def test_delayed_burst_moves_replica_and_windows_not_echo():
    aligned, delayed = pulses.schedule(["aligned", "delayed"], 500e-9)
    assert delayed.pulse_times[0] - aligned.pulse_times[0] == pytest.approx(pulses.BURST_S)
    assert delayed.replica_times[0] - delayed.pulse_times[0] == pytest.approx(1.5e-9)
    assert aligned.replica_times == aligned.pulse_times
    assert len(aligned.pulse_times) == 64
    assert aligned.pulse_times[1] - aligned.pulse_times[0] == pytest.approx(25e-9)


def test_echo_sign_by_kind():
    signs = [burst.echo_sign for burst in pulses.schedule(["quiet", "aligned", "inverted", "delayed"], 0)]
    assert signs == [0, 1, -1, 1]
    with pytest.raises(ValueError):
        pulses.schedule(["sideways"], 0)


def test_strobe_follows_the_last_window_and_precedes_the_next_burst():
    burst = pulses.schedule(["delayed"], 0)[0]
    last_window_end = burst.replica_times[-1] + 1e-9
    assert burst.strobe - last_window_end == pytest.approx(5e-9)
    assert burst.clock + pulses.STROBE_S < pulses.BURST_S


def source_points(text, name):
    body = re.search(rf"(?ms)^{name} \S+ 0 pwl\((.*?)\+ \)", text)[1]
    rows = [line[1:].split() for line in body.strip().split("\n")]
    return [(float(t), value) for t, value in rows]


def waveform(text, name):
    points = source_points(text, name)
    times = np.array([t for t, _ in points])
    values = np.array([float(v) for _, v in points])
    return lambda t: np.interp(t, times, values)


def rebuilt(text, kind, amplitude, t):
    """The bench's behavioural source, evaluated from the written gate and centre."""
    gate, centre = waveform(text, f"v{kind}_gate")(t), waveform(text, f"v{kind}_centre")(t)
    offset = t * 1e9 - centre
    return amplitude * gate * np.exp(-offset**2 / (2 * 0.24**2)) * np.cos(2 * np.pi * 4 * offset)


def test_written_sources(tmp_path):
    path = tmp_path / "stim.inc"
    pulses.write(["quiet", "inverted", "delayed"], path, enable_at=100e-9, wake_s=400e-9)
    text = path.read_text()
    echo_amplitude, replica_amplitude = pulses.side_amplitudes()
    quiet, inverted, delayed = pulses.schedule(["quiet", "inverted", "delayed"], 500e-9)

    # quiet burst: no echo; inverted burst: echo negated at each peak, replica upright
    assert rebuilt(text, "echo", echo_amplitude, quiet.pulse_times[5]) == 0
    assert rebuilt(text, "echo", echo_amplitude, inverted.pulse_times[5]) == pytest.approx(-echo_amplitude, rel=1e-6)
    assert rebuilt(text, "rep", replica_amplitude, inverted.pulse_times[5]) == pytest.approx(replica_amplitude, rel=1e-6)

    # delayed burst: the replica peaks 1.5 ns after the echo, which stays put
    assert rebuilt(text, "echo", echo_amplitude, delayed.pulse_times[0]) == pytest.approx(echo_amplitude, rel=1e-6)
    assert rebuilt(text, "rep", replica_amplitude, delayed.pulse_times[0] + 1.5e-9) == pytest.approx(replica_amplitude, rel=1e-6)
    assert abs(rebuilt(text, "rep", replica_amplitude, delayed.pulse_times[0])) < 1e-4

    # half a carrier period off the peak the pulse is at its trough
    trough = rebuilt(text, "echo", echo_amplitude, inverted.pulse_times[0] + 125e-12)
    assert trough == pytest.approx(echo_amplitude * np.exp(-(125 / 240) ** 2 / 2), rel=1e-3)

    # 192 windows, each 2 ns wide around a replica peak
    windows = source_points(text, "vwin_src")
    rises = [t for (t, a), (_, b) in zip(windows, windows[1:]) if a == "0" and b == "{vdd}"]
    assert len(rises) == 192
    assert rises[128] == pytest.approx(delayed.replica_times[0] - 1e-9, abs=1e-13)
    assert "t_end=" in text and f"echo_amplitude={echo_amplitude:.6g}" in text


def test_gate_refuses_overlapping_pulses():
    with pytest.raises(ValueError):
        pulses.gate([(10e-9, 1.0), (10.5e-9, 1.0)], 20e-9)


def test_enable_falls_where_asked(tmp_path):
    path = tmp_path / "power.inc"
    pulses.write(["aligned"], path, disable_at=760e-9)
    enable = source_points(path.read_text(), "ven_src")
    levels = [value for _, value in enable]
    assert levels == ["0", "0", "{vdd}", "{vdd}", "0", "0"]
    assert enable[3][0] == pytest.approx(760e-9)
    with pytest.raises(ValueError):
        pulses.write(["aligned"], tmp_path / "bad.inc", disable_at=50e-9)


def test_pulses_stop_where_enable_falls_and_windows_run_on(tmp_path):
    path = tmp_path / "power.inc"
    pulses.write(["aligned"], path, enable_at=100e-9, wake_s=400e-9, disable_at=760e-9)
    text = path.read_text()
    echo_amplitude, replica_amplitude = pulses.side_amplitudes()
    burst = pulses.schedule(["aligned"], 500e-9)[0]
    before = [t for t in burst.pulse_times if t < 760e-9]
    after = [t for t in burst.pulse_times if t > 760e-9]
    # the last pulse before en falls is whole, the first after it is gone on both ports
    assert rebuilt(text, "echo", echo_amplitude, before[-1]) == pytest.approx(echo_amplitude, rel=1e-6)
    assert rebuilt(text, "rep", replica_amplitude, before[-1]) == pytest.approx(replica_amplitude, rel=1e-6)
    assert rebuilt(text, "echo", echo_amplitude, after[0]) == 0
    assert rebuilt(text, "rep", replica_amplitude, after[0]) == 0
    # all 64 windows are still written
    windows = source_points(text, "vwin_src")
    rises = [t for (t, a), (_, b) in zip(windows, windows[1:]) if a == "0" and b == "{vdd}"]
    assert len(rises) == 64
