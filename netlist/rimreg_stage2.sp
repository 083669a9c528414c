* ------------------------------------------------------------------------
* rimreg_stage2.sp    error amplifier second stage, cascoded mirror
* ------------------------------------------------------------------------
* In each equalise cycle three eighths of the n2 sink are diode-connected
* to n2 and their gate is stored on gz, so the stage-2 mismatch (MA1
* against MA2, the input against the sink) is cancelled for the decision
* that follows and for the regulation after it.
*
* Cc0 current that reaches d1 also drives any sink on d1. With the whole
* sink there that path set the Cc0 loop's crossover above 15 MHz with 10
* to 20 degrees of margin, so only two units in eight see d1 at speed.

.subckt rimreg_stage2 vin vss n1 d1 a n2 eqn2 eqn2_b hold hold_b itail icas selramp selramp_b

* ---- input into the MA1 diode ----
* Eight units, twice the load: the same density, 6 uA at n1 = d1.
xin1  a     n1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58
xin2  a     n1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58
xin3  a     n1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58
xin4  a     n1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58
xin5  a     n1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58
xin6  a     n1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58
xin7  a     n1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58
xin8  a     n1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58
xc1   a     icas  x1   vin  sky130_fd_pr__pfet_g5v0d10v5 w=28   l=0.5 ad=8.12  as=8.12  pd=56.6  ps=56.6   $ matches the MA2 cascode, so MA1 and MA2 see the same Vds
xma1  x1    a     vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=14   l=0.5 ad=4.06  as=4.06  pd=28.6  ps=28.6   $ short L: current-buffer pole gm/Cc1 near 20 MHz
xma2  x2    a     vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=14   l=0.5 ad=4.06  as=4.06  pd=28.6  ps=28.6   $ K2 = 1
xc2   n2    icas  x2   vin  sky130_fd_pr__pfet_g5v0d10v5 w=28   l=0.5 ad=8.12  as=8.12  pd=56.6  ps=56.6   $ weak inversion, 0.15 V of Vdsat above n2

* ---- cascode bias ----
* A narrow diode sits 0.2 to 0.3 V deeper than the cascode's Vsg, which
* leaves MA1 and MA2 that much Vds at every corner.
xcb   icas  icas  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 1 uA from the bias block

* ---- sink, eight units ----
* Two units follow d1, three hang on a fixed bias line and three form the
* auto-zeroed part on gz. gz keeps its last stored level through
* regulation, so the loop balances stage 2 where the comparator did,
* whatever the fixed part's density. Leakage can only move it within the
* range of those three units.
xsk1  n2    d1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58
xsk2  n2    d1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58
xskf1 n2    gq    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58
xskf2 n2    gq    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58
xskf3 n2    gq    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58
xaz1  n2    gz    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58
xaz2  n2    gz    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58
xaz3  n2    gz    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- fixed sink bias ----
xqs   gq    itail vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08    $ tail unit, 1 uA
xqd   gq    gq    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ unit diode, so each gq sink unit carries the 1 uA of xqs

* ---- auto-zero ----
xzs   n2    eqn2  gz   vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ diode in each equalise cycle
xzd   gz    eqn2_b gz  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ half-size dummy on gz
xze   n2    eqn2_b n2  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ half-size dummy on n2, which the decision reads
xcz   gz    vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                          $ 50 fF: 7 mV of switch charge before the dummy

* ---- n2 damping ----
* 300 k to a 0.8 pF plate gives n2 a finite resistance above 660 kHz and
* none at DC, so the cascode's gain stays while the Cc0 loop keeps its
* margin at no load. With 600 k the wiring of the drawn core, mostly at n2
* and d1, cost the Cc0 loop 16 degrees with no load at slow_cold. In hold
* the network is cut off, so that n2 integrates the stage-1 signal freely
* in each decision, and while the ramp is selected, so that n2 rises to
* its start-up level unloaded while the plate buffer below charges the
* plate.
xdsn  n2    hold_b ndn  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ NMOS half of the damping switch, off in hold
xdsr  ndn   selramp_b nd0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ in series, off while the ramp is selected
xdsp  n2    hold   ndp  vin  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ n2 reaches 2.4 V at slow_cold
xdsq  ndp   selramp nd0 vin  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ in series, off while the ramp is selected
xrd1  nd0   nd1   vss  sky130_fd_pr__res_high_po w=0.35 l=50                                                   $ 6 x 50 k
xrd2  nd1   nd2   vss  sky130_fd_pr__res_high_po w=0.35 l=50
xrd3  nd2   nd3   vss  sky130_fd_pr__res_high_po w=0.35 l=50
xrd4  nd3   nd4   vss  sky130_fd_pr__res_high_po w=0.35 l=50
xrd5  nd4   nd5   vss  sky130_fd_pr__res_high_po w=0.35 l=50
xrd6  nd5   ndamp vss  sky130_fd_pr__res_high_po w=0.35 l=50
xcd   ndamp vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                          $ 0.8 pF

* ---- plate buffer ----
* The plate sits near 0 V when hold falls. Charged from n2 alone through
* the 300 k, it took up to 4 uA of the 6 uA stage-2 current while n2 rose
* to its 5 mA level, and vout overshot at ss, 3.0 V, 100 C. A unity buffer
* drives the plate from n2 while the ramp is selected and lets go at the
* hand-over, so the plate meets n2 near n2's level whatever the load. With
* n2 below about 1 V the tail has no headroom left and the plate stays
* where the buffer left it.
xpc1  plate_source itail     vin          vin  sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08 ps=7.08 $ tail unit, 1 uA
xpc2  plate_source itail     vin          vin  sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08 ps=7.08 $ tail unit, 1 uA
xps   plate_bias   selramp_b plate_source vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1   ad=0.29  as=0.29  pd=2.58 ps=2.58 $ drain-side switch, as in the soft start
xpk   plate_bias   selramp_b vss          vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42 $ tail off outside the ramp, L for leakage
xpd   plate_bias   plate_bias vss         vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29  as=0.29  pd=2.58 ps=2.58 $ 2 uA diode
xpt1  plate_tail   plate_bias vss         vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29  as=0.29  pd=2.58 ps=2.58 $ eight units, about 16 uA: the plate slews 20 V/us, twice n2
xpt2  plate_tail   plate_bias vss         vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29  as=0.29  pd=2.58 ps=2.58
xpt3  plate_tail   plate_bias vss         vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29  as=0.29  pd=2.58 ps=2.58
xpt4  plate_tail   plate_bias vss         vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29  as=0.29  pd=2.58 ps=2.58
xpt5  plate_tail   plate_bias vss         vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29  as=0.29  pd=2.58 ps=2.58
xpt6  plate_tail   plate_bias vss         vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29  as=0.29  pd=2.58 ps=2.58
xpt7  plate_tail   plate_bias vss         vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29  as=0.29  pd=2.58 ps=2.58
xpt8  plate_tail   plate_bias vss         vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29  as=0.29  pd=2.58 ps=2.58
xpa   plate_mirror n2        plate_tail   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1   ad=0.29  as=0.29  pd=2.58 ps=2.58 $ about 3 fF on n2; NMOS input, which n2's 2.4 V at 3.0 V leaves in range
xpb   ndamp        ndamp     plate_tail   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1   ad=0.29  as=0.29  pd=2.58 ps=2.58 $ matches xpa
xpm   plate_mirror plate_mirror vin       vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1   ad=0.29  as=0.29  pd=2.58 ps=2.58 $ mirror pole far above the 0.8 pF output pole
xpo   ndamp        plate_mirror vin       vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1   ad=0.29  as=0.29  pd=2.58 ps=2.58 $ matches xpm

.ends rimreg_stage2
