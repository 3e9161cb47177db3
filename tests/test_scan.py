# ===========================================================================
# test_scan.py      Schematic scan: decks, figures and choices
# ===========================================================================

import dataclasses

import pytest

from miramp import scan
from miramp.sizing.comparator import Sizing, SizingError


def test_figures_read_name_value_lines():
    text = "title\nvn_030 = 120.5\nNote: 3 = 4 words\nidd_030_low = 4.1e+00\n"
    assert scan.figures(text) == {"vn_030": 120.5, "idd_030_low": 4.1}


def test_garbled_figure_fails():
    with pytest.raises(scan.ScanError, match="not a number"):
        scan.figures("vn_030 = 12x\n")


def results(tt, ff):
    return {"tt": {"vn_030": tt, "vn_055": 1.0, "vn_080": 1.0},
            "ff_hot": {"vn_030": ff, "vn_055": 1.0, "vn_080": 1.0}}


def test_worst_picks_greatest_in_either_order():
    assert scan.worst(results(140.0, 150.1), scan.NOISE) == (150.1, "ff_hot", "vn_030")
    assert scan.worst(results(150.1, 140.0), scan.NOISE) == (150.1, "tt", "vn_030")


def test_worst_with_missing_figure_fails():
    found = results(140.0, 150.0)
    del found["ff_hot"]["vn_080"]
    with pytest.raises(scan.ScanError, match="no figure vn_080"):
        scan.worst(found, scan.NOISE)


def test_worst_of_nothing_fails():
    with pytest.raises(scan.ScanError):
        scan.worst({}, scan.NOISE)


def test_corners_come_from_the_locked_file():
    table = scan.corners()
    assert table["tt"] == ("mos_tt", "res_typ", 27, 1.2)
    assert table["ss_cold"] == ("mos_ss", "res_wcs", -40, 1.08)
    assert table["ff_hot"] == ("mos_ff", "res_bcs", 85, 1.32)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(SizingError, match="locked limits missing"):
        scan.corners(str(tmp_path / "none.toml"))


def test_corner_without_process_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(scan.ScanError, match="without 'process'"):
        scan.corners(str(path))


def test_deck_takes_the_candidate_reference_current():
    sizing = dataclasses.replace(Sizing(), tail_current=2.9e-6)
    text = scan.deck("supply", sizing, "ss_cold", scan.corners())
    assert ".param iref  = 2.9e-06" in text
    assert ".lib cornerRES.lib res_wcs" in text and ".temp -40" in text
    assert text.count(".subckt comparator_pair ") == 1


def test_bench_without_reference_current_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "noise.sp").write_text("title\nVdd vdd 0 1.2\n.end\n")
    monkeypatch.setattr(scan, "ROOT", str(tmp_path))
    with pytest.raises(scan.ScanError, match="no single .param iref"):
        scan.deck("noise", Sizing(), "tt", scan.corners())


def test_grid_gives_every_combination():
    found = list(scan.candidates({"cross_ratio": (0.5, 0.75), "limit_width": (5.0, 6.0, 7.0)}))
    assert len(found) == 6
    assert {(s.cross_ratio, s.limit_width) for s in found} == {
        (a, w) for a in (0.5, 0.75) for w in (5.0, 6.0, 7.0)}


def test_run_with_an_ngspice_error_is_void():
    with pytest.raises(scan.ScanError, match="RHS"):
        scan.checked("vn_030 = 1.0\nError: RHS \"x\" invalid\n", "noise at tt")


def test_run_with_a_failed_measure_is_void():
    with pytest.raises(scan.ScanError, match="failed!"):
        scan.checked(" meas dc trip when v(out)=0.6 cross=1 failed!\n", "supply at tt")


def test_clean_run_passes_its_log():
    log = "Note: Simulation executed from .control section\nvn_030 = 1.0\n"
    assert scan.checked(log, "noise at tt") == log
