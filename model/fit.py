# ------------------------------------------------------------------------
# fit.py    model parameters from the block simulations
# ------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares


class DataError(Exception):
    pass


# ========================================================================
# Reading ngspice output
# ========================================================================

PRINTED = re.compile(r"^\s*(?:[a-z0-9_]+\.)?([a-z][a-z0-9_]*)\s*=\s*(\S+)", re.I | re.M)


def printed(text, names):
    """The values printed as 'name = value' in an ngspice log, by name.

    Every name must be printed exactly once with a number.
    """
    found = {}
    for name, value in PRINTED.findall(text):
        found.setdefault(name.lower(), []).append(value)
    values = {}
    for name in names:
        hits = found.get(name.lower(), [])
        if len(hits) != 1:
            raise DataError(f"{name} is printed {len(hits)} times")
        try:
            values[name] = float(hits[0])
        except ValueError:
            raise DataError(f"{name} is not a number: {hits[0]!r}") from None
        if not np.isfinite(values[name]):
            raise DataError(f"{name} is not finite")
    return values


def table(path, complex_columns=False):
    """A wrdata file written with wr_vecnames and wr_singlescale.

    Returns the scale and a dict of the named columns. With complex
    columns each name holds two (real, imaginary) and is returned once.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise DataError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise DataError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise DataError(f"{path} has {data.shape[-1] if data.ndim == 2 else 0} columns for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path} holds a value that is not finite")
    columns = {}
    if complex_columns:
        if (len(names) - 1) % 2:
            raise DataError(f"{path}: complex columns come in pairs")
        for k in range(1, len(names), 2):
            if names[k] != names[k + 1]:
                raise DataError(f"{path}: {names[k]} and {names[k + 1]} do not pair")
            columns[names[k]] = data[:, k] + 1j * data[:, k + 1]
    else:
        for k in range(1, len(names)):
            columns[names[k]] = data[:, k]
    return data[:, 0], columns


# ========================================================================
# Stages 1 and 2, small signal
# ========================================================================

# The held-node experiments of core.sp: one AC source at a time, with
# vout, n1 and n2 held. Each entry names the responses that are fitted.
EXPERIMENTS = {
    "vtaps": ("i1", "i2", "tail", "s2", "d1"),
    "vtap0": ("i1", "i2", "s2", "d1"),
    "vtap1": ("i2", "a"),
    "vfn1":  ("i1", "i2", "a"),
    "vfn2":  ("i2",),
}

FIT_MAX_HZ = 50e6

# Starting values, near the schematic's own figures at typical.
START = {
    "gm": 15e-6, "gm_u": 15e-6, "g_u": 20e-6, "g_tail": 1e-8, "c_tail": 0.5e-12,
    "g_x": 20e-6, "c_s": 0.1e-12, "g_d1": 10e-6, "c_d1": 0.2e-12, "g_mm": 10e-6,
    "g1": 1.2e-7, "c_n1": 0.3e-12, "g_z": 5e-4, "c_z": 9e-12,
    "g_c0": 5e-4, "c_c0p": 0.05e-12,
    "g_a": 6e-5, "gm2": 2.5e-5, "c_a": 0.1e-12, "g_c1": 3e-4, "c_c1p": 0.04e-12,
    "g_ma2": 7e-5, "g_sd": 8e-6, "g2": 1.4e-7, "c_n2": 0.25e-12, "g_d": 3.3e-6,
    "c_d": 0.9e-12, "c_x": 0.03e-12,
}

NODES = ("tail", "s2", "d1", "z1", "c0t", "a", "c1t", "nd")


def core_response(p, s, drive):
    """Currents into the n1 and n2 holders and inner node voltages.

    p holds the small-signal parameters and the capacitors cc0 and cc1,
    s is the complex frequency and drive the held or driven voltages
    inp, vc0, vc1, n1 and n2. The equations are those of rimreg.va in
    regulation, linearised at the characterised point.
    """
    index = {name: k for k, name in enumerate(NODES)}
    y = np.zeros((len(NODES), len(NODES)), complex)
    j = np.zeros(len(NODES), complex)

    def stamp(node, other, value):
        y[index[node], index[other]] += value

    inp, vc0, vc1, n1, n2 = (drive[name] for name in ("inp", "vc0", "vc1", "n1", "n2"))

    # tail: i_fb + i_ref + g_tail v + s c_tail v = 0
    stamp("tail", "tail", p["gm"] + p["gm_u"] + p["g_u"] + p["g_tail"] + s * p["c_tail"])
    stamp("tail", "s2", -p["g_u"])
    j[index["tail"]] += p["gm"] * inp

    # split node
    stamp("s2", "tail", -(p["gm_u"] + p["g_u"]))
    stamp("s2", "s2", p["g_u"] + p["g_x"] + s * p["c_s"] + p["g_c0"])
    stamp("s2", "c0t", -p["g_c0"])

    # load diode, with the sink gates' coupling to n2
    stamp("d1", "d1", p["g_d1"] + s * p["c_d1"] + s * p["c_x"])
    stamp("d1", "s2", -p["g_x"])
    j[index["d1"]] += s * p["c_x"] * n2

    # n1 capacitor
    stamp("z1", "z1", p["g_z"] + s * p["c_z"])
    j[index["z1"]] += p["g_z"] * n1

    # Cc0 plate
    stamp("c0t", "c0t", s * p["cc0"] + p["g_c0"] + s * p["c_c0p"])
    stamp("c0t", "s2", -p["g_c0"])
    j[index["c0t"]] += s * p["cc0"] * vc0

    # MA1 diode
    stamp("a", "a", p["g_a"] + p["g_c1"] + s * p["c_a"])
    stamp("a", "c1t", -p["g_c1"])
    j[index["a"]] -= p["gm2"] * n1

    # Cc1 plate
    stamp("c1t", "c1t", s * p["cc1"] + p["g_c1"] + s * p["c_c1p"])
    stamp("c1t", "a", -p["g_c1"])
    j[index["c1t"]] += s * p["cc1"] * vc1

    # damping plate
    stamp("nd", "nd", p["g_d"] + s * p["c_d"])
    j[index["nd"]] += p["g_d"] * n2

    v = dict(zip(NODES, np.linalg.solve(y, j)))
    i_fb = p["gm"] * (v["tail"] - inp)
    v["i1"] = (i_fb - p["g_mm"] * v["d1"] - p["g1"] * n1 - s * p["c_n1"] * n1
               - p["g_z"] * (n1 - v["z1"]))
    v["i2"] = (-p["g_ma2"] * v["a"] - p["g_sd"] * v["d1"] - p["g2"] * n2 - s * p["c_n2"] * n2
               - p["g_d"] * (n2 - v["nd"]) - s * p["c_x"] * (n2 - v["d1"]))
    return v


MEASURED = {
    "inp": "v(xdut.xcore.inp)", "vc0": "v(vc0)", "vc1": "v(vc1)",
    "n1": "v(xdut.xcore.n1)", "n2": "v(xdut.n2)",
    "tail": "v(xdut.xcore.tail)", "s2": "v(xdut.xcore.s2)", "d1": "v(xdut.xcore.d1)",
    "a": "v(xdut.xcore.a)", "i1": "i(vfn1)", "i2": "i(vfn2)",
}


def core_points(runs, fmax=FIT_MAX_HZ):
    """Flatten the held-node runs into fit points below fmax."""
    points = []
    for source, responses in EXPERIMENTS.items():
        if source not in runs:
            raise DataError(f"the run driven from {source} is missing")
        frequency, columns = runs[source]
        for name in MEASURED.values():
            if name not in columns:
                raise DataError(f"the run driven from {source} has no {name}")
        for k, f in enumerate(frequency):
            if f > fmax:
                continue
            drive = {key: columns[MEASURED[key]][k] for key in ("inp", "vc0", "vc1", "n1", "n2")}
            measured = {key: columns[MEASURED[key]][k] for key in responses}
            points.append((source, f, drive, measured))
    if not points:
        raise DataError("no frequency points to fit")
    return points


def fit_core(runs, cc0, cc1, fmax=FIT_MAX_HZ):
    """Small-signal parameters of stages 1 and 2 from the held-node runs.

    Each response is matched as a complex error over its own magnitude
    plus a fifth of its largest, so a notch weighs no more than the
    band around it. cc0 and cc1 are the kit's capacitors at the corner
    and fix the scale of the nodes they feed.
    """
    points = core_points(runs, fmax)
    peak = {}
    for source, _, _, measured in points:
        for key, value in measured.items():
            peak[source, key] = max(peak.get((source, key), 0.0), abs(value))
    names = list(START)

    def error(x):
        p = dict(zip(names, np.exp(x)), cc0=cc0, cc1=cc1)
        out = []
        for source, f, drive, measured in points:
            model = core_response(p, 2j * np.pi * f, drive)
            for key, value in measured.items():
                e = (model[key] - value) / (abs(value) + 0.2 * peak[source, key])
                out += [e.real, e.imag]
        return np.array(out)

    start = np.log([START[name] for name in names])
    result = least_squares(error, start, method="trf", bounds=(start - 5, start + 5), max_nfev=800)
    if not result.success:
        raise DataError(f"the stage fit did not converge: {result.message}")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return dict(zip(names, np.exp(result.x))), rms


# ========================================================================
# Pass stage, static
# ========================================================================

def ekv(v, i_s, vt, n, theta, ut):
    q = np.logaddexp(0, (v - vt) / (2 * n * ut))
    return i_s * q * q / (1 + theta * q)


def fit_ekv(v, current, ut, lowest, highest):
    """EKV parameters (is, vt, n, theta) of one device from its current
    against its control voltage, fitted in log current between lowest
    and highest. Returns them with the worst log error."""
    v = np.asarray(v, float)
    current = np.asarray(current, float)
    keep = (current > lowest) & (current < highest)
    if keep.sum() < 8:
        raise DataError("too few points in the current range of an EKV fit")
    v, current = v[keep], current[keep]

    def error(x):
        return np.log(ekv(v, np.exp(x[0]), x[1], x[2], x[3], ut)) - np.log(current)

    start = [np.log(current.max()) - 2, v[np.argmin(abs(current - current.max() / 20))], 1.4, 0.05]
    result = least_squares(error, start, bounds=([-40, -1, 1.0, 0], [0, 3, 3.0, 10]))
    if not result.success:
        raise DataError(f"EKV fit did not converge: {result.message}")
    names = ("is", "vt", "n", "theta")
    values = (np.exp(result.x[0]), result.x[1], result.x[2], result.x[3])
    return dict(zip(names, map(float, values))), float(np.max(np.abs(result.fun)))


# Currents fitted: the driver and diode from their no-load current to
# past the 5 mA load, the pass device from 10 uA to past 5 mA.
DRIVER_RANGE = (1e-6, 2e-3)
PASS_RANGE = (1e-5, 2e-2)


def fit_pass(curves, ut):
    """Driver, diode and pass device from the static curves of pass.sp.

    curves maps each output level (V) to its sweep: n2, pass current,
    supply current, pg, the driver source and the supply level. Returns
    the parameters and the worst log error of the three fits.
    """
    if 1.8 not in curves:
        raise DataError("the pass curve at 1.8 V is missing")
    middle = curves[1.8]
    vin = middle["vin"]
    diode = -middle["supply"] - middle["pass"]
    driver, worst_driver = fit_ekv(middle["n2"] - middle["source"], diode, ut, *DRIVER_RANGE)
    loaded = diode > 20e-6
    if not loaded.any():
        raise DataError("the driver never carries 20 uA")
    r_deg = float(np.median(middle["source"][loaded] / diode[loaded]))
    diode_fit, worst_diode = fit_ekv(vin - middle["pg"], diode, ut, *DRIVER_RANGE)
    pass_fit, worst_pass = fit_ekv(vin - middle["pg"], middle["pass"], ut, *PASS_RANGE)

    # output conductance from the curves at the other output levels
    slopes = []
    for level, curve in curves.items():
        if level == 1.8:
            continue
        order = np.argsort(vin - curve["pg"])
        for k in np.where(middle["pass"] > 50e-6)[0]:
            vsg = vin - middle["pg"][k]
            other = np.interp(vsg, (vin - curve["pg"])[order], curve["pass"][order])
            slopes.append((other / middle["pass"][k] - 1) / (1.8 - level))
    if not slopes:
        raise DataError("no output conductance from the pass curves")
    lam = float(np.median(slopes))
    pass_fit["is"] /= 1 + lam * (vin - 1.8)
    params = {"r_deg": r_deg, "lambda": lam}
    for prefix, device in (("drv", driver), ("dio", diode_fit), ("pass", pass_fit)):
        params.update({f"is_{prefix}": device["is"], f"vt_{prefix}": device["vt"],
                       f"n_{prefix}": device["n"], f"th_{prefix}": device["theta"]})
    return params, max(worst_driver, worst_diode, worst_pass)


def fit_gate_capacitance(runs):
    """pg capacitance from v(pg) / v(n2) of the AC runs at each load.

    The gate node is the diode's conductance in parallel with c_pg, so
    c_pg follows from the frequency where the phase has turned 45
    degrees from its low-frequency value.
    """
    estimates = []
    for frequency, ratio, conductance in runs:
        phase = np.unwrap(np.angle(ratio))
        turned = np.abs(phase - phase[0]) >= np.pi / 4
        if not turned.any():
            continue
        k = np.argmax(turned)
        f45 = np.interp(np.pi / 4, np.abs(phase[k - 1:k + 1] - phase[0]), frequency[k - 1:k + 1])
        estimates.append(conductance / (2 * np.pi * f45))
    if not estimates:
        raise DataError("no gate pole within the AC sweep")
    return float(np.median(estimates))


# ========================================================================
# Trim DAC
# ========================================================================

DAC_BITS = ("vt0", "vt1", "vt2", "vt3", "vt4", "vhalf")
DAC_NAMES = ("0", "1", "2", "3", "4", "h")


def dac_currents(values):
    """Model DAC parameters from the printed n1 currents of core.sp."""
    base = values["dac_dumped"]
    params = {}
    for bit, name in zip(DAC_BITS, DAC_NAMES):
        params[f"dac_nsd{name}"] = values[f"dac_nsd_{bit}"] - base
        params[f"dac_nsn{name}"] = values[f"dac_nsn_{bit}"] - base
    for name in DAC_NAMES:
        if not params[f"dac_nsd{name}"] < 0 < params[f"dac_nsn{name}"]:
            raise DataError(f"DAC half {name} does not steer both ways")
    return params


# ========================================================================
# Model card
# ========================================================================

def model_card(name, params):
    lines = [f".model {name} rimreg_model"]
    for key in sorted(params):
        lines.append(f"+ {key}={params[key]:.9g}")
    return "\n".join(lines) + "\n"
