#!/usr/bin/env python3
# ------------------------------------------------------------------------
# rimreg_dac.py    writes rimreg_dac.sp from unit current sources
# ------------------------------------------------------------------------
"""Write netlist/rimreg_dac.sp, the trim DAC built from one unit source.

Every weight is a count of identical w=1.25 l=8 PMOS units, each its own
instance so that each draws its own mismatch. Run from the project root:

    python3 netlist/rimreg_dac.py
"""

from pathlib import Path

UNIT = "sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08"
REFERENCE_UNITS = 25
BITS = 5

HEADER = """\
* ------------------------------------------------------------------------
* rimreg_dac.sp    6-bit sign-magnitude current-steering trim DAC
* ------------------------------------------------------------------------
* Written by netlist/rimreg_dac.py; edit the script, not this file.
*
* Every weight is a count of one w=1.25 l=8 unit. Widths scaled inside
* one device fell in other model bins and gave weights of 1, 1.5, 2.5,
* 4.6 and 9 in place of 1, 2, 4, 8 and 16. The reference diode is 25
* units at 2 uA, so a unit carries 80 nA at every corner.
*
* Every bit is two half cells. A magnitude bit that is off sends one half
* to each load source, so the dumped current never moves the differential
* or the common mode. The sign decides which side a set bit goes to: sign
* 1 steers to nsd, the diode side, which pulls n1 down. The half unit is
* two units in series, steered to the sign side after the last decision.

* ---- switches of one half cell: series path (both gates low) and parallel path ----
.subckt rimreg_dac_switch vin d series parallel gs1 gs2 gp1 gp2
xs1   m     gs1   d    vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2   series gs2  m    vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1   parallel gp1 d   vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2   parallel gp2 d   vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends rimreg_dac_switch

.subckt rimreg_dac vin vss idac nsn nsd s s_b m0 m0_b m1 m1_b m2 m2_b m3 m3_b m4 m4_b h h_b
"""

FOOTER = """
.ends rimreg_dac
"""


def units(name, drain, count):
    return [f"x{name}u{index:<3d} {drain:6s} idac vin vin {UNIT}" for index in range(1, count + 1)]


def main():
    lines = [HEADER, "* ---- reference diode ----"]
    lines += units("ref", "idac", REFERENCE_UNITS)

    for bit in range(BITS):
        lines += ["", f"* ---- magnitude bit {bit}, {2 ** bit} units a half ----"]
        lines += units(f"a{bit}", f"da{bit}", 2 ** bit)
        lines += units(f"b{bit}", f"db{bit}", 2 ** bit)
        # half a: to nsd when the bit and the sign are set, else to nsn
        # half b: to nsn when the bit is set and the sign is clear, else to nsd
        lines.append(f"xsa{bit} vin da{bit} nsd nsn m{bit}_b s_b m{bit} s rimreg_dac_switch")
        lines.append(f"xsb{bit} vin db{bit} nsn nsd m{bit}_b s   m{bit} s_b rimreg_dac_switch")

    lines += ["", "* ---- half unit, two units in series a half ----"]
    for side in "ab":
        lines.append(f"xh{side}u1 dh{side} idac mh{side} vin {UNIT}")
        lines.append(f"xh{side}u2 mh{side} idac vin vin {UNIT}")
    lines.append("xsha vin dha nsd nsn h_b s_b h s rimreg_dac_switch")
    lines.append("xshb vin dhb nsn nsd h_b s   h s_b rimreg_dac_switch")

    lines.append(FOOTER)
    target = Path(__file__).with_name("rimreg_dac.sp")
    target.write_text("\n".join(lines))


if __name__ == "__main__":
    main()
