* ------------------------------------------------------------------------
* rimreg_translator.sp    auto-zeroed decision translator on vlogic
* ------------------------------------------------------------------------

.subckt rimreg_translator n2 eq en cal half dec vlogic vss

* ---- enable decode ----

* enable = en AND cal AND NOT half

xhalfp   half_b   half     vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, twice n for a mid trip
xhalfn   half_b   half     vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xnandp1  enable_b en       vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, parallel
xnandp2  enable_b cal      vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, parallel
xnandp3  enable_b half_b   vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, parallel
xnandn1  enable_b en       stack1 vss    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
xnandn2  stack1   cal      stack2 vss    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
xnandn3  stack2   half_b   vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
xenp     enable   enable_b vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, twice n for a mid trip
xenn     enable   enable_b vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* ---- bias ----

* Stage 1 has a bias line of its own, and the stage-3 loads hang on a PMOS
* line fed from a second one. With one line for all loads, the output stage
* kicked it through Cgd and closed a loop that rang.
xbias1p  bias1    enable_b vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2.5 uA at typical, gated by enable
xbias1n  bias1    bias1    vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, same as the loads
xbias1c  bias1    vss      sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                      $ about 200 fF, holds the line against kicks
xbias1z  bias1    enable_b vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, parks the line when disabled

xbias3p  bias3    enable_b vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2.5 uA at typical, gated by enable
xbias3n  bias3    bias3    vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, same as the loads
xbias3c  bias3    vss      sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                      $ about 200 fF, holds the line against kicks
xbias3z  bias3    enable_b vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, parks the line when disabled

xpbiasn  pbias    bias3    vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the loads
xpbiasp  pbias    pbias    vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, same as the stage PMOS
xpbiasc  pbias    vlogic   sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                      $ about 200 fF, holds the line against kicks
xpbiasz  pbias    enable   vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, parks the line when disabled

* ---- gain stages ----

* Stage 1 is a PMOS common source with an NMOS current load. In auto-zero
* in1 sits a PMOS threshold below vlogic, low enough for an NMOS switch on
* vlogic to conduct at slow_cold, where a CMOS inverter at its trip point is
* deep in subthreshold.
*
* Stage 1 is built twice. The reference half has its coupling capacitor on
* vss and its switch opens on the same clock, so the charge left on in1 and
* in1r is common to both, and stage 2 takes only the difference.
xcouple  n2       in1      sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3                                                    $ 40 fF typical, 46 fF at cap high
xstage1p out1     in1      vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ moderate inversion, gain about 45
xstage1n out1     bias1    vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for output resistance

xcoupler in1r     vss      sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3                                                    $ same as xcouple
xref1p   out1r    in1r     vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xstage1p
xref1n   out1r    bias1    vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xstage1n

* Stage 2 compares out1 with out1r through an NMOS mirror. Its mirror image,
* whose output out2r only balances the loads, gives each input one diode and
* one high-gain drain, so out1 and out1r see the same capacitance.
xstage2p out2     out1     vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as stage 1
xstage2n out2     mirror   vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror output, same as the loads
xmirrorp mirror   out1r    vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as stage 1
xmirrorn mirror   mirror   vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode, same as the loads

xref2p   out2r    out1r    vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xstage2p
xref2n   out2r    mirrorr  vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xstage2n
xmirrorrp mirrorr out1     vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmirrorp
xmirrorrn mirrorr mirrorr  vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmirrorn

* Stage 3 is an NMOS common source with a PMOS current load. Auto-zeroed,
* it holds out2 at the level of the mirror diode, where stage 2 is balanced
* with no signal. out2r gets the same stage and switch.
xstage3n out3     out2     vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the mirror diode
xstage3p out3     pbias    vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the stage PMOS
xref3n   out3r    out2r    vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xstage3n
xref3p   out3r    pbias    vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xstage3p

* Disabled, these devices park every stage, so no stage input is left
* floating near its threshold.
xpark    out1     enable   vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only parks
xparkr   out1r    enable   vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only parks
xpark2   out2     enable_b vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only parks
xpark2r  out2r    enable_b vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only parks

* ---- auto-zero switches ----

* Every switch has half-width dummies on both sides, clocked one gate later,
* that take back most of its channel and overlap charge. What is left on
* in1 is the same in both halves.
xzero1   in1      eq_sw    out1   vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the dummy
xdummy1i in1      eq_dummy in1    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch
xdummy1o out1     eq_dummy out1   vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch
xzero1r  in1r     eq_sw    out1r  vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as xzero1
xdummy1ri in1r    eq_dummy in1r   vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xdummy1i
xdummy1ro out1r   eq_dummy out1r  vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xdummy1o

* Stage 3 stays shorted until mask falls, a delay after eq, so stage 1 has
* settled from its own release by then and every decision starts from the
* same point.
xzero3   out2     mask     out3   vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as the first switch
xdummy3a out2     mask_b   out2   vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch
xdummy3b out3     mask_b   out3   vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch
xzero3r  out2r    mask     out3r  vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as xzero3
xdummy3ra out2r   mask_b   out2r  vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xdummy3a
xdummy3rb out3r   mask_b   out3r  vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xdummy3b

* ---- switch clocks ----

xeq1p    eq_b     eq       vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, twice n for a mid trip
xeq1n    eq_b     eq       vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

xeq2p    eq_sw    eq_b     vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, twice n for a mid trip
xeq2n    eq_sw    eq_b     vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xeq3p    eq_dummy eq_sw    vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, twice n for a mid trip
xeq3n    eq_dummy eq_sw    vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* The rising edge of ramp is starved by a long NMOS, so mask falls about 5 ns
* (fast_hot) to 24 ns (slow_cold) after eq. It rises again within a few gate
* delays of eq. A mirror from a bias line was avoided here because the swing
* of ramp_tail kicked that line just as the later stages were released.
xrampp   ramp     eq_b     vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast reset while eq is high
xrampn   ramp     eq_b     ramp_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, in series with the long device
xrampm   ramp_tail enable  vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, sets the delay
xrampk   ramp     enable   vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, keeps ramp high when disabled
xrampc   ramp     vss      sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                        $ about 10 fF of delay
xrelp    released ramp     vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, twice n for a mid trip
xreln    released ramp     vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* mask = NOT (released AND enable)
xmaskp1  mask     released vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic
xmaskp2  mask     enable   vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic
xmaskn1  mask     released mask_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
xmaskn2  mask_tail enable  vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
xmaskbp  mask_b   mask     vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, twice n for a mid trip
xmaskbn  mask_b   mask     vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* ---- output gate ----

* dec = NOT (out3 OR mask OR eq). mask alone rises a few gate delays after
* eq, so eq also clears dec directly.
xdecp1   dec_mid1 out3     vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ three in series
xdecp2   dec_mid2 mask     dec_mid1 vlogic sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ three in series
xdecp3   dec      eq       dec_mid2 vlogic sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ three in series
xdecn1   dec      out3     vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xdecn2   dec      mask     vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xdecn3   dec      eq       vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

.ends rimreg_translator
