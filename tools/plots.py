#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plots.py    datasheet curves from the benches' runs
# ------------------------------------------------------------------------
"""Usage: plots.py RUNS PLOTS BENCH ...

RUNS holds one signoff sim output folder a bench (RUNS/loadstep and so on),
and PLOTS receives one PNG a bench.
"""

import csv
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import loopgain  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot"]
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
EXTRACTED = re.compile(r"(?m)^\* rimreg_core, extracted\b")
MIN_ROWS = 10

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise PlotError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def read_table(path, header):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{path}: empty")
    if lines[0] != list(header):
        raise PlotError(f"{path}: header is {' '.join(lines[0])!r}, not {' '.join(header)!r}")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise PlotError(f"{path}: line {number} has {len(words)} columns, not {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise PlotError(f"{path}: line {number} is not all numbers") from None
    if len(rows) < MIN_ROWS:
        raise PlotError(f"{path}: {len(rows)} rows, {MIN_ROWS} or more expected")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: {header[0]} does not increase")
    return data


def pwl_points(deck, name):
    """Times and value words of the PWL source name in a deck's text."""
    found = re.findall(rf"(?im)^{re.escape(name)}\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)", deck)
    if len(found) != 1:
        raise PlotError(f"{len(found)} PWL sources named {name}")
    words = found[0].split()
    if len(words) < 4 or len(words) % 2:
        raise PlotError(f"PWL of {name} has {len(words)} words, not time and value pairs")
    times = [spice_number(word) for word in words[0::2]]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise PlotError(f"PWL times of {name} do not increase")
    return np.array(times), words[1::2]


def pwl_edge(deck, name):
    """Time at which the PWL source name first leaves its starting value."""
    times, values = pwl_points(deck, name)
    for index in range(1, len(values)):
        if not same_level(values[index], values[0]):
            return times[index - 1]
    raise PlotError(f"PWL of {name} never changes")


def same_level(one, other):
    """Two PWL values are alike, as numbers where both are numbers, else as words ({vlogic})."""
    try:
        return spice_number(one) == spice_number(other)
    except PlotError:
        return one.lower() == other.lower()


def pwl_wave(deck, name):
    times, values = pwl_points(deck, name)
    return times, np.array([spice_number(value) for value in values])


def accepted_runs(path):
    """Where each run lies, for the runs that signoff took figures from."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file, so signoff did not finish")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or not {"row", "where", "value"} <= rows[0].keys():
        raise PlotError(f"{path}: no rows of values")
    return {row["where"] for row in rows}


def folder_name(where):
    """Folder of a run, as signoff names it."""
    return re.sub(r"[^\w.+-]", "_", where)


def runs_of(out, bench):
    """Each run of bench under a signoff sim folder, as where and folder.

    A run that ngspice or a post script failed has a folder but no figures
    in values.csv, and it stops the plot here.
    """
    spec = Path(out) / "spec"
    accepted = {folder_name(where): where for where in accepted_runs(spec / "values.csv")}
    folders = sorted(path for path in (spec / bench).glob("*") if path.is_dir())
    if not folders:
        raise PlotError(f"{spec / bench}: no runs")
    refused = [path.name for path in folders if path.name not in accepted]
    if refused:
        raise PlotError(f"{spec / bench}: runs without figures, see their run.log: {', '.join(refused)}")
    return [(accepted[path.name], path) for path in folders]


def split_where(where):
    """Corner, parameters and sample of a run's place, such as 'fast_hot iload=0.005'."""
    words = where.split()
    corner, parameters, sample = words[0], {}, None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest:
            sample = int(rest.pop(0))
        elif "=" in word:
            key, value = word.split("=", 1)
            parameters[key] = float(value)
        else:
            raise PlotError(f"cannot read the place {where!r}")
    return corner, parameters, sample


def netlist_of(cells):
    """How the core was simulated, from a run's cells.spice."""
    return "extracted core" if EXTRACTED.search(cells) else "schematic"


def corner_label(deck, corner):
    match = re.match(r"\* run at (.+)", deck)
    if not match:
        raise PlotError(f"the deck of {corner} has no title naming its corner")
    return f"{corner} ({match[1].strip()})"


def trim_offsets(path):
    """Offset before and after trim, in mV, for every corner and sample of values.csv."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    figures = {"offset_untrimmed": {}, "offset_trimmed": {}}
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            if row.get("row") in figures:
                corner, _, sample = split_where(row["where"])
                if sample is None:
                    raise PlotError(f"{path}: {row['row']} at {row['where']} is not a sample")
                if (corner, sample) in figures[row["row"]]:
                    raise PlotError(f"{path}: {row['row']} is given twice at {row['where']}")
                try:
                    figures[row["row"]][corner, sample] = float(row["value"])
                except ValueError:
                    raise PlotError(f"{path}: {row['row']} at {row['where']} is {row['value']!r}") from None

    before, after = figures["offset_untrimmed"], figures["offset_trimmed"]
    if not before or before.keys() != after.keys():
        raise PlotError(f"{path}: offsets before and after trim are not given for the same samples")
    found = {corner: [(sample, before[corner, sample], after[corner, sample])
                      for sample in sorted(sample for place, sample in before if place == corner)]
             for corner in CORNERS}
    counts = [len(samples) for samples in found.values()]
    if len(before) != sum(counts) or not counts[0] or len(set(counts)) != 1:
        raise PlotError(f"{path}: samples per corner are {counts}, and {len(before)} in all")
    return found


# ------------------------------------------------------------------------
# Runs of one bench
# ------------------------------------------------------------------------

class Run:
    def __init__(self, where, folder):
        self.where, self.folder = where, folder
        self.corner, self.parameters, self.sample = split_where(where)
        if self.corner not in CORNERS:
            raise PlotError(f"{folder}: corner {self.corner} is not one of {', '.join(CORNERS)}")
        self.deck = (folder / "run.sp").read_text()
        self.label = corner_label(self.deck, self.corner)
        self.netlist = netlist_of((folder / "cells.spice").read_text())


def bench_runs(out, bench):
    runs = [Run(where, folder) for where, folder in runs_of(Path(out) / bench, bench)]
    corners = {run.corner for run in runs}
    if corners != set(CORNERS):
        raise PlotError(f"{bench}: runs at {', '.join(sorted(corners))}, not at every corner")
    return sorted(runs, key=lambda run: (CORNERS.index(run.corner), sorted(run.parameters.items())))


def source_line(runs, bench):
    netlists = sorted({run.netlist for run in runs})
    return f"{', '.join(CORNERS[:-1])} and {CORNERS[-1]}, {' and '.join(netlists)}, bench {bench}"


# ------------------------------------------------------------------------
# Curves of each bench
# ------------------------------------------------------------------------
# Every file is read before anything is drawn. A missing or garbled run
# then stops its plot before a PNG is written.

def loadstep_curves(out):
    runs = bench_runs(out, "loadstep")
    curves = []
    for run in runs:
        data = read_table(run.folder / "loadstep.txt", ["time", "v(vout)"])
        times, load = pwl_wave(run.deck, "iload")
        if data[-1, 0] < times[-1]:
            raise PlotError(f"{run.folder}: the run ends before the load step does")
        curves.append((run, data[:, 0], data[:, 1]))
    load_time = np.append(times, data[-1, 0])
    return runs, curves, (load_time, np.append(load, load[-1]))


def startup_curves(out):
    runs = bench_runs(out, "startup")
    curves = []
    for run in runs:
        data = read_table(run.folder / "startup.txt", ["time", "v(vout)", "v(ready)"])
        edge = pwl_edge(run.deck, "ven")
        if data[-1, 0] <= edge:
            raise PlotError(f"{run.folder}: the run ends before the enable edge")
        curves.append((run, data[:, 0] - edge, data[:, 1], data[:, 2]))
    return runs, curves


def loop_curves(path):
    """Frequency, |T| in dB, the phase of T in degrees and the margins, from a Tian probe file."""
    try:
        frequency, vx, vy, ib = loopgain.read_probe(path)
        gain = loopgain.loop_gain(vx, vy, ib)
        found = loopgain.margins(frequency, gain)
    except loopgain.ProbeError as error:
        raise PlotError(str(error)) from None
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return frequency, magnitude, phase, found


def loop_runs(out):
    runs = bench_runs(out, "loop")
    if any("iload" not in run.parameters for run in runs):
        raise PlotError("loop: a run was made without --at iload")
    loads = sorted({run.parameters["iload"] for run in runs})
    for corner in CORNERS:
        if sorted(run.parameters["iload"] for run in runs if run.corner == corner) != loads:
            raise PlotError("loop: the runs are not at the same loads at every corner")
    return runs, loads, [(run, *loop_curves(run.folder / "global.txt")) for run in runs]


def rejection_db(data):
    """Supply rejection in dB from the frequency, real and imaginary columns of v(vout)."""
    return -20 * np.log10(np.abs(data[:, 1] + 1j * data[:, 2]))


def psrr_curves(out):
    runs = bench_runs(out, "psrr")
    curves = []
    for run in runs:
        data = read_table(run.folder / "psrr.txt", ["frequency", "v(vout)", "v(vout)"])
        curves.append((run, data[:, 0], rejection_db(data)))
    return runs, curves


def model_curves(out):
    """The extracted core's and the model's load step at every corner."""
    found = {}
    for where, folder in runs_of(Path(out) / "model", "model"):
        corner, parameters, sample = split_where(where)
        if corner not in CORNERS or parameters or sample is not None:
            raise PlotError(f"model: a run at {where}, not at a plain corner")
        netlist = netlist_of((folder / "cells.spice").read_text())
        core = read_table(folder / "core_loadstep.txt", ["time", "v(vout)"])
        model = read_table(folder / "model_loadstep.txt", ["time", "v(vout)"])
        found[corner] = (netlist, core, model)
    if set(found) != set(CORNERS):
        raise PlotError(f"model: runs at {', '.join(sorted(found))}, not at every corner")
    return found


def trim_points(out):
    runs = bench_runs(out, "trim")
    offsets = trim_offsets(Path(out) / "trim" / "spec" / "values.csv")
    if sum(len(samples) for samples in offsets.values()) != len(runs):
        raise PlotError("trim: values.csv and the run folders do not hold the same runs")
    return runs, offsets


# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------

def figure(rows=1, height=4.8, ratios=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    shape, axes = plt.subplots(rows, 1, sharex=True, figsize=(6.4, height), squeeze=False,
                               gridspec_kw={"height_ratios": ratios})
    return plt, shape, axes[:, 0]


def legend_above(axis, share=0.4, **options):
    """Legend in the upper left, with the axis raised so that no curve runs under it."""
    low, high = axis.get_ylim()
    axis.set_ylim(low, high + share * (high - low))
    axis.legend(loc="upper left", **options)


def save(plt, shape, path):
    shape.tight_layout()
    shape.savefig(path, dpi=100)
    plt.close(shape)
    print(f"{path}: {path.stat().st_size // 1024} kB")


def plot_loadstep(out, path):
    runs, curves, (load_time, load) = loadstep_curves(out)
    plt, shape, (top, bottom) = figure(2, 5.2, [2, 1])
    for run, time, vout in curves:
        top.plot(1e6 * time, vout, color=COLOURS[run.corner], label=run.label)
    top.set_ylabel("vout (V)")
    legend_above(top, fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(1e6 * load_time, 1e3 * load, color="black")
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title(f"Load step 0.1 to 5 mA and back, 1 us edges\n{source_line(runs, 'loadstep')}", fontsize=10)
    save(plt, shape, path)


def plot_startup(out, path):
    runs, curves = startup_curves(out)
    plt, shape, (top, bottom) = figure(2)
    for run, time, vout, ready in curves:
        top.plot(1e6 * time, vout, color=COLOURS[run.corner], label=run.label)
        bottom.plot(1e6 * time, ready, color=COLOURS[run.corner])
    top.set_ylabel("vout (V)")
    top.legend(fontsize=8, loc="center left")
    top.grid(alpha=0.3)
    bottom.set_ylabel("ready (V)")
    bottom.set_xlabel("time from the enable edge (us)")
    bottom.grid(alpha=0.3)
    top.set_title(f"Start-up with trim at 5 mA\n{source_line(runs, 'startup')}", fontsize=10)
    save(plt, shape, path)


def plot_loop(out, path):
    runs, loads, curves = loop_runs(out)
    styles = dict(zip(loads, ["-", "--", ":", "-."]))
    plt, shape, (top, bottom) = figure(2, 5.6)
    for run, frequency, magnitude, phase, found in curves:
        load = run.parameters["iload"]
        label = f"{run.corner}, {1e3 * load:g} mA, PM {found['phase_margin_deg']:.1f} deg"
        style = dict(color=COLOURS[run.corner], linestyle=styles[load])
        top.semilogx(frequency, magnitude, label=label, **style)
        bottom.semilogx(frequency, phase, **style)
    top.axhline(0, color="black", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    top.legend(fontsize=7, ncol=2, loc="lower left")
    top.grid(alpha=0.3, which="both")
    bottom.axhline(-180, color="black", linewidth=0.8)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(alpha=0.3, which="both")
    currents = " and ".join(f"{1e3 * load:g}" for load in loads)
    top.set_title(f"Loop gain at {currents} mA\n{source_line(runs, 'loop')}", fontsize=10)
    save(plt, shape, path)


def plot_psrr(out, path):
    runs, curves = psrr_curves(out)
    plt, shape, (axis,) = figure(1)
    for run, frequency, rejection in curves:
        axis.semilogx(frequency, rejection, color=COLOURS[run.corner], label=run.label)
    axis.set_ylabel("supply rejection (dB)")
    axis.set_xlabel("frequency (Hz)")
    axis.legend(fontsize=8, loc="lower left")
    axis.grid(alpha=0.3, which="both")
    axis.set_title(f"Supply rejection at 1 mA\n{source_line(runs, 'psrr')}", fontsize=10)
    save(plt, shape, path)


def plot_trim(out, path):
    runs, offsets = trim_points(out)
    plt, shape, (top, bottom) = figure(2)
    shift = {corner: 0.2 * (index - 1) for index, corner in enumerate(CORNERS)}
    for corner, samples in offsets.items():
        number, before, after = np.array(samples).T
        top.plot(number + shift[corner], before, "o", color=COLOURS[corner], label=corner)
        bottom.plot(number + shift[corner], after, "o", color=COLOURS[corner])
    count = len(next(iter(offsets.values())))
    for axis, word in ((top, "before"), (bottom, "after")):
        axis.axhline(0, color="black", linewidth=0.8)
        axis.set_ylabel(f"offset {word} trim (mV)")
        axis.grid(alpha=0.3)
    top.legend(fontsize=8)
    bottom.set_xlabel("mismatch sample")
    bottom.set_xticks(range(1, count + 1))
    top.set_title(f"Input-referred offset, {count} mismatch samples a corner\n{source_line(runs, 'trim')}",
                  fontsize=10)
    save(plt, shape, path)


def plot_model(out, path):
    found = model_curves(out)
    plt, shape, (axis,) = figure(1, 4.8)
    for corner in CORNERS:
        _, core, model = found[corner]
        axis.plot(1e6 * core[:, 0], core[:, 1], color=COLOURS[corner], label=f"{corner}, core")
        axis.plot(1e6 * model[:, 0], model[:, 1], color=COLOURS[corner], linestyle="--", label=f"{corner}, model")
    axis.set_xlim(3.5, 14)
    axis.set_ylabel("vout (V)")
    axis.set_xlabel("time (us)")
    legend_above(axis, fontsize=7, ncol=3)
    axis.grid(alpha=0.3)
    netlists = " and ".join(sorted({netlist for netlist, _, _ in found.values()}))
    axis.set_title(f"Load step 0.1 to 5 mA and back, model against the {netlists}\n"
                   f"{', '.join(CORNERS[:-1])} and {CORNERS[-1]}, bench model", fontsize=10)
    save(plt, shape, path)


PLOTS = {
    "loadstep": plot_loadstep,
    "startup":  plot_startup,
    "loop":     plot_loop,
    "psrr":     plot_psrr,
    "trim":     plot_trim,
    "model":    plot_model,
}


def main(argv):
    if len(argv) < 3 or any(name not in PLOTS for name in argv[2:]):
        sys.exit(f"usage: plots.py RUNS PLOTS {{{','.join(PLOTS)}}} ...")
    out, plots = Path(argv[0]), Path(argv[1])
    plots.mkdir(parents=True, exist_ok=True)

    failed = []
    for name in argv[2:]:
        try:
            PLOTS[name](out, plots / f"{name}.png")
        except (PlotError, OSError) as error:
            print(f"plots.py: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        sys.exit(f"plots.py: no plot of {', '.join(failed)}")


if __name__ == "__main__":
    main(sys.argv[1:])
