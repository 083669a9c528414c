* ------------------------------------------------------------------------
* rimreg_stage1.sp    error amplifier first stage with split pair
* ------------------------------------------------------------------------
* The pair sits in its own n-well tied to the common source (tail). Each
* input device is two equal series halves, and s2 is the split node of the
* vref-side device, where the cascode compensation enters. The trim DAC
* feeds the load sources nsn and nsd, where the 5k degeneration turns it into
* a current at n1 about six times smaller.

.subckt rimreg_stage1 vin vss vref inp inm itail n1 d1 s2 tail nsn nsd eq eq_b hold hold_b

* ---- tail ----
* Six copies of the reference unit. One 20.8 um device fell in another
* model bin and gave 5.8 uA where the ratio promised 8 uA. Every unit on
* itail is 2.5 um long: at 2 um the copies carried 1.29 uA for the 1 uA
* of the diode at fast_hot, and the tail current followed vin through that
* drain conductance, which held psrr_100k to 22.6 dB. Longer units gained
* no more and slowed the line at enable.
xtd   itail itail vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08    $ 1 uA reference unit, L=2.5 for low drain conductance
xtl1  tail  itail vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08    $ 6 units: 6 uA, Vdsat 0.2 V for slow_cold at 3.0 V
xtl2  tail  itail vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08
xtl3  tail  itail vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08
xtl4  tail  itail vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08
xtl5  tail  itail vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08
xtl6  tail  itail vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08

* ---- split input pair ----
xa1   sa    inp   tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10   l=2   ad=2.9   as=2.9   pd=20.6  ps=20.6   $ upper half, fb side
xa2   n1    inp   sa   tail sky130_fd_pr__pfet_g5v0d10v5 w=10   l=2   ad=2.9   as=2.9   pd=20.6  ps=20.6   $ lower half, fb side
xb1   s2    inm   tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10   l=2   ad=2.9   as=2.9   pd=20.6  ps=20.6   $ upper half, vref side
xb2   d1    inm   s2   tail sky130_fd_pr__pfet_g5v0d10v5 w=10   l=2   ad=2.9   as=2.9   pd=20.6  ps=20.6   $ lower half, vref side, 2x10x4 um for 1.9 mV sigma a side

* ---- load mirror, diode on the vref side ----
* Four w=1 l=8 units a side. The stage-2 input and sink are built from
* the same unit, so their current densities match whatever the model bin.
xl1a  d1    d1    nsd  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ long L for matching, 0.75 uA a unit
xl1b  d1    d1    nsd  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58
xl1c  d1    d1    nsd  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58
xl1d  d1    d1    nsd  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58
xl2a  n1    d1    nsn  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ as xl1a, the n1 side
xl2b  n1    d1    nsn  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58
xl2c  n1    d1    nsn  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58
xl2d  n1    d1    nsn  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd   nsd   vss   vss  sky130_fd_pr__res_high_po w=1.41 l=20.5                                                 $ 5k: sets the DAC attenuation near 6x
xrn   nsn   vss   vss  sky130_fd_pr__res_high_po w=1.41 l=20.5   $ as xrd, the n1 side

* ---- equalise switch and half-size dummies ----
* Each side gets its own dummy. The mirror copies any charge left on d1
* into n1 with the opposite sign, so a dummy on n1 alone left the release
* kick in the decision (about one LSB at fast_hot on the extracted core).
xeq   n1    eq    d1   vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ equalises n1 and d1, twice each dummy
xeqd  n1    eq_b  n1   vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ takes back the half of xeq's charge on n1
xeqe  d1    eq_b  d1   vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ takes back the half on d1

* ---- n1 capacitor, in regulation only ----
* In calibration and power-down the plate is parked on vref, within a few
* tens of mV of the level n1 holds at release. Parked on d1, its 8.7 pF
* held d1 near 0.4 V for the first microsecond of the search.
xcrn  n1    hold_b cn1 vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2.5k, zero near 7 MHz
xcrp  vref  hold  cn1  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ parks the n1 capacitor on vref in hold
xcn1a cn1   vss   sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5                                                      $ 5 x 1.74 pF: sets the Cc0 loop and no-load margins with Cc0
xcn1b cn1   vss   sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xcn1c cn1   vss   sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xcn1d cn1   vss   sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xcn1e cn1   vss   sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5

.ends rimreg_stage1
