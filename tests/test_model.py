import math
import subprocess

import pytest

from model import bench, params

KNOWN = bench.ROOT / "tests/cases/model/known.params"


def run(folder, cases, parameter_file=KNOWN):
    return bench.run_model(folder, parameter_file, cases)


def edited(tmp_path, change):
    lines = KNOWN.read_text().splitlines()
    path = tmp_path / "edited.params"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_aligned_burst_adds_64_pulses():
    # 64 pulses of 10 mV ns at a gain of 0.1, with the whole pulse inside its window
    [out] = run(bench.ROOT / "build", [(170, 650, 0, 31, 1)])
    # code 31 with half set is -1 uA, 1 mV at the multiplier for 128 ns of windows: -12.8 mV
    assert out == pytest.approx(64.0 - 12.8, abs=0.01)


def test_echo_delay_follows_the_correlation(tmp_path):
    [aligned, late, early, inverted] = run(tmp_path, [(170, 650, d, 31, 1) for d in (0, 0.5, -0.5)] + [(-170, 650, 0, 31, 1)])
    envelope = math.exp(-0.25 / (2 * 0.35**2))
    assert late + 12.8 == pytest.approx(64.0 * envelope, rel=1e-3)
    assert early == pytest.approx(late, abs=1e-6)
    assert inverted + 12.8 == pytest.approx(-64.0, rel=1e-4)
    # a quarter carrier period off gives nothing
    [quarter] = run(tmp_path, [(170, 650, 0.0625, 31, 1)])
    assert quarter + 12.8 == pytest.approx(0.0, abs=0.01)


def test_product_outside_the_window_is_lost(tmp_path):
    # an echo 2 ns late puts the product centre on the window's closing edge, so half of it passes;
    # a wide correlation keeps the product large there
    wide = edited(tmp_path, lambda lines: [("correlation_sigma_ns 10" if line.startswith("correlation_sigma") else line) for line in lines])
    [late, early] = run(tmp_path, [(170, 650, 2.0, 31, 1), (170, 650, -2.0, 31, 1)], wide)
    envelope = math.exp(-4.0 / (2 * 10.0**2))
    assert late + 12.8 == pytest.approx(64.0 * envelope * 0.5, rel=1e-3)
    assert early == pytest.approx(late, rel=1e-4)
    [later] = run(tmp_path, [(170, 650, 2.5, 31, 1)], wide)
    assert later + 12.8 == pytest.approx(64.0 * math.exp(-6.25 / 200) * 0.00621, rel=0.02)


def test_dac_table_by_code_and_half(tmp_path):
    # 128 ns of windows at a gain of 0.1 per ns on (code - 31.5 - half/2) mV
    outputs = run(tmp_path, [(0, 650, 0, 63, 0), (0, 650, 0, 40, 1), (0, 650, 0, 0, 0), (0, 650, 0, 0, 1)])
    assert outputs == pytest.approx([12.8 * 31.5, 12.8 * 8.0, -12.8 * 31.5, -12.8 * 32.0], abs=0.01)


def test_finite_gain_and_leak(tmp_path):
    gain = edited(tmp_path, lambda lines: [("dc_gain_v_per_v 100" if line.startswith("dc_gain_v_per_v ") else line) for line in lines])
    [out] = run(tmp_path, [(0, 650, 0, 40, 1)], gain)
    # each 2 ns window loses gT/A = 0.002 of the output
    assert out == pytest.approx(100 * 8.0 * (1 - 0.998**64), rel=1e-3)

    leaky = edited(tmp_path, lambda lines: [("leak_per_ns 0.001" if line.startswith("leak_per_ns") else line) for line in lines])
    [out] = run(tmp_path, [(0, 650, 0, 40, 1)], leaky)
    expected = sum(1.6 * math.exp(-0.001 * (23 * (63 - k) + 5)) for k in range(64))
    assert out == pytest.approx(expected, rel=1e-3)


def test_echo_compression_and_replica_share(tmp_path):
    compressed = edited(tmp_path, lambda lines: [("echo_compression_per_vpp2 4" if line.startswith("echo_compression") else line) for line in lines])
    [small, large] = run(tmp_path, [(85, 650, 0, 31, 1), (340, 650, 0, 31, 1)], compressed)
    reference = 1 + 4 * 0.17**2
    assert small + 12.8 == pytest.approx(32.0 * math.sqrt(reference / (1 + 4 * 0.085**2)), rel=1e-3)
    assert large + 12.8 == pytest.approx(128.0 * math.sqrt(reference / (1 + 4 * 0.34**2)), rel=1e-3)
    [half] = run(tmp_path, [(170, 325, 0, 31, 1)])
    assert half + 12.8 == pytest.approx(64.0 * math.tanh(0.5) / math.tanh(1.0), rel=1e-3)


def test_dump_clears_between_bursts(tmp_path):
    outputs = run(tmp_path, [(170, 650, 0, 31, 1), (170, 650, 0, 31, 1)])
    assert outputs[1] == pytest.approx(outputs[0], abs=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("leak_per_ns")], "of the 20 parameters"),
    (lambda lines: lines + ["window_ns 2"], "unknown parameter"),
    (lambda lines: lines + ["dc_gain_v_per_v 100"], "repeats"),
    (lambda lines: [("conversion_mvns ten" if line.startswith("conversion_mvns") else line) for line in lines], "not 'name value'"),
    (lambda lines: [line for line in lines if line != "dac_ua 17 1 -15"], "of the 128 dac_ua"),
    (lambda lines: [("dac_ua 17 2 -15" if line == "dac_ua 17 1 -15" else line) for line in lines], "not 'dac_ua"),
    (lambda lines: [("dac_ua 17 1" if line == "dac_ua 17 1 -15" else line) for line in lines], "not 'dac_ua"),
])
def test_bad_parameter_file_stops_the_model(tmp_path, change, message):
    path = edited(tmp_path, change)
    with pytest.raises(bench.BenchError, match=message):
        run(tmp_path, [(170, 650, 0, 31, 1)], path)


def test_missing_parameter_file_stops_the_model(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot open"):
        run(tmp_path, [(170, 650, 0, 31, 1)], tmp_path / "none.params")


def test_python_reader_agrees_with_the_model_file():
    values, dac = params.read(KNOWN)
    assert values["conversion_mvns"] == 10
    assert dac[(40, 1)] == 8.0
    assert set(values) == set(params.PARAMETERS)
    assert len(dac) == 128


def test_model_compiles_without_warnings(tmp_path):
    result = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "m.vvp"), *map(str, bench.MODEL_SOURCES)], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stderr == ""
