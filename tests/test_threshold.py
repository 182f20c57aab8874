import pathlib

import pytest

from khurail import threshold
from khurail.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.8

# flip between the highest trial decided low and the lowest decided high of the recorded search
RECORDED_UA = (24.896240234 + 24.902343750) / 2


def recorded_lines():
    return (CASES / "threshold_trials.txt").read_text().splitlines()


def write_table(path, header, rows):
    path.write_text("\n".join([header] + rows) + "\n")
    return path


def run_main(folder, capsys, vdd=VDD):
    code = threshold.main(["--dir", str(folder), "--vdd", str(vdd)])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures


# FLIP POINT
def test_recorded_search_reads_back(tmp_path, capsys):
    (tmp_path / "threshold.txt").write_text((CASES / "threshold_trials.txt").read_text())
    code, figures = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["threshold_ua"] == pytest.approx(RECORDED_UA, abs=1e-5)
    assert figures["threshold_error_ua"] == pytest.approx(RECORDED_UA - 25, abs=1e-5)


def test_error_function_in_process():
    error = threshold.threshold_error_ua(CASES / "threshold_trials.txt", VDD)
    assert error == pytest.approx(RECORDED_UA - 25, abs=1e-8)
    assert threshold.threshold_error_ua(CASES / "threshold_trials.txt") == error


def test_trial_order_does_not_matter(tmp_path):
    header, *rows = recorded_lines()
    path = write_table(tmp_path / "threshold.txt", header, rows[::-1])
    assert threshold.threshold_ua(path, VDD) == pytest.approx(RECORDED_UA, abs=1e-8)


def test_swapped_decision_fails(tmp_path):
    header, *rows = recorded_lines()
    swapped = []
    for row in rows:
        trial, level, level_n, supply = row.split()
        swapped.append(" ".join([trial, level_n, level, supply]))
    for order in (swapped, swapped[::-1]):
        path = write_table(tmp_path / "threshold.txt", header, order)
        with pytest.raises(MeasureError):
            threshold.threshold_ua(path, VDD)


def test_undecided_level_fails(tmp_path):
    header, *rows = recorded_lines()
    trial, level, level_n, supply = rows[5].split()
    rows[5] = " ".join([trial, f"{VDD / 2}", level_n, supply])
    path = write_table(tmp_path / "threshold.txt", header, rows)
    with pytest.raises(MeasureError):
        threshold.threshold_ua(path, VDD)


def test_no_flip_in_range_fails(tmp_path, capsys):
    with pytest.raises(MeasureError):
        threshold.threshold_error_ua(CASES / "threshold_trials_no_flip.txt", VDD)
    (tmp_path / "threshold.txt").write_text((CASES / "threshold_trials_no_flip.txt").read_text())
    code, figures = run_main(tmp_path, capsys)
    assert code != 0
    assert not figures


def test_table_from_another_supply_fails():
    with pytest.raises(MeasureError):
        threshold.threshold_ua(CASES / "threshold_trials.txt", 1.62)


# UNREADABLE TABLES
def test_missing_table_fails(tmp_path, capsys):
    with pytest.raises(MeasureError):
        threshold.threshold_error_ua(tmp_path / "threshold.txt", VDD)
    code, figures = run_main(tmp_path, capsys)
    assert code != 0
    assert not figures


def test_empty_table_fails(tmp_path):
    path = tmp_path / "threshold.txt"
    path.write_text("")
    with pytest.raises(MeasureError):
        threshold.threshold_error_ua(path, VDD)


def test_garbled_table_fails(tmp_path, capsys):
    with pytest.raises(MeasureError):
        threshold.threshold_error_ua(CASES / "threshold_trials_garbled.txt", VDD)
    (tmp_path / "threshold.txt").write_text((CASES / "threshold_trials_garbled.txt").read_text())
    code, figures = run_main(tmp_path, capsys)
    assert code != 0
    assert not figures


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    (tmp_path / "threshold.txt").write_text((CASES / "threshold_trials.txt").read_text())
    assert threshold.main(["--dir", str(tmp_path)]) != 0
