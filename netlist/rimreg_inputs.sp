* ------------------------------------------------------------------------
* rimreg_inputs.sp    input transmission gates
* ------------------------------------------------------------------------

.subckt rimreg_inputs vin vss vref div ramp inp inm selref selref_b selfb selfb_b selvref selvref_b selramp selramp_b

* ---- feedback-side input: vref in calibration, divider in regulation ----
xfrn  inp   selref   vref vss  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ under 4 k at slow_cold
xfrp  inp   selref_b vref vin  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ PMOS half of the vref select, as xfrn
xfdn  inp   selfb    div  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ NMOS half of the feedback select, as xfrn
xfdp  inp   selfb_b  div  vin  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ carries fb when vout is high after a short gap

* ---- reference-side input: vref, or the ramp during soft start ----
xrvn  inm   selvref   vref vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ vref select of inm, sized as the inp gates
xrvp  inm   selvref_b vref vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ vref select of inm, sized as the inp gates
xrrn  inm   selramp   ramp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ ramp select of inm, sized as the inp gates
xrrp  inm   selramp_b ramp vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ ramp select of inm, sized as the inp gates

.ends rimreg_inputs
