# ------------------------------------------------------------------------
# test_comparator.py    known-answer tests of bench/comparator.py
# ------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "bench" / "comparator.py"
HEADER = "time equalise stage2 diff halfunit code5 code4 code3 code2 code1 code0"

STEP = 1e-9
CYCLE = 100e-9
VLOGIC = 1.8
BASE = 0.9


# ------------------------------------------------------------------------
# Synthetic searches
# ------------------------------------------------------------------------

def code_bits(code):
    magnitude = int(abs(code))
    sign = 1 if code < 0 else 0
    return [sign] + [(magnitude >> k) & 1 for k in range(4, -1, -1)]


def search(rows, start, codes, vin, model, final, regulation=2e-6):
    """Settle, one decision a code, then release and some regulation."""
    a, b, d0 = model
    time = start

    def hold(length, equalise, stage2, code, half):
        nonlocal time
        for k in range(int(round(length / STEP))):
            level = stage2(k * STEP / length) if callable(stage2) else stage2
            rows.append([time, VLOGIC * equalise, level, vin, VLOGIC * half]
                        + [VLOGIC * bit for bit in code_bits(code)])
            time += STEP

    hold(4 * CYCLE, 1, BASE, 0, 0)
    for code in codes:
        step = a * code + b * vin + d0
        hold(2 * CYCLE, 1, BASE, code, 0)
        hold(CYCLE, 0, lambda x, s=step: BASE + s * x, code, 0)
    hold(CYCLE, 1, BASE, final, 1)
    hold(regulation, 0, BASE, final, 1)
    return time


def write_case(folder, model=(0.02, 20.0, 0.005), final=-1, probe=3e-3,
               offset_mv=1.0, searches=2, regulation=2e-6):
    rows = []
    time = 0.0
    for k in range(int(round(1e-6 / STEP))):
        rows.append([time, 0, BASE, 0, 0] + [0] * 6)
        time += STEP
    time = search(rows, time, [0, -16, -8, -4, -2, -1], 0.0, model, final,
                  regulation) + 0.1e-6
    if searches == 2:
        search(rows, time, [0, 16, 8, 4, 6, 5], probe, model, 3)
    table = folder / "decisions.txt"
    lines = [HEADER] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    table.write_text("\n".join(lines) + "\n")
    log = folder / "run.log"
    log.write_text(f"offset_before_mv = 3.0\noffset_after_mv = {offset_mv}\n")
    return table, log


def run_tool(table, log):
    return subprocess.run([sys.executable, str(TOOL), str(table), str(log)],
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


# ------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------

def test_known_threshold(tmp_path):
    # a = 20 mV a code, b = 20 mV a mV, d0 = 5 mV, final code -1.5 with
    # the half unit: threshold -(-0.03 + 0.005) / 20 = +1.25 mV.
    got = figures(run_tool(*write_case(tmp_path)))
    assert got["final_code"] == pytest.approx(-1.5)
    assert got["comparator_threshold_mv"] == pytest.approx(1.25, abs=0.01)
    assert got["comparator_lsb_mv"] == pytest.approx(1.0, abs=0.01)
    assert got["threshold_gap_mv"] == pytest.approx(-0.25, abs=0.01)
    assert got["offset_before_mv"] == pytest.approx(-0.25, abs=0.01)


def test_sign_of_offset_term(tmp_path):
    # d0 of -5 mV moves the threshold to +1.75 mV, not +1.25 or -1.75.
    got = figures(run_tool(*write_case(tmp_path, model=(0.02, 20.0, -0.005))))
    assert got["comparator_threshold_mv"] == pytest.approx(1.75, abs=0.01)


def test_gain_to_input(tmp_path):
    # Half the input gain doubles the threshold and the LSB.
    got = figures(run_tool(*write_case(tmp_path, model=(0.02, 10.0, 0.005))))
    assert got["comparator_threshold_mv"] == pytest.approx(2.5, abs=0.02)
    assert got["comparator_lsb_mv"] == pytest.approx(2.0, abs=0.02)


def test_positive_final_code(tmp_path):
    got = figures(run_tool(*write_case(tmp_path, final=2, offset_mv=-2.0)))
    assert got["final_code"] == pytest.approx(2.5)
    assert got["comparator_threshold_mv"] == pytest.approx(-2.75, abs=0.01)
    assert got["threshold_gap_mv"] == pytest.approx(0.75, abs=0.01)


# ------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------

def test_one_search_fails(tmp_path):
    result = run_tool(*write_case(tmp_path, searches=1))
    assert result.returncode != 0
    assert "searches" in result.stderr


def test_no_regulated_read_between_searches_fails(tmp_path):
    # 0.2 us of regulation: the code read 0.5 us after the last decision
    # falls in the second enable's settle count.
    result = run_tool(*write_case(tmp_path, regulation=0.2e-6))
    assert result.returncode != 0
    assert "between the two searches" in result.stderr


def test_no_probe_fails(tmp_path):
    result = run_tool(*write_case(tmp_path, probe=0.0))
    assert result.returncode != 0


def test_garbled_line_fails(tmp_path):
    table, log = write_case(tmp_path)
    lines = table.read_text().splitlines()
    lines[500] = lines[500].replace(" ", " x", 1)
    table.write_text("\n".join(lines) + "\n")
    assert run_tool(table, log).returncode != 0


def test_wrong_header_fails(tmp_path):
    table, log = write_case(tmp_path)
    table.write_text(table.read_text().replace("stage2", "n2", 1))
    assert run_tool(table, log).returncode != 0


def test_missing_offset_fails(tmp_path):
    table, log = write_case(tmp_path)
    log.write_text("offset_before_mv = 3.0\n")
    assert run_tool(table, log).returncode != 0


def test_missing_table_fails(tmp_path):
    _, log = write_case(tmp_path)
    assert run_tool(tmp_path / "absent.txt", log).returncode != 0
