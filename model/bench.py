#!/usr/bin/env python3
# ------------------------------------------------------------------------
# bench.py    model bench: fit, load-step agreement, trim record
# ------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit      # noqa: E402
import record   # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
LOADSTEP = ROOT / "bench" / "loadstep.sp"

CHARACTERISED_LOAD = 1e-3
RECORD_COUNT = 2000
RECORD_SEED = 20261
RECORD_LOAD = 1e-3
OFFSET_STEP = 1e-3
SIMULATION_TIMEOUT = 1800

INCLUDE = re.compile(r"^\.include\s+(\S+)", re.I)
UNDERSHOOT = re.compile(r"^undershoot_mv\s*=\s*(\S+)", re.M)


class BenchError(Exception):
    pass


# ========================================================================
# Decks
# ========================================================================

def resolved(path):
    """Lines of a deck after its title, with its includes made absolute."""
    out = []
    for line in path.read_text().splitlines()[1:]:
        match = INCLUDE.match(line)
        if match:
            line = f".include {(path.parent / match.group(1)).resolve()}"
        out.append(line)
    return out


WRDATA = re.compile(r"^(\s*wrdata\s+)(\S+)", re.I)


def prefixed(lines, prefix):
    """The lines with every wrdata file name given a prefix, so two decks
    that write the same file can run in one folder."""
    return [WRDATA.sub(lambda match: match.group(1) + prefix + match.group(2), line) for line in lines]


def transistor_deck(title, body, params, prefix=""):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines + prefixed(resolved(body), prefix) + [".end", ""])


def model_deck(title, osdi, card, body_lines):
    lines = [f"* {title}", f".temp {os.environ['SIGNOFF_TEMP']}", f".param vdd={os.environ['SIGNOFF_VDD']}",
             ".control", f"pre_osdi {osdi}", ".endc", f".include {card}"]
    lines += resolved(MODEL / "surroundings.sp")
    return "\n".join(lines + body_lines + [".end", ""])


def loadstep_body():
    """The load step and measures of the sign-off's loadstep bench, without
    its netlist, surroundings and instance."""
    lines = resolved(LOADSTEP)
    body = [line for line in lines if not INCLUDE.match(line) and not line.lower().startswith("xdut")]
    if not any(line.lower().startswith("iload") for line in body):
        raise BenchError("bench/loadstep.sp has no iload line")
    return body


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=SIMULATION_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran past {SIMULATION_TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}, see {name}.log")
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if errors:
        raise BenchError(f"{name}: {errors[0]}")
    return log


def undershoot(log, name):
    found = UNDERSHOOT.findall(log)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} undershoot figures")
    value = float(found[0])
    if not value > 0:
        raise BenchError(f"{name} gave an undershoot of {value} mV")
    return value


# ========================================================================
# Block simulations and fits
# ========================================================================

def characterise(folder):
    """Run the block simulations and the extracted core's load step."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        step = pool.submit(simulate, folder, "core_loadstep",
                           transistor_deck("load step, extracted core", LOADSTEP, {}, "core_"))
        core = pool.submit(simulate, folder, "core",
                           transistor_deck("stages 1 and 2", MODEL / "core.sp", {"iload": CHARACTERISED_LOAD}))
        passes = pool.submit(simulate, folder, "pass",
                             transistor_deck("pass stage and passives", MODEL / "pass.sp", {}))
        return step.result(), core.result(), passes.result()


LEVELS = ("vout_0", "vin_0", "tail_0", "s2_0", "d1_0", "n1_0", "a_0", "n2_0")
LARGE = ("stage1_high", "stage1_low", "stage2_sink")
DAC = ("dac_dumped",) + tuple(f"dac_{side}_{bit}" for bit in fit.DAC_BITS for side in ("nsd", "nsn"))
PASSIVES = ("divider_current", "divider_tap", "load_capacitance", "cc0_capacitance", "cc1_capacitance")


def parameters(folder, core_log, pass_log):
    vdd = float(os.environ["SIGNOFF_VDD"])
    ut = 8.617333e-5 * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)
    core = fit.printed(core_log, LEVELS + LARGE + DAC)
    passive = fit.printed(pass_log, PASSIVES)

    runs = {source: fit.table(folder / f"core_ac_{source}.txt", complex_columns=True) for source in fit.EXPERIMENTS}
    stages, rms = fit.fit_core(runs, passive["cc0_capacitance"], passive["cc1_capacitance"])

    curves = {}
    for level in (1.7, 1.8, 1.9):
        sweep, columns = fit.table(folder / f"pass_dc_{level}.txt")
        curves[level] = {"n2": sweep, "pass": columns["i(vo)"], "supply": columns["i(vin)"],
                         "pg": columns["v(xpass.pg)"], "source": columns["v(xpass.sd)"], "vin": vdd}
    pass_stage, pass_error = fit.fit_pass(curves, ut)

    middle = curves[1.8]
    diode = -middle["supply"] - middle["pass"]
    gate_runs = []
    for load in ("1e-4", "1e-3", "5e-3"):
        frequency, columns = fit.table(folder / f"pass_ac_{load}.txt", complex_columns=True)
        k = np.argmin(np.abs(middle["pass"] - float(load)))
        conductance = np.gradient(diode, vdd - middle["pg"])[k]
        gate_runs.append((frequency, columns["v(xpass.pg)"] / columns["v(n2)"], conductance))

    params = dict(stages)
    params.update(pass_stage)
    params.update(fit.dac_currents(core))
    params.update({name: core[name] for name in ("tail_0", "s2_0", "d1_0", "n1_0", "a_0", "n2_0")})
    params["i_half"] = (core["stage1_high"] - core["stage1_low"]) / 4
    params["i_ma2"] = -core["stage2_sink"]
    params["i_in2"] = params["i_ma2"] * stages["g_a"] / stages["g_ma2"]
    params["c_pg"] = fit.fit_gate_capacitance(gate_runs)
    params["c_load"] = passive["load_capacitance"]
    params["cc0"] = passive["cc0_capacitance"]
    params["cc1"] = passive["cc1_capacitance"]
    params["r_bot"] = passive["divider_tap"] / passive["divider_current"]
    params["r_top"] = (1.8 - passive["divider_tap"]) / passive["divider_current"]
    for name, value in params.items():
        if not np.isfinite(value):
            raise BenchError(f"fitted parameter {name} is not finite")
    return params, rms, pass_error


# ========================================================================
# Model runs
# ========================================================================

CODE_SOURCES = ("vm4", "vm3", "vm2", "vm1", "vm0")


def code_lines(sign, magnitude, half):
    lines = [f"alter vsign dc = {sign}", f"alter vhalf dc = {half}"]
    for bit, source in zip(reversed(range(record.BITS)), CODE_SOURCES):
        lines.append(f"alter {source} dc = {(magnitude >> bit) & 1}")
    return lines


def codes():
    return [(sign, magnitude) for sign in (0, 1) for magnitude in range(1 << record.BITS)]


def decision_body(n1_level, reach):
    """Comparator current into n1, held at its equalised level, against the
    offset, for every trial code with the half unit dumped."""
    lines = [f"vhold n1 0 dc {n1_level:.9g}", "iload vout 0 0", ".control", "alter vcal dc = 1",
             "set wr_singlescale", "set wr_vecnames"]
    for sign, magnitude in codes():
        lines += code_lines(sign, magnitude, 0)
        lines += [f"dc vos {-reach:.6g} {reach:.6g} {OFFSET_STEP:.6g}",
                  f"wrdata decision_{sign}_{magnitude}.txt i(vhold)"]
    return lines + [".endc"]


def residual_body(reach):
    """Regulated output against the offset for every final code, half unit
    steered, at the record's load."""
    lines = [f"iload vout 0 {RECORD_LOAD}", ".control", "set wr_singlescale", "set wr_vecnames"]
    for sign, magnitude in codes():
        lines += code_lines(sign, magnitude, 1)
        lines += [f"dc vos {-reach:.6g} {reach:.6g} {OFFSET_STEP:.6g}",
                  f"wrdata residual_{sign}_{magnitude}.txt v(vout) v(vref)"]
    return lines + [".endc"]


def zero_crossing(x, y):
    """x where y first changes sign, interpolated linearly."""
    sign = np.sign(y)
    change = np.where(sign[:-1] * sign[1:] <= 0)[0]
    if change.size == 0:
        raise BenchError("the comparator current does not cross zero within the offset range")
    k = change[0]
    if y[k + 1] == y[k]:
        return float(x[k])
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def thresholds(folder):
    out = {}
    for sign, magnitude in codes():
        offset, columns = fit.table(folder / f"decision_{sign}_{magnitude}.txt")
        current = columns["i(vhold)"]
        if not current[-1] > current[0]:
            raise BenchError(f"the comparator current does not rise with the offset at code {sign} {magnitude}")
        out[sign, magnitude] = zero_crossing(offset, current)
    return out


def lower_step(threshold):
    """Mean step of the four lower bits over both signs.

    The record spans 31.5 such steps each way, the full scale that the
    lower bits promise, so a short or long MSB shows at its ends.
    """
    lower = (1 << (record.BITS - 1)) - 1
    step = (threshold[1, lower] - threshold[0, lower]) / (2 * lower)
    if not step > 0:
        raise BenchError(f"the model's lower bits step by {step * 1e3} mV")
    return step


def residuals(folder, ratio):
    out = {}
    for sign, magnitude in codes():
        offset, columns = fit.table(folder / f"residual_{sign}_{magnitude}.txt")
        out[sign, magnitude] = (offset, ratio * columns["v(vout)"] - columns["v(vref)"])
    return out


# ========================================================================
# Bench
# ========================================================================

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    step_log, core_log, pass_log = characterise(folder)
    core_undershoot = undershoot(step_log, "core_loadstep")
    params, fit_rms, pass_error = parameters(folder, core_log, pass_log)

    card = folder / "rimreg_fit.sp"
    card.write_text(fit.model_card("rimreg_fit", params))
    osdi = folder / "rimreg.osdi"
    built = subprocess.run(["openvaf", str(MODEL / "rimreg.va"), "-o", str(osdi)], capture_output=True, text=True)
    if built.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed: {built.stdout}{built.stderr}")

    # ---- load step ----
    model_log = simulate(folder, "model_loadstep",
                         model_deck("load step, model", osdi, card, prefixed(loadstep_body(), "model_")))
    model_undershoot = undershoot(model_log, "model_loadstep")

    # ---- trim record ----
    gm_input = params["gm"]
    reach = 1.5 * 32 * abs(params["dac_nsd0"] - params["dac_nsn0"]) / 2 / gm_input
    simulate(folder, "model_decisions", model_deck("comparator, model", osdi, card, decision_body(params["n1_0"], reach)))
    simulate(folder, "model_residuals", model_deck("regulated offset, model", osdi, card, residual_body(reach)))
    threshold = thresholds(folder)
    lsb = lower_step(threshold)
    full_scale = 31.5 * lsb
    if full_scale > reach:
        raise BenchError("the record reaches past the simulated offset range")
    ratio = params["r_bot"] / (params["r_top"] + params["r_bot"])
    regulated = residuals(folder, ratio)

    def residual(sign, magnitude, offset):
        x, y = regulated[sign, magnitude]
        return float(np.interp(offset, x, y))

    draws = record.offsets(full_scale, RECORD_COUNT, RECORD_SEED)
    result = record.run(threshold, residual, draws)

    print(f"core_undershoot_mv = {core_undershoot:.6g}")
    print(f"model_undershoot_mv = {model_undershoot:.6g}")
    print(f"undershoot_error_pct = {100 * abs(model_undershoot - core_undershoot) / core_undershoot:.6g}")
    print(f"stage_fit_rms = {fit_rms:.6g}")
    print(f"pass_fit_log_error = {pass_error:.6g}")
    print(f"lsb_mv = {1e3 * lsb:.6g}")
    print(f"record_full_scale_mv = {1e3 * full_scale:.6g}")
    print(f"trim_residual_mv = {1e3 * record.worst(result):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.DataError, record.RecordError) as error:
        sys.exit(f"model bench: {error}")
