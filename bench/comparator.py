#!/usr/bin/env python3
# ------------------------------------------------------------------------
# comparator.py    comparator threshold from the trim searches
# ------------------------------------------------------------------------
"""Input-referred threshold of the calibration comparator.

Each decision of the search is one clock cycle with equalise low. Over it
n2 moves by dN, which in its linear range is

    dN = a * code + b * vin + d0

where code is the signed trial code (sign bit set for negative) and vin
the input difference inp - inm. The bench runs two searches, the second
with a few mV of probe across the feedback-side select gate, so a, b and
d0 follow from a least-squares fit over the decisions whose n2 step stays
small. The step is taken from the sample before equalise falls to the
last sample before it rises, so the release kick counts. The threshold
is the input difference at which the comparator balances with the code of
the regulated read after the first search, half unit included:

    threshold = -(a * code_final + d0) / b

The regulated offset minus this threshold is the part of the offset that
the comparator never sees (finite gain and the change from calibration to
regulation). The offset before trim is the threshold at code zero, -d0 / b,
and |a / b| is the LSB in mV.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

COLUMNS = ["time", "equalise", "stage2", "diff", "halfunit",
           "code5", "code4", "code3", "code2", "code1", "code0"]

DECIDE_MIN = 50e-9       # one clock cycle is 100 ns
DECIDE_MAX = 150e-9
LINEAR_STEP = 0.4        # V of n2 step kept in the fit
READ_DELAY = 0.5e-6      # regulated code read after the last decision
MIN_POINTS = 4
MIN_PROBE = 0.5e-3       # V between the two searches' mean inputs


class DataError(Exception):
    pass


# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------

def read_table(path):
    text = Path(path).read_text()
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise DataError(f"{path}: header is not {' '.join(COLUMNS)}")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise DataError(f"{path}: unparsed line ({error})")
    if rows.ndim != 2 or rows.shape[1] != len(COLUMNS) or len(rows) < 10:
        raise DataError(f"{path}: {len(rows)} rows of the wrong width")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise DataError(f"{path}: time does not rise")
    return {name: rows[:, k] for k, name in enumerate(COLUMNS)}


def read_offset(path):
    found = re.findall(r"^offset_after_mv\s*=\s*(\S+)", Path(path).read_text(), re.M)
    if len(found) != 1:
        raise DataError(f"{path}: {len(found)} lines of offset_after_mv")
    return float(found[0])


# ------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------

def signed_code(data, index, high):
    bits = [data[f"code{k}"][index] > high for k in range(5, -1, -1)]
    magnitude = sum(weight for weight, bit in zip((16, 8, 4, 2, 1), bits[1:]) if bit)
    if data["halfunit"][index] > high:
        magnitude += 0.5
    return -magnitude if bits[0] else magnitude


def decisions(data):
    time = data["time"]
    high = 0.5 * np.max(data["equalise"])
    low = data["equalise"] < high
    edges = np.flatnonzero(np.diff(low.astype(int)))
    falls = [k + 1 for k in edges if low[k + 1]]
    rises = [k + 1 for k in edges if not low[k + 1]]
    found = []
    for start in falls:
        if start == 0:
            continue
        later = [end for end in rises if end > start]
        if not later:
            continue
        end = later[0]
        length = time[end] - time[start]
        if not DECIDE_MIN <= length <= DECIDE_MAX:
            continue
        middle = (start + end) // 2
        found.append({
            "start": time[start],
            "end": time[end],
            "code": signed_code(data, middle, high),
            "vin": float(np.mean(data["diff"][start:end])),
            "step": float(data["stage2"][end - 1] - data["stage2"][start - 1]),
        })
    return found, high


def split_searches(found):
    """Decisions in runs of consecutive clock cycles: the plain search, then the probed one."""
    searches = []
    for decision in found:
        if searches and decision["start"] - searches[-1][-1]["end"] < 0.5e-6:
            searches[-1].append(decision)
        else:
            searches.append([decision])
    if len(searches) != 2:
        raise DataError(f"{len(searches)} searches found, two expected")
    return searches


# ------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------

def threshold(path, log):
    data = read_table(path)
    found, high = decisions(data)
    first, second = split_searches(found)

    read_time = first[-1]["end"] + READ_DELAY
    index = int(np.searchsorted(data["time"], read_time))
    # In regulation the half unit is steered; in the next enable's settle
    # count it is not, so a low half unit means the read missed regulation.
    if (index >= len(data["time"]) or read_time >= second[0]["start"]
            or data["halfunit"][index] <= high):
        raise DataError("no regulated code between the two searches")
    final_code = signed_code(data, index, high)

    points = [d for d in first + second if abs(d["step"]) < LINEAR_STEP]
    if len(points) < MIN_POINTS:
        raise DataError(f"{len(points)} decisions in the linear range, {MIN_POINTS} needed")
    probe = (np.mean([d["vin"] for d in first]) - np.mean([d["vin"] for d in second]))
    if abs(probe) < MIN_PROBE:
        raise DataError(f"probe of {1e3 * probe:.3f} mV between the searches is too small")

    matrix = np.array([[d["code"], d["vin"], 1.0] for d in points])
    steps = np.array([d["step"] for d in points])
    (a, b, d0), _, rank, _ = np.linalg.lstsq(matrix, steps, rcond=None)
    if rank < 3 or b == 0:
        raise DataError("codes and inputs do not determine the fit")

    threshold_v = -(a * final_code + d0) / b
    offset_mv = read_offset(log)
    return {
        "offset_before_mv": -1e3 * d0 / b,
        "comparator_threshold_mv": 1e3 * threshold_v,
        "threshold_gap_mv": offset_mv - 1e3 * threshold_v,
        "comparator_lsb_mv": 1e3 * abs(a / b),
        "comparator_points": len(points),
        "final_code": final_code,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", help="decisions.txt written by bench/trim.sp")
    parser.add_argument("log", help="run.log of the same deck, for offset_after_mv")
    args = parser.parse_args()
    try:
        figures = threshold(args.table, args.log)
    except (DataError, OSError) as error:
        print(f"comparator.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
