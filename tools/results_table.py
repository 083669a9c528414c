#!/usr/bin/env python3
# ------------------------------------------------------------------------
# results_table.py    README table of results from signoff's report
# ------------------------------------------------------------------------
"""Print the README's table of results from one or more signoff reports.

    python3 tools/results_table.py CONFIG.toml REPORT.json [CONFIG.toml REPORT.json ...]

For every row of the spec check it prints the worst figure and where it
occurred, its margin to the nearest limit, the row's status and the
netlist that the figure came from. The netlist is "extracted core" where
the row's bench holds the drawn core (its deck includes the regulator or
its analog level, or it is a command bench fed signoff's netlist) and the
configuration gives the core a layout; "RTL" for the logic bench;
"routed netlist" for the flow; "model" for the model's own figures and
"model and extracted core" for its comparison with the core; else
"schematic". A failing row without a figure is shown by its text; a
passing row whose text it cannot parse stops it with an error.
"""

import json
import re
import sys
import tomllib
from pathlib import Path

# "26.257 mV (at least 20, at most 30) at typical; 3 values from ..."
ITEM = re.compile(
    r"^(?P<value>-?[0-9.eE+-]+)\s*(?P<unit>[^( ]*)\s*\((?P<limits>[^)]*)\)\s*at (?P<where>[^;]+)(?P<rest>.*)$"
)
BOUND = re.compile(r"(at least|at most) (-?[0-9.eE+-]+)")


def margin(value, limits):
    """Distance from value to the nearest limit, positive when inside."""
    found = BOUND.findall(limits)
    if not found:
        return None
    distances = []
    for kind, bound in found:
        bound = float(bound)
        distances.append(value - bound if kind == "at least" else bound - value)
    return min(distances)


def load_config(path):
    """The configuration with its included files, as one dict of lists."""
    config = tomllib.loads(Path(path).read_text())
    merged = {"spec": [], "bench": [], "cell": [], "library": {}}
    parts = [config]
    if "include" in config:
        parts.append(tomllib.loads(Path(config["include"]).read_text()))
    for part in parts:
        for key in ("spec", "bench", "cell"):
            merged[key] += part.get(key, [])
        merged["library"].update(part.get("library", {}))
    return merged


def netlists(config_path):
    """Row name to the netlist its figure came from."""
    config = load_config(config_path)
    drawn = any(cell.get("name") == "rimreg_core" and cell.get("layout") for cell in config["cell"])
    drawn = drawn or ("rimreg_core" in config["library"].get("cells", []) and config["library"].get("layout"))
    benches = {bench["name"]: bench for bench in config["bench"]}
    kinds = {}
    for row in config["spec"]:
        bench = benches.get(row["figure"].split(".")[0])
        if bench is None:
            kinds[row["name"]] = "not built"
            continue
        if bench["name"] == "logic":
            kinds[row["name"]] = "RTL"
            continue
        if bench["name"] == "flow":
            kinds[row["name"]] = "routed netlist"
            continue
        if bench["name"] == "model":
            compared = row["figure"] == "model.undershoot_error_pct"
            kinds[row["name"]] = "model and extracted core" if compared else "model"
            continue
        if "deck" in bench:
            text = Path(bench["deck"]).read_text()
            holds_core = any(name in text for name in ("rimreg.sp", "rimreg_analog.sp", "rimreg_core"))
        else:
            holds_core = True
        kinds[row["name"]] = "extracted core" if (holds_core and drawn) else "schematic"
    return kinds


def rows(config_path, report_path):
    report = json.loads(Path(report_path).read_text())
    spec = report["checks"].get("spec")
    if spec is None:
        sys.exit(f"results_table: {report_path} has no spec check")
    kinds = netlists(config_path)
    for item in spec["items"]:
        if item["name"] == "corners" or item["name"].startswith("pending/"):
            continue
        text = item["text"]
        match = ITEM.match(text)
        if not match:
            if item["status"] != "pass":
                # a row with no figure (not built, or its runs gave none) is shown as its text
                yield item["name"], text, "", item["status"], kinds.get(item["name"], "")
                continue
            if "no limit" in text or "measured" in text:
                yield item["name"], text, "", item["status"], kinds.get(item["name"], "")
                continue
            sys.exit(f"results_table: cannot read row {item['name']}: {text}")
        value = float(match["value"])
        room = margin(value, match["limits"])
        where = match["where"].strip()
        shown = f"{match['value']} {match['unit']} at {where}".replace("  ", " ")
        room_text = "" if room is None else f"{room:.4g} {match['unit']}".strip()
        netlist = kinds.get(item["name"], "")
        yield item["name"], f"{shown} ({match['limits']})", room_text, item["status"], netlist


def main(paths):
    if not paths or len(paths) % 2:
        sys.exit("usage: results_table.py CONFIG.toml REPORT.json [...]")
    print("| Row | Worst figure, where (limit) | Margin | Status | Netlist |")
    print("|---|---|---|---|---|")
    for config, report in zip(paths[::2], paths[1::2]):
        for name, figure, room, status, netlist in rows(config, report):
            print(f"| {name} | {figure} | {room} | {status} | {netlist} |")


if __name__ == "__main__":
    main(sys.argv[1:])
