#!/usr/bin/env python3
# ------------------------------------------------------------------------
# crossings_table.py    tables of doc/crossings.rst from make crossings
# ------------------------------------------------------------------------
"""Print one reStructuredText table per bench of ``make crossings``.

    python3 tools/crossings_table.py [build/crossings]

Each table has a line per crossing corner and a column per row of the
bench, with the row's limit in the heading, and names the rows missed at
that corner. Rows with mismatch samples or stretch rows are left out. A
row swept over temperature is read at the corner's own temperature. A
last table gives the start-up's DAC line error by process and
temperature, the locked corners named where they were not run.
"""

import re
import sys
import textwrap
import tomllib
from pathlib import Path

BENCHES = ["shifter", "shifter_off", "translator", "control", "softstart", "core_span", "startup"]
CONFIGS = ["signoff/rimreg.limits.toml", "signoff/rimreg.toml", "signoff/rimreg_core.toml"]
CORNERS = "crossings/corners.toml"

# "softstart tt_hot_3v3 temp=100: ramp_error_mv=1.2, settle_ns=300"
RUN = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>[^:]*): (?P<figures>.*)$")


def rows_of(bench):
    """The bench's rows judged once a corner: name, figure, min, max, unit."""
    found = []
    for path in CONFIGS:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            source, figure = row["figure"].split(".", 1)
            if source != bench or row.get("stretch") or row.get("samples"):
                continue
            if any(figure == known["figure"] and row.get("min") == known.get("min")
                   and row.get("max") == known.get("max") for known in found):
                continue
            found.append({"name": row["name"], "figure": figure, "min": row.get("min"),
                          "max": row.get("max"), "unit": row.get("unit", ""), "at": row.get("at", {})})
    return found


def runs_of(text, bench):
    """Corner to figures, keeping the run at the corner's own temperature."""
    temps = {corner["name"]: corner["temp"] for corner in tomllib.loads(Path(CORNERS).read_text())["corner"]}
    runs = {}
    for line in text.splitlines():
        match = RUN.match(line)
        if not match or match["bench"] != bench or "=" not in match["figures"]:
            continue
        at = dict(word.split("=", 1) for word in match["at"].split() if "=" in word)
        if "temp" in at and float(at["temp"]) != temps.get(match["corner"]):
            continue
        figures = dict(word.split("=", 1) for word in match["figures"].split(", ") if "=" in word)
        runs.setdefault(match["corner"], {}).update(figures)
    return runs


def shown(text, row):
    try:
        value = float(text)
    except ValueError:
        return text
    if not row["unit"] and value == int(value):
        return str(int(value))
    if abs(value) < 10:
        return f"{value:.3f}"
    return f"{value:.2f}" if abs(value) < 100 else f"{value:.1f}"


def cell(text, first="     - "):
    return textwrap.fill(text, width=76, initial_indent=first, subsequent_indent=" " * len(first),
                         break_long_words=False, break_on_hyphens=False)


def limit_text(row):
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']} to {row['max']}"
    if row["min"] is not None:
        return f"at least {row['min']}"
    return f"at most {row['max']}"


def missed(row, text):
    try:
        value = float(text)
    except ValueError:
        return True
    return (row["min"] is not None and value < row["min"]) or (row["max"] is not None and value > row["max"])


def table(bench, folder):
    log = folder / f"{bench}.txt"
    if not log.exists():
        return f"(no run of {bench} in {folder})\n"
    rows, runs = rows_of(bench), runs_of(log.read_text(), bench)
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    for row in rows:
        unit = f" ({row['unit']})" if row["unit"] else ""
        lines.append(f"     - ``{row['name']}``{unit}, {limit_text(row)}")
    lines.append("     - Rows missed")
    for corner, figures in runs.items():
        lines.append(f"   * - {corner}")
        misses = []
        for row in rows:
            text = figures.get(row["figure"], "none")
            lines.append(f"     - {shown(text, row)}")
            if missed(row, text):
                misses.append(f"``{row['name']}``")
        lines.append(cell(", ".join(misses) or "none"))
    return "\n".join(lines) + "\n"


def grid(folder, figure="dac_line_error_pct"):
    """One start-up figure by process and temperature, every corner of a cell."""
    log = folder / "startup.txt"
    if not log.exists():
        return "(no run of startup)\n"
    runs = runs_of(log.read_text(), "startup")
    cells = {}
    for corner in tomllib.loads(Path(CORNERS).read_text())["corner"]:
        if corner["name"] in runs:
            text = shown(runs[corner["name"]].get(figure, "none"), {"unit": "%"})
            cells.setdefault((corner["process"], corner["temp"]), []).append(f"{text} ({corner['name']})")
    for corner in tomllib.loads(Path(CONFIGS[0]).read_text())["corner"]:
        cells.setdefault((corner["process"], corner["temp"]), []).append(f"{corner['name']}, locked, not run")
    temps = sorted({temp for _, temp in cells})
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Process"]
    lines += [f"     - {temp} C" for temp in temps]
    for process in ["tt", "ss", "ff", "sf", "fs"]:
        lines.append(f"   * - {process}")
        lines += [cell("; ".join(cells.get((process, temp), ["none"]))) for temp in temps]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings")
    for bench in BENCHES:
        print(f"{bench}\n")
        print(table(bench, folder))
    print("dac_line_error_pct by process and temperature\n")
    print(grid(folder))


if __name__ == "__main__":
    main()
