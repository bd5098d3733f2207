import numpy as np
import pytest

from model import records

HEADER = """* typ
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.param vdd=1.2
"""


def test_mismatch_header_swaps_five_sections_and_the_seed():
    text = records.mismatch_header(HEADER, 7)
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /kit/models/cornerRES.lib res_typ_mismatch" in text
    assert ".lib /kit/models/cornerDIO.lib dio_tt\n" in text
    assert "seed=7 " in text and "seed=1 " not in text
    # a header that is already a mismatch one stays as it is
    assert records.mismatch_header(text, 7) == text
    with pytest.raises(records.RecordError):
        records.mismatch_header(HEADER.replace("cornerCAP.lib cap_typ\n", ""), 2)
    with pytest.raises(records.RecordError):
        records.mismatch_header(HEADER.replace("seed=1 ", ""), 2)


def test_vdd_of_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER.replace("vdd=1.2", "vdd=1.08"))
    assert records.vdd_of(path) == 1.08
    path.write_text(HEADER.replace(".param vdd=1.2\n", ""))
    with pytest.raises(records.RecordError):
        records.vdd_of(path)


def ladder(step):
    return {(code, half): (code - 32) * step - half * step / 2 for code in range(64) for half in (0, 1)}


def test_offset_spread_with_one_source_lands_on_the_nearest_code():
    # only the ota offset, 1 mV sigma at a gain of 10, against a 4 mV ladder and an ideal comparator
    untrimmed, residual, chosen, inside = records.offset_spread([0.0, 0.0, 10.0], np.zeros((2, 2)), 1.0, 0.0, ladder(4.0), samples=2000)
    assert untrimmed.std() == pytest.approx(10.0, rel=0.05)
    assert np.abs(residual).max() <= 2.0 + 1e-9
    assert np.all(np.abs(residual - (untrimmed + (chosen - 32) * 4.0)) < 1e-9)
    assert inside.all()


def test_offset_spread_follows_the_comparator_threshold():
    untrimmed, residual, _, _ = records.offset_spread([0.0, 0.0, 0.0], np.zeros((2, 2)), 0.0, 3.0, ladder(4.0), samples=2000)
    # the search zeroes the output against the comparator's offset, so the residual follows it
    assert residual.std() == pytest.approx(3.0, rel=0.1)
    assert np.all(untrimmed == 0)


def test_offset_spread_range_and_sign():
    untrimmed, residual, chosen, inside = records.offset_spread([100.0, 0.0, 0.0], np.diag([4.0, 0.0]), 0.0, 0.0, ladder(4.0), samples=500)
    # a 200 mV sigma overruns a ladder of 4 mV from -128 to +124 mV
    assert not inside.all()
    high = untrimmed > 130
    assert np.all(chosen[high] == 0)
    low = untrimmed < -130
    assert np.all(chosen[low] == 63)


def test_printed_figures_and_missing(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("aligned_mv = 191.9\ntransistor_aligned_mv = 190.4\nnoise\n")
    figures = records.printed_figures(log)
    assert records.need(figures, ["aligned_mv", "transistor_aligned_mv"], log) == [191.9, 190.4]
    with pytest.raises(records.RecordError):
        records.need(figures, ["aligned_error_pct"], log)
    log.write_text("aligned_mv = x\n")
    with pytest.raises(records.RecordError):
        records.printed_figures(log)


def test_run_offsets_needs_samples(tmp_path):
    for k in (1, 2, 3):
        folder = tmp_path / f"typ_sample_{k}"
        folder.mkdir()
        (folder / "run.log").write_text(f"ota_offset_mv = {k * 0.1}\ncomp_offset_mv = {-k * 0.2}\n")
    offsets = records.run_offsets(tmp_path)
    assert offsets.shape == (3, 2)
    assert offsets[:, 1].std(ddof=1) == pytest.approx(0.2)
    (tmp_path / "typ_sample_3" / "run.log").write_text("ota_offset_mv = 0.3\n")
    with pytest.raises(records.RecordError):
        records.run_offsets(tmp_path)
    with pytest.raises(records.RecordError):
        records.run_offsets(tmp_path / "none")
