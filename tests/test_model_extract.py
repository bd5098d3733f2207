import math

import numpy as np
import pytest

from model import bench, extract, params


def test_echo_compression_recovers_its_value():
    signals = {echo: 30.0 * extract.echo_shape(echo, 170, 2.0) for echo in (85, 170, 340)}
    assert extract.echo_compression(170, signals) == pytest.approx(2.0, rel=1e-4)
    # a linear multiplier gives none, and an expanding one is held at none
    assert extract.echo_compression(170, {85: 15.0, 170: 30.0, 340: 60.0}) == 0.0
    assert extract.echo_compression(170, {85: 14.0, 170: 30.0, 340: 65.0}) == 0.0


def test_echo_compression_needs_the_reference():
    with pytest.raises(extract.ExtractionError):
        extract.echo_compression(170, {85: 15.0, 340: 60.0})
    with pytest.raises(extract.ExtractionError):
        extract.echo_compression(170, {85: 15.0, 170: -30.0})


def test_replica_knee_recovers_its_value_and_rejects_the_impossible():
    ratio = math.tanh(325 / 900) / math.tanh(650 / 900)
    assert extract.replica_knee(650, 325, ratio) == pytest.approx(900, rel=1e-6)
    # a harder switch, a smaller knee
    assert extract.replica_knee(650, 325, 0.8) < extract.replica_knee(650, 325, 0.6)
    for impossible in (0.5, 0.4, 1.0, 1.2):
        with pytest.raises(extract.ExtractionError):
            extract.replica_knee(650, 325, impossible)


def test_correlation_sigma_from_a_delayed_pulse():
    ratio = math.exp(-0.25 / (2 * 0.35**2))
    assert extract.correlation_sigma(-0.5, ratio, 4.0) == pytest.approx(0.35, rel=1e-9)
    assert extract.correlation_sigma(0.5, ratio, 4.0) == pytest.approx(0.35, rel=1e-9)
    # half a carrier period off, the carrier turns the sign
    assert extract.correlation_sigma(0.125, -math.exp(-0.125**2 / (2 * 0.35**2)), 4.0) == pytest.approx(0.35, rel=1e-9)
    with pytest.raises(extract.ExtractionError):
        extract.correlation_sigma(0.0625, 0.5, 4.0)
    with pytest.raises(extract.ExtractionError):
        extract.correlation_sigma(-0.5, 1.1, 4.0)


def test_summing_fit_gives_offset_gain_and_drop():
    out = np.linspace(0, 400, 12)
    summing = 0.3 + out / 120 * (1 + 2.0 * (out * 1e-3) ** 2)
    offset, gain, drop = extract.summing_fit(out, summing)
    assert offset == pytest.approx(0.3, abs=1e-9)
    assert gain == pytest.approx(120, rel=1e-9)
    assert drop == pytest.approx(2.0, rel=1e-6)
    with pytest.raises(extract.ExtractionError):
        extract.summing_fit(out, -summing)
    with pytest.raises(extract.ExtractionError):
        extract.summing_fit(out[:3], summing[:3])


def test_window_fit_parts_the_edge_loss_from_the_gain():
    values = {"dc_gain_v_per_v": 130.0, "dc_gain_drop_per_v2": 0.0, "ota_offset_mv": 0.0}
    levels = np.array([0, 20, 40, 60, 80, 100, 150, 200.0])
    spans = np.array([2, 10, 10, 10, 2, 10, 10, 2.0])
    areas = spans * 17.0
    summing = [extract.summing_mv(level, values) for level in levels]
    steps = 0.105 * (areas - spans * np.array(summing)) - 0.004 * levels
    gain, loss = extract.window_fit(levels, areas, steps, spans, summing)
    assert gain == pytest.approx(0.105, rel=1e-9)
    assert loss == pytest.approx(0.004, rel=1e-9)
    with pytest.raises(extract.ExtractionError):
        extract.window_fit(levels[:2], areas[:2], steps[:2], spans[:2], summing[:2])


def test_gain_against_level():
    levels = [0, 50, 100, 200]
    gains = [0.1 * (1 - 0.5 * level * 1e-3) for level in levels]
    gain, drop = extract.gain_against_level(levels, gains)
    assert gain == pytest.approx(0.1)
    assert drop == pytest.approx(0.5)
    assert extract.gain_against_level([-level for level in levels], gains)[1] == pytest.approx(0.5)
    with pytest.raises(extract.ExtractionError):
        extract.gain_against_level([0, 1, 2], [0.1, 0.1, 0.1])


def test_leak_and_transresistance():
    assert extract.leak(100.0, 100.0 * math.exp(-0.002 * 200), 200) == pytest.approx(0.002)
    assert extract.leak(-100.0, -99.0, 200) > 0
    with pytest.raises(extract.ExtractionError):
        extract.leak(100.0, -1.0, 200)
    current = np.linspace(-130, 130, 9)
    slope, intercept = extract.transresistance(current, 0.105 * current + 0.2)
    assert slope == pytest.approx(0.105)
    assert intercept == pytest.approx(0.2)
    # swapped axes would give the inverse
    assert extract.transresistance(0.105 * current, current)[0] == pytest.approx(1 / 0.105)


def test_error_in_both_orders():
    assert extract.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert extract.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert extract.error_pct(100.0, 110.0) == pytest.approx(100 / 11)
    with pytest.raises(extract.ExtractionError):
        extract.error_pct(1.0, 0.0)


def test_parse_figures():
    text = "meas x = 3\nfig_aligned_window = 3.5e+01\n fig_quiet_window = -2.0e-01 \nfig_other = 1\n"
    figures = bench.parse_figures(text, ["aligned_window", "quiet_window"])
    assert figures["aligned_window"] == 35.0
    assert figures["quiet_window"] == -0.2
    with pytest.raises(bench.BenchError, match="missing"):
        bench.parse_figures(text, ["aligned_window", "delayed_window"])
    with pytest.raises(bench.BenchError, match="unparsed"):
        bench.parse_figures("fig_a = $&a\n", ["a"])
    with pytest.raises(bench.BenchError):
        bench.parse_figures("fig_a = nan\n", ["a"])


def test_dac_sequence_counts_through_every_code_and_half():
    states = bench.dac_states()
    assert len(states) == 128 and states[0] == (0, 0) and states[1] == (0, 1) and states[-1] == (63, 1)
    sources, control = bench.dac_parts()
    assert len(bench.dac_expected()) == 256
    assert control.count("meas tran i_") == 128


def test_parameter_file_round_trip_and_failures(tmp_path):
    values = {name: 1.0 for name in params.PARAMETERS}
    table = {(code, half): code - 31.5 - half / 2 for code in range(64) for half in (0, 1)}
    path = tmp_path / "a.params"
    params.write(path, values, table)
    read_values, read_table = params.read(path)
    assert read_values == values and read_table == table

    with pytest.raises(params.ParameterError):
        params.write(path, {**values, "window_ns": 2.0}, table)
    with pytest.raises(params.ParameterError):
        params.write(path, {name: 1.0 for name in list(params.PARAMETERS)[1:]}, table)
    with pytest.raises(params.ParameterError):
        params.write(path, values, {key: value for key, value in table.items() if key != (5, 1)})
    with pytest.raises(params.ParameterError):
        params.write(path, {**values, "dc_gain_v_per_v": math.inf}, table)

    text = path.read_text()
    for garbled in (text.replace("dc_gain_v_per_v 1", "dc_gain_v_per_v one"), text + "dac_ua 3 0 1\n", text.replace("dac_ua 3 0", "dac_ua 3")):
        path.write_text(garbled)
        with pytest.raises(params.ParameterError):
            params.read(path)


def test_bench_outside_signoff_fails(tmp_path):
    import os
    import subprocess
    import sys

    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=bench.ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER" in result.stderr


def test_failed_simulation_is_an_error(tmp_path):
    runner = bench.Runner(tmp_path, "/dev/null", "/dev/null", "normal")
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nv1 a 0 1\nr1 a 0 nonsense\n.control\ntran 1n 10n\necho \"fig_x = 1\"\n.endc\n.end\n")
    with pytest.raises(bench.BenchError):
        runner.ngspice(deck, ["x"])
    deck.write_text("quiet deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"fig_y = 1\"\n.endc\n.end\n")
    with pytest.raises(bench.BenchError, match="missing"):
        runner.ngspice(deck, ["x"])
    assert runner.ngspice(deck, ["y"]) == {"y": 1.0}
