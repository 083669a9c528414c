# ------------------------------------------------------------------------
# test_model_fit.py    tests of the model's fitting and reading code
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import fit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UT = 0.025852


# ========================================================================
# Reading
# ========================================================================

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
const.vout_0 = 1.8012802953e+00
dac_dumped = -8.698819443e-09
n2_level            =  7.132646e-01
"""


def test_printed_reads_plain_and_plot_prefixed_names():
    values = fit.printed(LOG, ["vout_0", "dac_dumped", "n2_level"])
    assert values["vout_0"] == pytest.approx(1.8012802953)
    assert values["dac_dumped"] == pytest.approx(-8.698819443e-9)
    assert values["n2_level"] == pytest.approx(0.7132646)


@pytest.mark.parametrize("text", ["", LOG + "dac_dumped = 1e-9\n", LOG.replace("-8.698819443e-09", "nan"),
                                  LOG.replace("-8.698819443e-09", "failed")])
def test_printed_refuses_missing_doubled_or_garbled(text):
    with pytest.raises(fit.DataError):
        fit.printed(text, ["dac_dumped"])


def test_table_reads_complex_columns():
    frequency, columns = fit.table(CASES / "model_ac.txt", complex_columns=True)
    assert frequency.tolist() == [1e3, 1e6]
    assert columns["i(vfn1)"][1] == pytest.approx(-2e-6 + 3e-6j)
    assert columns["v(xdut.n2)"][0] == pytest.approx(0.5 - 0.25j)


def test_table_reads_real_columns():
    sweep, columns = fit.table(CASES / "model_dc.txt")
    assert sweep.tolist() == [0.3, 0.31, 0.32]
    assert columns["i(vo)"].tolist() == [1e-7, 2e-7, 4e-7]


@pytest.mark.parametrize("text", [
    "",
    " frequency i(vfn1) i(vfn1)\n",
    " frequency i(vfn1) i(vfn1)\n 1e3 1 2\n 1e6 1\n",
    " frequency i(vfn1) i(vfn1)\n 1e3 1 2\n 1e6 1 x\n",
    " frequency i(vfn1) i(vfn2)\n 1e3 1 2\n 1e6 1 2\n",
])
def test_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(fit.DataError):
        fit.table(path, complex_columns=True)


def test_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(fit.DataError):
        fit.table(tmp_path / "absent.txt")


# ========================================================================
# Stages 1 and 2
# ========================================================================

TRUE = dict(fit.START, gm=21e-6, g_a=75e-6, g_ma2=80e-6, g1=1.6e-7, c_z=9.3e-12, g_d=3.8e-6)
CC0, CC1 = 8.8e-12, 0.73e-12

DRIVES = {
    "vtaps": {"inp": 2 / 3},
    "vtap0": {"vc0": 1.0},
    "vtap1": {"vc1": 1.0},
    "vfn1": {"n1": 1.0},
    "vfn2": {"n2": 1.0},
}


def synthetic_runs(params):
    frequency = np.logspace(3, np.log10(3e8), 56)
    runs = {}
    for source, driven in DRIVES.items():
        drive = {name: driven.get(name, 0.0) for name in ("inp", "vc0", "vc1", "n1", "n2")}
        columns = {name: np.zeros(frequency.size, complex) for name in fit.MEASURED.values()}
        for k, f in enumerate(frequency):
            response = fit.core_response(dict(params, cc0=CC0, cc1=CC1), 2j * np.pi * f, drive)
            response.update(drive)
            for key, name in fit.MEASURED.items():
                columns[name][k] = response[key]
        runs[source] = (frequency, columns)
    return runs


@pytest.fixture(scope="module")
def fitted():
    return fit.fit_core(synthetic_runs(TRUE), CC0, CC1)


def test_core_fit_recovers_the_input_transconductance(fitted):
    params, rms = fitted
    assert rms < 1e-3
    assert params["gm"] == pytest.approx(TRUE["gm"], rel=0.03)


def test_core_fit_reproduces_each_response(fitted):
    params, _ = fitted
    for source, driven in DRIVES.items():
        drive = {name: driven.get(name, 0.0) for name in ("inp", "vc0", "vc1", "n1", "n2")}
        for f in (1e4, 1e6, 1e7):
            s = 2j * np.pi * f
            model = fit.core_response(dict(params, cc0=CC0, cc1=CC1), s, drive)
            true = fit.core_response(dict(TRUE, cc0=CC0, cc1=CC1), s, drive)
            for key in fit.EXPERIMENTS[source]:
                assert abs(model[key] - true[key]) <= 0.01 * abs(true[key]) + 1e-15


def test_core_response_sign_of_the_input():
    # fb rising lowers n1: the n1 holder then supplies current, so the
    # current leaving n1 into it is negative
    drive = {"inp": 1.0, "vc0": 0.0, "vc1": 0.0, "n1": 0.0, "n2": 0.0}
    response = fit.core_response(dict(TRUE, cc0=CC0, cc1=CC1), 2j * np.pi * 1e3, drive)
    assert response["i1"].real < 0


def test_core_fit_refuses_a_missing_run():
    runs = synthetic_runs(TRUE)
    del runs["vtap1"]
    with pytest.raises(fit.DataError):
        fit.fit_core(runs, CC0, CC1)


# ========================================================================
# Pass stage
# ========================================================================

def test_ekv_fit_recovers_a_known_device():
    v = np.linspace(0.5, 2.0, 151)
    current = fit.ekv(v, 1.2e-5, 0.9, 1.5, 0.1, UT)
    params, worst = fit.fit_ekv(v, current, UT, 1e-6, 2e-3)
    assert worst < 1e-3
    assert params["vt"] == pytest.approx(0.9, abs=0.01)
    assert params["is"] == pytest.approx(1.2e-5, rel=0.05)


def test_ekv_fit_sees_a_doubled_current():
    v = np.linspace(0.5, 2.0, 151)
    params, _ = fit.fit_ekv(v, 2 * fit.ekv(v, 1.2e-5, 0.9, 1.5, 0.1, UT), UT, 1e-6, 2e-3)
    fitted = fit.ekv(1.5, params["is"], params["vt"], params["n"], params["theta"], UT)
    assert fitted == pytest.approx(2 * fit.ekv(1.5, 1.2e-5, 0.9, 1.5, 0.1, UT), rel=0.01)


def test_ekv_fit_refuses_too_few_points():
    v = np.linspace(0.0, 0.3, 20)
    with pytest.raises(fit.DataError):
        fit.fit_ekv(v, fit.ekv(v, 1e-5, 0.9, 1.5, 0.1, UT), UT, 1e-6, 2e-3)


def pass_curves(lam):
    """Curves of an ideal pass stage: driver with degeneration into a
    diode, pass device ten times the diode."""
    vin = 3.3
    n2 = np.linspace(0.3, 3.2, 291)
    curves = {}
    for level in (1.7, 1.8, 1.9):
        diode = np.zeros_like(n2)
        for k, v in enumerate(n2):
            low, high = 0.0, 0.01
            for _ in range(80):
                middle = (low + high) / 2
                if middle < fit.ekv(v - middle * 1e3, 1e-5, 0.7, 1.4, 0.05, UT):
                    low = middle
                else:
                    high = middle
            diode[k] = low
        vsg = np.array([np.interp(i, fit.ekv(np.linspace(0, 3, 3001), 1e-5, 0.9, 1.4, 0.05, UT),
                                  np.linspace(0, 3, 3001)) for i in diode])
        passing = 10 * fit.ekv(vsg, 1e-5, 0.9, 1.4, 0.05, UT) * (1 + lam * (vin - level))
        curves[level] = {"n2": n2, "pass": passing, "supply": -(passing + diode), "pg": vin - vsg,
                         "source": diode * 1e3, "vin": vin}
    return curves


@pytest.mark.parametrize("lam", [0.02, -0.02])
def test_pass_fit_keeps_the_sign_of_the_output_conductance(lam):
    params, _ = fit.fit_pass(pass_curves(lam), UT)
    assert params["lambda"] == pytest.approx(lam, rel=0.05)
    assert params["r_deg"] == pytest.approx(1e3, rel=0.01)


def test_pass_fit_refuses_a_missing_middle_curve():
    curves = pass_curves(0.02)
    del curves[1.8]
    with pytest.raises(fit.DataError):
        fit.fit_pass(curves, UT)


def test_gate_capacitance_from_a_single_pole():
    frequency = np.logspace(4, 9, 51)
    conductance, capacitance = 50e-6, 0.4e-12
    ratio = -1 / (1 + 2j * np.pi * frequency * capacitance / conductance)
    assert fit.fit_gate_capacitance([(frequency, ratio, conductance)]) == pytest.approx(capacitance, rel=0.05)


def test_gate_capacitance_refuses_a_flat_response():
    frequency = np.logspace(4, 9, 51)
    with pytest.raises(fit.DataError):
        fit.fit_gate_capacitance([(frequency, -np.ones(51, complex), 50e-6)])


# ========================================================================
# Trim DAC
# ========================================================================

def dac_values(base=-8e-9):
    values = {"dac_dumped": base}
    for bit, weight in zip(fit.DAC_BITS, (1, 2, 4, 8, 16, 0.5)):
        values[f"dac_nsd_{bit}"] = base - 20e-9 * weight
        values[f"dac_nsn_{bit}"] = base + 19e-9 * weight
    return values


def test_dac_currents_are_taken_from_the_dumped_code():
    params = fit.dac_currents(dac_values())
    assert params["dac_nsd4"] == pytest.approx(-320e-9)
    assert params["dac_nsn0"] == pytest.approx(19e-9)
    assert params["dac_nsdh"] == pytest.approx(-10e-9)


def test_dac_currents_refuse_a_half_that_does_not_steer():
    values = dac_values()
    values["dac_nsd_vt3"] = values["dac_nsn_vt3"]
    with pytest.raises(fit.DataError):
        fit.dac_currents(values)


def test_model_card_lists_every_parameter():
    card = fit.model_card("rimreg_fit", {"gm": 2.1e-5, "c_load": 2e-10})
    assert card.splitlines() == [".model rimreg_fit rimreg_model", "+ c_load=2e-10", "+ gm=2.1e-05"]
