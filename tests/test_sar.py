import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KNOWN_MISSES = ROOT / "tests/cases/sar_known_misses.txt"


def known_misses():
    lines = KNOWN_MISSES.read_text().split("\n")
    return {line.strip() for line in lines if line.strip() and not line.startswith("#")}


@pytest.fixture(scope="module")
def bench_output(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    build = tmp_path_factory.mktemp("sar") / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(build), str(ROOT / "rtl/corr_trim_sar.sv"),
                    str(ROOT / "tests/sar/tb_corr_trim_sar.sv")], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_search_bench_closes(bench_output):
    summary = re.search(r"(?m)^(\d+) passed, (\d+) failed$", bench_output)
    assert summary, "the search bench printed no summary"
    assert int(summary[1]) > 500


def test_only_listed_misses(bench_output):
    misses = {line[5:].strip() for line in bench_output.split("\n") if line.startswith("FAIL ")}
    assert misses <= known_misses(), f"new misses: {sorted(misses - known_misses())}"


def test_correction_just_above_a_code_edge_rounds_up(bench_output):
    # a truncating search would stop at code 10 and leave -0.95 LSB
    found = re.search(r"edge case: offset (\S+) LSB, code (\d+), residual (\S+) LSB", bench_output)
    assert found, "the bench printed no edge case"
    assert int(found[2]) == 11
    assert abs(float(found[3])) <= 0.5


def run_reset_bench(directory, search_source):
    build = directory / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(build), str(ROOT / "rtl/corr_trim.sv"), str(search_source),
                    str(ROOT / "tests/sar/tb_corr_trim_reset.sv")], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    found = re.search(r"(?m)^reset_unknowns = (\d+)$", done.stdout)
    assert found, "the reset bench printed no count"
    return int(found[1])


@pytest.mark.parametrize("kept, dropped", [
    ("      half  <= 1'b0;\n      done  <= 1'b0;\n    end else if (start)", "      half  <= 1'b0;\n    end else if (start)"),
    ("always_ff @(posedge clk or negedge rst_n)", "always_ff @(posedge clk)"),
])
def test_reset_bench_sees_a_register_left_unknown(tmp_path, kept, dropped):
    source = (ROOT / "rtl/corr_trim_sar.sv").read_text()
    assert kept in source
    broken = tmp_path / "corr_trim_sar.sv"
    broken.write_text(source.replace(kept, dropped))
    assert run_reset_bench(tmp_path, broken) > 0
