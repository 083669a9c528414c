# ------------------------------------------------------------------------
# test_datasheet_table.py    tests of the datasheet's table reader
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet_table  # noqa: E402


@pytest.mark.parametrize("order", [1, -1])
def test_summary_in_both_orders(order):
    entries = [("typical sample 1", 0.2, "mV"), ("slow_cold sample 1", -0.7, "mV"),
               ("fast_hot sample 1", 0.9, "mV"), ("typical sample 2", -0.4, "mV")][::order]
    assert datasheet_table.summary(entries) == (-0.7, pytest.approx(-0.1), 0.9, "mV")


def test_summary_refuses_mixed_units():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.summary([("typical", 1.0, "mV"), ("fast_hot", 1.0, "V")])


@pytest.mark.parametrize("text", ["row,where,value,unit,netlist\n",
                                  "row,where,value,unit,netlist\nundershoot,typical,garbled,mV,schematic\n"])
def test_values_refuse_empty_or_garbled(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(path)
