import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet_rows", ROOT / "doc" / "datasheet_rows.py")
rows = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rows)


@pytest.mark.parametrize("numbers", [[0.6, 0.9], [0.9, 0.6]])
def test_worst_follows_the_bar(numbers):
    assert rows.worst({"max": 2.0}, numbers) == 0.9
    assert rows.worst({"min": 0.3}, numbers) == 0.6
    assert rows.worst({"min": -2.0, "max": 2.0}, [v - 1 for v in numbers]) == pytest.approx(-0.4)


def test_margin_is_negative_when_missed():
    assert rows.margin({"max": 15}, 5.0) == 10.0
    assert rows.margin({"min": 66}, 65.0) == -1.0
    assert rows.margin({"min": -2, "max": 2}, 1.5) == pytest.approx(0.5)


def test_values_gather_samples_under_their_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\n'
                    'a,tt,1.0,mV,schematic\n'
                    'a,tt sample 1,3.0,mV,schematic\n'
                    'b,"ss_cold, sigma of 30 samples",2.5,uA,schematic\n')
    assert rows.read_values(path) == {"a": {"tt": [1.0, 3.0]}, "b": {"ss_cold": [2.5]}}


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(rows.RowError):
        rows.read_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\na,tt,n/a,mV,schematic\n")
    with pytest.raises(rows.RowError):
        rows.read_values(path)
    path.write_text("row,where,value,unit,netlist\na,nocorner,1.0,mV,schematic\n")
    with pytest.raises(rows.RowError):
        rows.read_values(path)
