import numpy as np
import pytest
from PIL import Image

from measure import datasheet_plots as plots
from measure.pulses import BURST_S
from measure.wrdata import DataError

CORNERS = ["typ", "slow_cold", "fast_hot"]
RUN = ["--command", "make signoff (signoff run signoff/correlator.toml)", "--revision", "1234abc"]
SAMPLES = 16
ENABLE_S = 100e-9


def write_waveform(path, time, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    header = " ".join(["time", *columns])
    np.savetxt(path, np.column_stack([time, *columns.values()]), header=header, comments=" ")
    return path


def write_s11(folder, ohm):
    frequency = np.linspace(3.1e9, 5e9, 39)
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "s11.csv", np.column_stack([frequency, np.full(39, ohm), np.zeros(39)]))


def write_bursts(folder, level):
    time = 10.2e-6 + np.arange(4951) * 1e-9
    write_waveform(folder / "bursts.csv", time, {"out_diff": np.full(time.size, level)})
    (folder / "run.log").write_text(f"out_aligned         =  {level:e}\naligned_mv = {level * 1e3}\n")


def write_wake(folder, ready_ns, rise_ns=50):
    time = ENABLE_S - 20e-9 + np.arange(921) * 1e-9
    on = (time > ENABLE_S + rise_ns * 1e-9).astype(float)
    columns = {"supply": 3.1e-3 * on, "vcmi": 0.35 * on, "vcmo": 0.5 * on, "mult_cm": 0.35 * on, "out_cm": 0.5 * on}
    write_waveform(folder / "wake.csv", time, columns)
    (folder / "run.log").write_text(f"enable_at           =  {ENABLE_S:e}\nsupply_ns = {ready_ns}\nready_ns = {ready_ns}\n")


def write_trim(folder, number):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(f"out_first = 1\nuntrimmed_mv = {10.0 * number}\nresidual_mv = {number / 10}\ntrim_code = 31\n")


def whole_run(root):
    spec = root / "spec"
    for k, corner in enumerate(CORNERS):
        write_s11(spec / "s11" / corner, 114 - 20 * k)
        write_bursts(spec / "system" / corner, 0.3 - 0.05 * k)
        write_wake(spec / "wake" / corner, 90 + 40 * k)
    # created out of order, so that the listing order of the folders is not the sample order
    for number in [10, 2, 16, 1, 9, 3, 11, 4, 12, 5, 13, 6, 14, 7, 15, 8]:
        write_trim(spec / "trim" / f"typ_sample_{number}", number)
    return root


def test_samples_follow_the_row_or_the_typical_corner(tmp_path):
    corners = '[[corner]]\nname = "slow"\nprocess = "ss"\n[[corner]]\nname = "nominal"\nprocess = "tt"\n' \
        '[[corner]]\nname = "fast"\nprocess = "ff"\n'
    rows = '[[spec]]\nname = "s11_echo"\nmax = -8\n[[spec]]\nname = "wakeup"\nmax = 300\n' \
        '[[spec]]\nname = "residual_offset"\nmax = 10\nsamples = 16\n'
    path = tmp_path / "limits.toml"
    path.write_text(corners + rows)
    assert plots.read_limits(path).sample_corner == "nominal"
    path.write_text(corners + rows + 'corners = ["slow"]\n')
    assert plots.read_limits(path).sample_corner == "slow"
    path.write_text(corners + rows + 'corners = ["slow", "fast"]\n')
    with pytest.raises(DataError):
        plots.read_limits(path)


def test_limits_without_a_needed_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "typ"\n[[spec]]\nname = "s11_echo"\nmax = -8\n')
    with pytest.raises(DataError):
        plots.read_limits(path)
    with pytest.raises(DataError):
        plots.read_limits(tmp_path / "absent.toml")


def test_printed_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27.000000\nenable_at           =  1.001003e-07\nready_ns = 96.4534\nvcmi_ns = 70.8955\n")
    assert plots.printed_figures(log, ["enable_at", "ready_ns"]) == {"enable_at": 1.001003e-07, "ready_ns": 96.4534}


@pytest.mark.parametrize("text", [
    "ready_ns = 96.4\n",
    "enable_at = 1e-7\nready_ns = 96.4 ns\n",
    "enable_at = 1e-7\nready_ns = nan\n",
    "enable_at = 1e-7\nready_ns = 96.4\nready_ns = 97.0\n",
    "enable_at = 1e-7\nError: no such vector ready\nready_ns = 96.4\n",
])
def test_missing_garbled_repeated_or_failed_figures_fail(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(DataError):
        plots.printed_figures(log, ["enable_at", "ready_ns"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(DataError):
        plots.printed_figures(tmp_path / "run.log", ["ready_ns"])


def test_waveform_columns(tmp_path):
    path = write_waveform(tmp_path / "wake.csv", np.array([1e-9, 2e-9, 3e-9]), {"vcmi": np.array([0.1, 0.2, 0.3]), "vcmo": np.array([0.5, 0.4, 0.6])})
    time, columns = plots.read_waveform(path, ["vcmi", "vcmo"])
    assert time == pytest.approx([1e-9, 2e-9, 3e-9])
    assert columns["vcmi"] == pytest.approx([0.1, 0.2, 0.3])
    assert columns["vcmo"] == pytest.approx([0.5, 0.4, 0.6])


def test_waveform_in_the_layout_that_ngspice_writes(tmp_path):
    path = tmp_path / "wake.csv"
    path.write_text(
        " time              supply            vcmi             \n"
        " 8.0100300000e-08  1.8270981761e-08  1.3762202097e-05 \n"
        " 8.1100300000e-08  2.5000000000e-03  3.5000000000e-01 \n")
    time, columns = plots.read_waveform(path, ["supply", "vcmi"])
    assert time == pytest.approx([80.1003e-9, 81.1003e-9])
    assert columns["supply"][1] == pytest.approx(2.5e-3) and columns["vcmi"][1] == pytest.approx(0.35)


def test_waveform_with_other_columns_fails(tmp_path):
    path = write_waveform(tmp_path / "wake.csv", np.array([1e-9, 2e-9]), {"vcmo": np.zeros(2), "vcmi": np.ones(2)})
    with pytest.raises(DataError):
        plots.read_waveform(path, ["vcmi", "vcmo"])


@pytest.mark.parametrize("rows", [
    " 1e-9 0.1\n 2e-9 x\n",
    " 1e-9 0.1\n 2e-9\n",
    " 2e-9 0.1\n 1e-9 0.2\n",
    " 1e-9 0.1\n 2e-9 inf\n",
    " 1e-9 0.1\n",
    "",
])
def test_garbled_waveform_fails(tmp_path, rows):
    path = tmp_path / "bursts.csv"
    path.write_text(" time out_diff\n" + rows)
    with pytest.raises(DataError):
        plots.read_waveform(path, ["out_diff"])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(DataError):
        plots.read_waveform(tmp_path / "bursts.csv", ["out_diff"])


def test_samples_in_number_order(tmp_path):
    runs = whole_run(tmp_path)
    folders = plots.sample_runs(runs, "trim", "typ", SAMPLES)
    assert [folder.name for folder in folders] == [f"typ_sample_{n}" for n in range(1, 17)]
    (corner, offsets), _ = plots.trim_offsets(runs, "typ", SAMPLES)
    assert corner == "typ"
    assert offsets[:, 0] == pytest.approx(10.0 * np.arange(1, 17))
    assert offsets[:, 1] == pytest.approx(np.arange(1, 17) / 10)


def test_samples_of_another_corner_are_not_taken(tmp_path):
    runs = whole_run(tmp_path)
    write_trim(runs / "spec/trim/slow_cold_sample_3", 99)
    assert all(folder.name.startswith("typ_") for folder in plots.sample_runs(runs, "trim", "typ", SAMPLES))
    (runs / "spec/trim/typ_sample_3").rename(runs / "spec/trim/fast_hot_sample_3")
    with pytest.raises(DataError):
        plots.sample_runs(runs, "trim", "typ", SAMPLES)


def test_missing_or_extra_sample_fails(tmp_path):
    runs = whole_run(tmp_path)
    (runs / "spec/trim/typ_sample_17").mkdir()
    with pytest.raises(DataError):
        plots.sample_runs(runs, "trim", "typ", SAMPLES)
    (runs / "spec/trim/typ_sample_17").rmdir()
    (runs / "spec/trim/typ_sample_5/run.log").unlink()
    with pytest.raises(DataError):
        plots.trim_offsets(runs, "typ", SAMPLES)
    for child in (runs / "spec/trim/typ_sample_5").iterdir():
        child.unlink()
    (runs / "spec/trim/typ_sample_5").rmdir()
    with pytest.raises(DataError):
        plots.sample_runs(runs, "trim", "typ", SAMPLES)


def test_worst_in_either_order():
    assert plots.worst({3: 0.5, 7: 2.25}) == (7, 2.25)
    assert plots.worst({7: 2.25, 3: 0.5}) == (7, 2.25)
    assert plots.worst({"typ": 1.0, "fast_hot": -3.0}) == ("typ", 1.0)
    with pytest.raises(DataError):
        plots.worst({})


def test_s11_curves(tmp_path):
    runs = whole_run(tmp_path)
    curves, sources = plots.s11_curves(runs, CORNERS)
    # 114, 94 and 74 ohm differential against 100 ohm
    assert [curves[corner][2] for corner in CORNERS] == pytest.approx([-23.69, -30.19, -16.51], abs=0.01)
    assert [source.parent.name for source in sources] == CORNERS


def test_bursts_start_at_zero_and_span_three_bursts(tmp_path):
    runs = whole_run(tmp_path)
    waveforms, _ = plots.burst_waveforms(runs, CORNERS)
    time, out_diff, aligned_mv = waveforms["slow_cold"]
    assert time[0] == 0 and time[-1] == pytest.approx(3 * BURST_S)
    assert out_diff[0] == pytest.approx(0.25) and aligned_mv == pytest.approx(250)
    write_bursts(runs / "spec/system/typ", 0.3)
    short = np.loadtxt(runs / "spec/system/typ/bursts.csv", skiprows=1)[:3301]
    write_waveform(runs / "spec/system/typ/bursts.csv", short[:, 0], {"out_diff": short[:, 1]})
    with pytest.raises(DataError):
        plots.burst_waveforms(runs, CORNERS)


def test_bursts_without_their_figure_fail(tmp_path):
    runs = whole_run(tmp_path)
    (runs / "spec/system/fast_hot/run.log").write_text("out_aligned = 0.2\n")
    with pytest.raises(DataError):
        plots.burst_waveforms(runs, CORNERS)


def test_wake_time_counts_from_the_enable_edge(tmp_path):
    runs = whole_run(tmp_path)
    waveforms, _ = plots.wake_waveforms(runs, CORNERS)
    time, columns, ready_ns = waveforms["fast_hot"]
    assert ready_ns == 170
    rise = time[np.argmax(columns["supply"] > 0)]
    assert rise == pytest.approx(51, abs=0.01)
    assert columns["vcmo"].max() == pytest.approx(0.5)


def test_wake_without_the_enable_edge_fails(tmp_path):
    runs = whole_run(tmp_path)
    (runs / "spec/wake/typ/run.log").write_text("enable_at = 2e-6\nready_ns = 90\n")
    with pytest.raises(DataError):
        plots.wake_waveforms(runs, CORNERS)


def test_missing_corner_fails(tmp_path):
    runs = whole_run(tmp_path)
    (runs / "spec/s11/fast_hot/s11.csv").unlink()
    (runs / "spec/s11/fast_hot").rmdir()
    with pytest.raises(DataError):
        plots.s11_curves(runs, CORNERS)


def test_source_folders_are_relative_to_the_run(tmp_path):
    spec = tmp_path / "spec"
    corners = [spec / "s11" / corner / "s11.csv" for corner in CORNERS]
    assert plots.source_folders(corners, tmp_path) == "spec/s11/{typ,slow_cold,fast_hot}"
    samples = [spec / "trim" / f"typ_sample_{n}" / "run.log" for n in range(1, 17)]
    assert plots.source_folders(samples, tmp_path) == "spec/trim/typ_sample_{1..16}"
    assert plots.source_folders(samples[:1], tmp_path) == "spec/trim/typ_sample_1"
    logs = [spec / "wake" / corner / "run.log" for corner in CORNERS] + [spec / "system/typ/run.log"]
    assert plots.source_folders(logs, tmp_path) == "spec/wake/{typ,slow_cold,fast_hot} spec/system/typ"


def test_whole_run_gives_every_plot(tmp_path, capsys):
    runs = whole_run(tmp_path / "runs")
    out = tmp_path / "doc"
    plots.main([str(runs), str(out), *RUN])
    for name in ["datasheet_s11.png", "datasheet_bursts.png", "datasheet_trim.png", "datasheet_wake.png"]:
        image = Image.open(out / name)
        assert image.size == (600, 350)
        assert image.info["Software"] == "measure/datasheet_plots.py"
        assert "spec/" in image.info["Source"]
    listing = (out / "datasheet_plots.md").read_text()
    assert "Generated by measure/datasheet_plots.py" in listing.splitlines()[2]
    assert "spec/trim/typ_sample_{1..16}" in listing and "spec/wake/{typ,slow_cold,fast_hot}" in listing
    assert capsys.readouterr().out.count("wrote ") == 4


def test_incomplete_run_writes_nothing(tmp_path):
    runs = whole_run(tmp_path / "runs")
    (runs / "spec/system/fast_hot/bursts.csv").unlink()
    out = tmp_path / "doc"
    with pytest.raises(SystemExit) as failure:
        plots.main([str(runs), str(out), *RUN])
    assert "system bench" in str(failure.value) or "bursts.csv" in str(failure.value)
    assert not out.exists() or not any(out.iterdir())


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        plots.main([str(tmp_path / "absent"), str(tmp_path / "doc"), *RUN])


def test_record_names_the_command_and_commit_and_no_absolute_folder(tmp_path):
    runs = whole_run(tmp_path / "runs")
    out = tmp_path / "doc"
    plots.main([str(runs), str(out), *RUN])
    listing = (out / "datasheet_plots.md").read_text()
    assert "from the runs of `make signoff (signoff run signoff/correlator.toml)` at commit 1234abc." in listing
    assert str(tmp_path) not in listing and "/spec/" not in listing
    assert "| spec/s11/{typ,slow_cold,fast_hot} |" in listing
    image = Image.open(out / "datasheet_bursts.png")
    assert image.info["Source"] == "spec/system/{typ,slow_cold,fast_hot}"
    assert image.info["Comment"] == "commit 1234abc"


def test_missing_commit_fails(tmp_path):
    runs = whole_run(tmp_path / "runs")
    with pytest.raises(SystemExit, match="commit"):
        plots.main([str(runs), str(tmp_path / "doc"), "--command", "make signoff", "--revision", " "])
    with pytest.raises(SystemExit):
        plots.main([str(runs), str(tmp_path / "doc"), "--command", "make signoff"])
