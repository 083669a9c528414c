#!/usr/bin/env python3
# ------------------------------------------------------------------------
# datasheet_table.py    electrical characteristics from a sign-off run
# ------------------------------------------------------------------------
"""Print the datasheet's table of electrical characteristics.

    python3 tools/datasheet_table.py CONFIG.toml VALUES.csv RUN

VALUES.csv is the spec/values.csv of a signoff run of CONFIG.toml and RUN
names that run in the table's caption. Each parameter below is one row of
the sign-off. Min and max are taken over every corner, sample and load of
the row, typ is the value at the typical corner (the median where the row
has several there). The source is the netlist that the row's bench
simulated, as tools/results_table.py decides it, or the model.
"""

import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import results_table  # noqa: E402

# (row, parameter, conditions)
PARAMETERS = [
    ("function", "Output error after enable and trim", "0.1, 1 and 5 mA"),
    ("output_accuracy", "Output error after trim", "1 mA, 12 mismatch samples"),
    ("offset_untrimmed", "Input offset before trim", "12 mismatch samples"),
    ("offset_trimmed", "Input offset after trim", "12 mismatch samples"),
    ("trim_span", "Trim range, smaller direction",
     "input-referred, testbench bias (above 1 uA at fast_hot)"),
    ("trim_lsb", "Trim step, four lower bits",
     "input-referred, testbench bias (above 1 uA at fast_hot)"),
    ("phase_margin", "Phase margin", "0.1 to 5 mA"),
    ("phase_margin_noload", "Phase margin", "no load"),
    ("miller_cc1_margin", "Margin of the Cc1 loop alone", "no load to 5 mA"),
    ("miller_cc0_margin", "Margin of the Cc0 loop", "no load to 5 mA"),
    ("undershoot", "Undershoot",
     "0.1 to 5 mA in 1 us, block bench, testbench bias, gz at its DC operating point"),
    ("startup", "Enable to within 2 % of final", "5 mA, trim included"),
    ("startup_peak", "Peak output during start-up", "5 mA"),
    ("release_peak", "Peak output during start-up", "0.1 mA"),
    ("reenable_settle", "Enable to within 2 % of final after a short power-down",
     "0 and 20 uA, 0.2 and 0.5 us off"),
    ("reenable_ready_error", "Output against final at ready after a short power-down",
     "0 and 20 uA, 0.2 and 0.5 us off"),
    ("psrr_dc", "Supply rejection", "1 mA, DC"),
    ("psrr_100k", "Supply rejection", "1 mA, 100 kHz"),
    ("psrr_1meg", "Supply rejection", "1 mA, 1 MHz"),
    ("quiescent", "Quiescent current", "no load, clock stopped"),
    ("powerdown", "Power-down current",
     "100 C, 6 to 7 us after en falls from a burst, still falling"),
    ("enoff_supply", "Supply current from 1 to 2 us after en falls (average)", "from 5 mA"),
    ("model_agreement", "Model against extracted core, undershoot", "0.1 to 5 mA in 1 us"),
    ("trim_record", "Worst residual over 2000 offsets", "model, full trim range"),
]


class TableError(Exception):
    pass


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}: a line does not read: {record}") from None
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    if not values:
        raise TableError(f"{path} holds no values")
    return values


def summary(entries):
    """(min, typ, max, unit) of one row's values."""
    numbers = np.array([value for _, value, _ in entries])
    typical = [value for where, value, _ in entries if where.split()[0] == "typical"]
    units = {unit for _, _, unit in entries}
    if len(units) != 1:
        raise TableError(f"values in several units: {sorted(units)}")
    typ = float(np.median(typical)) if typical else None
    return float(numbers.min()), typ, float(numbers.max()), units.pop()


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if row.get("stretch"):
        parts.append("reported" if not parts else "stretch")
    return ", ".join(parts) or "reported"


def table(config_path, values_path, run):
    config = results_table.load_config(config_path)
    rows = {row["name"]: row for row in config["spec"]}
    sources = results_table.netlists(config_path)
    values = read_values(values_path)
    lines = []
    for name, parameter, conditions in PARAMETERS:
        if name not in rows:
            raise TableError(f"the sign-off has no row {name}")
        if name not in values:
            raise TableError(f"{values_path} has no values of row {name}")
        low, typ, high, unit = summary(values[name])
        source = sources[name]
        typ_text = "" if typ is None else f"{typ:.4g}"
        lines.append((parameter, conditions, f"{low:.4g}", typ_text, f"{high:.4g}", unit,
                      limit_text(rows[name]), source))
    header = ("Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source")
    out = [".. list-table:: Electrical characteristics, " + run, "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append("   * - " + line[0])
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out) + "\n"


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: datasheet_table.py CONFIG.toml VALUES.csv RUN")
    try:
        print(table(*arguments), end="")
    except TableError as error:
        sys.exit(f"datasheet_table: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
