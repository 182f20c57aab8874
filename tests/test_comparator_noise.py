import pathlib

import pytest

from khurail import comparator_noise
from khurail.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"


def edited(tmp_path, name, value):
    """The recorded table with one row's value replaced, or the row dropped for None."""
    lines = []
    for line in (CASES / "comparator_noise.txt").read_text().splitlines():
        if line.split()[0] == name:
            if value is None:
                continue
            line = f"{name} {value}"
        lines.append(line)
    path = tmp_path / comparator_noise.TABLE_FILE
    path.write_text("\n".join(lines) + "\n")
    return path


def test_recorded_table_reads_back(tmp_path, capsys):
    (tmp_path / comparator_noise.TABLE_FILE).write_text((CASES / "comparator_noise.txt").read_text())
    assert comparator_noise.main(["--dir", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(figures) == set(comparator_noise.NAMES)
    assert float(figures["tint_ns"]) == pytest.approx(0.29822)
    assert float(figures["vn_rms_uv"]) == pytest.approx(135.436)
    assert float(figures["o1_level_v"]) == pytest.approx(0.0445975)
    assert float(figures["o2_level_v"]) == pytest.approx(1.83745)


def test_missing_table_fails(tmp_path):
    assert comparator_noise.main(["--dir", str(tmp_path)]) != 0


def test_garbled_table_fails(tmp_path):
    (tmp_path / comparator_noise.TABLE_FILE).write_text((CASES / "comparator_noise_garbled.txt").read_text())
    assert comparator_noise.main(["--dir", str(tmp_path)]) != 0


@pytest.mark.parametrize("value", [None, "nan", "0.1.2"])
def test_missing_or_unreadable_row_fails(tmp_path, value):
    with pytest.raises(MeasureError):
        comparator_noise.read_table(edited(tmp_path, "vn_rms_uv", value))


def test_repeated_row_fails(tmp_path):
    path = tmp_path / comparator_noise.TABLE_FILE
    path.write_text((CASES / "comparator_noise.txt").read_text() + "tint_ns 0.3\n")
    with pytest.raises(MeasureError, match="repeated"):
        comparator_noise.read_table(path)


@pytest.mark.parametrize("pair", ["gm_p_us", "gm_n_us"])
def test_a_pair_that_subtracts_or_is_not_held_fails(tmp_path, pair):
    for value in ("-1778.85", "0"):
        table = comparator_noise.read_table(edited(tmp_path, pair, value))
        with pytest.raises(MeasureError, match=pair):
            comparator_noise.check(table)


def test_band_not_from_the_integration_time_fails(tmp_path):
    table = comparator_noise.read_table(edited(tmp_path, "band_mhz", "3353.22"))
    with pytest.raises(MeasureError, match="band"):
        comparator_noise.check(table)
