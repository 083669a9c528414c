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

* ---- reference diode ----
xrefu1   idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu2   idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu3   idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu4   idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu5   idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu6   idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu7   idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu8   idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu9   idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu10  idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu11  idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu12  idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu13  idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu14  idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu15  idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu16  idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu17  idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu18  idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu19  idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu20  idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu21  idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu22  idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu23  idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu24  idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xrefu25  idac   idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08

* ---- magnitude bit 0, 1 units a half ----
xa0u1   da0    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb0u1   db0    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xsa0 vin da0 nsd nsn m0_b s_b m0 s rimreg_dac_switch
xsb0 vin db0 nsn nsd m0_b s   m0 s_b rimreg_dac_switch

* ---- magnitude bit 1, 2 units a half ----
xa1u1   da1    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa1u2   da1    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb1u1   db1    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb1u2   db1    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xsa1 vin da1 nsd nsn m1_b s_b m1 s rimreg_dac_switch
xsb1 vin db1 nsn nsd m1_b s   m1 s_b rimreg_dac_switch

* ---- magnitude bit 2, 4 units a half ----
xa2u1   da2    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa2u2   da2    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa2u3   da2    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa2u4   da2    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb2u1   db2    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb2u2   db2    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb2u3   db2    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb2u4   db2    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xsa2 vin da2 nsd nsn m2_b s_b m2 s rimreg_dac_switch
xsb2 vin db2 nsn nsd m2_b s   m2 s_b rimreg_dac_switch

* ---- magnitude bit 3, 8 units a half ----
xa3u1   da3    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa3u2   da3    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa3u3   da3    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa3u4   da3    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa3u5   da3    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa3u6   da3    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa3u7   da3    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa3u8   da3    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb3u1   db3    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb3u2   db3    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb3u3   db3    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb3u4   db3    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb3u5   db3    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb3u6   db3    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb3u7   db3    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb3u8   db3    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xsa3 vin da3 nsd nsn m3_b s_b m3 s rimreg_dac_switch
xsb3 vin db3 nsn nsd m3_b s   m3 s_b rimreg_dac_switch

* ---- magnitude bit 4, 16 units a half ----
xa4u1   da4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa4u2   da4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa4u3   da4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa4u4   da4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa4u5   da4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa4u6   da4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa4u7   da4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa4u8   da4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa4u9   da4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa4u10  da4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa4u11  da4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa4u12  da4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa4u13  da4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa4u14  da4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa4u15  da4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xa4u16  da4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb4u1   db4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb4u2   db4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb4u3   db4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb4u4   db4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb4u5   db4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb4u6   db4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb4u7   db4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb4u8   db4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb4u9   db4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb4u10  db4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb4u11  db4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb4u12  db4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb4u13  db4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb4u14  db4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb4u15  db4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xb4u16  db4    idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xsa4 vin da4 nsd nsn m4_b s_b m4 s rimreg_dac_switch
xsb4 vin db4 nsn nsd m4_b s   m4 s_b rimreg_dac_switch

* ---- half unit, two units in series a half ----
xhau1 dha idac mha vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xhau2 mha idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xhbu1 dhb idac mhb vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xhbu2 mhb idac vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
xsha vin dha nsd nsn h_b s_b h s rimreg_dac_switch
xshb vin dhb nsn nsd h_b s   h s_b rimreg_dac_switch

.ends rimreg_dac
