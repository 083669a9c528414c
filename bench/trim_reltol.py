#!/usr/bin/env python3
# ------------------------------------------------------------------------
# trim_reltol.py    trimmed offset at reltol 1e-4 and at 1e-5
# ------------------------------------------------------------------------
"""Run the trim sequence twice, at reltol 1e-4 and 1e-5, and print how far
the trimmed offset moves. Each run is its own ngspice process, because the
FSM's Icarus engine cannot be loaded twice in one process.

Reads SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST from signoff. Prints
offset_after_mv, offset_tight_mv and reltol_shift_mv, and exits non-zero
if a run fails or its offset is not printed.
"""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^offa\s*=\s*(\S+)", re.M)


def deck(folder, header, netlist, reltol):
    top = (ROOT / "netlist" / "rimreg.sp").read_text()
    top = top.replace("$ROOT/build/rtl/rimreg_fsm.vvp", "./rimreg_fsm.vvp")
    top = top.replace(".include rimreg_analog.sp", f".include {ROOT / 'netlist' / 'rimreg_analog.sp'}")
    (folder / "rimreg_top.sp").write_text(top)
    return "\n".join([
        f"* trim at reltol {reltol}",
        f".include {header}",
        f".include {netlist}",
        f".include {folder / 'rimreg_top.sp'}",
        f".include {ROOT / 'bench' / 'env.sp'}",
        f".include {ROOT / 'bench' / 'trim_setup.sp'}",
        f".option reltol={reltol}",
        ".control",
        "tran 2n 6.2u",
        "let diff = v(xdut.xana.xcore.inp) - v(xdut.xana.xcore.inm)",
        "meas tran offa avg diff from=5.9u to=6.2u",
        ".endc",
        ".end",
        "",
    ])


class NoOffset(Exception):
    pass


def offset_from_log(text):
    """The trimmed offset in mV from an ngspice log holding one 'offa = volts' line."""
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise NoOffset(f"{len(found)} offset lines in the log")
    try:
        return 1000 * float(found[0])
    except ValueError:
        raise NoOffset(f"offset {found[0]!r} is not a number") from None


def shift(base, tight):
    return abs(tight - base)


def offset(folder, header, netlist, reltol, name):
    path = folder / f"{name}.sp"
    path.write_text(deck(folder, header, netlist, reltol))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    try:
        if done.returncode != 0:
            raise NoOffset(f"ngspice exited with {done.returncode}")
        return offset_from_log(done.stdout)
    except NoOffset as error:
        sys.exit(f"trim_reltol: the run at reltol {reltol} gave no offset ({error}); see {folder / (name + '.log')}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    link = folder / "rimreg_fsm.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build" / "rtl" / "rimreg_fsm.vvp")

    # The two runs are independent, so they run side by side, one thread
    # each, and the bench takes the time of the slower one.
    with ThreadPoolExecutor(max_workers=2) as pool:
        base_run = pool.submit(offset, folder, header, netlist, "1e-4", "base")
        tight_run = pool.submit(offset, folder, header, netlist, "1e-5", "tight")
        base, tight = base_run.result(), tight_run.result()
    print(f"offset_after_mv = {base:.6g}")
    print(f"offset_tight_mv = {tight:.6g}")
    print(f"reltol_shift_mv = {shift(base, tight):.6g}")


if __name__ == "__main__":
    main()
