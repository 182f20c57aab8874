import pathlib

import numpy as np
import pytest

from khurail import dac
from khurail.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
UNIT = 2.5e-6
LEAKAGE = 10e-12


def steps_to_currents(steps):
    """Currents of codes 0 to 15 from the 15 steps between them, in units."""
    return LEAKAGE + UNIT * np.concatenate(([0.0], np.cumsum(steps)))


def write_table(path, currents, codes=None):
    codes = range(len(currents)) if codes is None else codes
    lines = [" code             idac            "]
    lines += [f" {float(code):.9e}  {current:.9e} " for code, current in zip(codes, currents)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_main(folder, capsys):
    code = dac.main(["--dir", str(folder)])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures


# LINEARITY
def test_ideal_ramp_reads_zero(tmp_path, capsys):
    write_table(tmp_path / "dac.txt", steps_to_currents(np.ones(15)))
    code, figures = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["lsb_ua"] == pytest.approx(2.5)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)


def test_one_wide_step(tmp_path, capsys):
    # step 4 is two units wide, so the endpoint LSB is 16/15 units
    steps = np.ones(15)
    steps[3] = 2
    write_table(tmp_path / "dac.txt", steps_to_currents(steps))
    code, figures = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["lsb_ua"] == pytest.approx(2.5 * 16 / 15, rel=1e-5)
    assert figures["dnl_lsb"] == pytest.approx(0.875, rel=1e-5)
    assert figures["inl_lsb"] == pytest.approx(11 / 16, rel=1e-5)

    lsb, dnl, inl = dac.linearity(steps_to_currents(steps))
    assert dnl[3] == pytest.approx(0.875)
    assert dnl[0] == pytest.approx(-1 / 16)
    assert inl[3] == pytest.approx(-3 / 16)
    assert inl[4] == pytest.approx(11 / 16)
    assert inl[15] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("wide_first", [True, False])
def test_worst_positive_step_is_picked(wide_first):
    steps = np.ones(15)
    steps[[2, 11] if wide_first else [11, 2]] = [1.8, 0.6]
    lsb, dnl, inl = dac.linearity(steps_to_currents(steps))
    assert dac.worst(dnl) == pytest.approx(1.8 * 15 / 15.4 - 1)


@pytest.mark.parametrize("wide_first", [True, False])
def test_worst_negative_step_is_picked(wide_first, tmp_path, capsys):
    steps = np.ones(15)
    steps[[2, 11] if wide_first else [11, 2]] = [1.5, 0.3]
    lsb, dnl, inl = dac.linearity(steps_to_currents(steps))
    assert dac.worst(dnl) == pytest.approx(0.3 * 15 / 14.8 - 1)

    write_table(tmp_path / "dac.txt", steps_to_currents(steps))
    code, figures = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["dnl_lsb"] == pytest.approx(1 - 0.3 * 15 / 14.8, rel=1e-5)


def test_codes_in_any_row_order(tmp_path):
    steps = np.ones(15)
    steps[3] = 2
    currents = steps_to_currents(steps)
    order = np.arange(16)[::-1]
    path = write_table(tmp_path / "dac.txt", currents[order], codes=order)
    assert dac.read_codes(path) == pytest.approx(currents)


def test_falling_full_scale_fails():
    with pytest.raises(MeasureError):
        dac.linearity(steps_to_currents(-np.ones(15)))


# UNREADABLE TABLES
def test_missing_code_fails(tmp_path, capsys):
    currents = steps_to_currents(np.ones(15))
    write_table(tmp_path / "dac.txt", currents[:15])
    code, figures = run_main(tmp_path, capsys)
    assert code != 0
    assert not figures


def test_repeated_code_fails(tmp_path):
    currents = steps_to_currents(np.ones(15))
    codes = list(range(16))
    codes[9] = 8
    path = write_table(tmp_path / "dac.txt", currents, codes=codes)
    with pytest.raises(MeasureError):
        dac.read_codes(path)


def test_code_out_of_range_fails(tmp_path):
    path = write_table(tmp_path / "dac.txt", steps_to_currents(np.ones(15)), codes=range(1, 17))
    with pytest.raises(MeasureError):
        dac.read_codes(path)


def test_garbled_table_fails(tmp_path, capsys):
    with pytest.raises(MeasureError):
        dac.read_codes(CASES / "dac_garbled.txt")
    (tmp_path / "dac.txt").write_text((CASES / "dac_garbled.txt").read_text())
    code, figures = run_main(tmp_path, capsys)
    assert code != 0
    assert not figures


def test_missing_table_fails(tmp_path, capsys):
    with pytest.raises(MeasureError):
        dac.read_codes(tmp_path / "dac.txt")
    code, figures = run_main(tmp_path, capsys)
    assert code != 0
    assert not figures
