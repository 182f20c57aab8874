import sys
import pathlib

import gdstk
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import frontend_drc  # noqa: E402

LVTN_RULE = 0.18


def draw_lvt_gate(path, lvtn_margin):
    """One nfet_01v8_lvt gate, W=1 L=0.15, with lvtn drawn `lvtn_margin` round the gate."""
    library = gdstk.Library()
    cell = library.new_cell("lvt_gate")
    cell.add(gdstk.rectangle((0, 0), (0.73, 1.0), layer=65, datatype=20))
    cell.add(gdstk.rectangle((0.29, -0.13), (0.44, 1.13), layer=66, datatype=20))
    cell.add(gdstk.rectangle((-0.125, -0.125), (0.855, 1.125), layer=93, datatype=44))
    cell.add(gdstk.rectangle((0.29 - lvtn_margin, -lvtn_margin), (0.44 + lvtn_margin, 1.0 + lvtn_margin), layer=125, datatype=44))
    library.write_gds(path)
    return path


def test_clean_gate_passes(tmp_path, capsys):
    gds = draw_lvt_gate(tmp_path / "clean.gds", LVTN_RULE)
    assert frontend_drc.main([str(gds), "--report", str(tmp_path / "clean.lyrdb")]) == 0
    assert "0 markers" in capsys.readouterr().out


def test_short_lvtn_enclosure_fails(tmp_path, capsys):
    gds = draw_lvt_gate(tmp_path / "short.gds", 0.05)
    assert frontend_drc.main([str(gds), "--report", str(tmp_path / "short.lyrdb")]) == 1
    assert "lvtn.4b" in capsys.readouterr().out


def test_missing_layout_fails(tmp_path):
    assert frontend_drc.main([str(tmp_path / "none.gds"), "--report", str(tmp_path / "none.lyrdb")]) == 1


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "garbled.lyrdb"
    report.write_text("<report-database><categories>")
    with pytest.raises(frontend_drc.DeckError):
        frontend_drc.markers(report)


LICON_7 = 'licon.not_interacting(opposite1).output("licon.7", "licon.7 : min. tap enclosure")\n'


def test_deck_without_feol_switch_fails():
    with pytest.raises(frontend_drc.DeckError):
        frontend_drc.switch_on("BEOL = true\nthreads(4)\n" + LICON_7)


def test_deck_edits():
    edited = frontend_drc.switch_on("FEOL = false\nthreads(4)\n" + LICON_7)
    assert "FEOL    = true" in edited and "threads(1)" in edited
    assert 'licon.not(poly.interacting(poly_rs).and(rpm)).not_interacting(opposite1).output("licon.7"' in edited
    with pytest.raises(frontend_drc.DeckError):
        frontend_drc.switch_on("FEOL = false\nthreads(4)\n")


def test_short_tap_enclosure_still_fails(tmp_path, capsys):
    """A licon 0.06 um inside its tap on every side breaks licon.7 after the deck's edit."""
    library = gdstk.Library()
    cell = library.new_cell("tap")
    cell.add(gdstk.rectangle((0, 0), (0.29, 0.29), layer=65, datatype=44))
    cell.add(gdstk.rectangle((0.06, 0.06), (0.23, 0.23), layer=66, datatype=44))
    cell.add(gdstk.rectangle((-0.02, -0.02), (0.31, 0.31), layer=67, datatype=20))
    cell.add(gdstk.rectangle((-0.125, -0.125), (0.415, 0.415), layer=94, datatype=20))
    gds = tmp_path / "tap.gds"
    library.write_gds(gds)
    assert frontend_drc.main([str(gds), "--report", str(tmp_path / "tap.lyrdb")]) == 1
    assert "licon.7" in capsys.readouterr().out
