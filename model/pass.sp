* pass.sp: driver, pass device, divider and capacitors on held nodes
.include ../netlist/rimreg_pass.sp
.include ../netlist/rimreg_divider.sp

* ---- driver and pass device, regulation state ----
vin   vin    0 {vdd}
vn2   n2     0 dc 1 ac 1
vo    vo     0 dc 1.8
vhd   hold   0 0
vhdb  hold_b 0 {vdd}
vclp  clamp  0 0
xpass vin 0 n2 vo hold hold_b clamp rimreg_pass

* ---- divider ----
vdv   dtop 0 1.8
xdiv  dtop div 0 rimreg_divider

* ---- capacitors: load as on the bench, Cc0 and Cc1 as in the core ----
vcl   ctop 0 dc 0 ac 1
xcl   ctop 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
vc0m  c0top 0 dc 0 ac 1
xc0a  c0top 0 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xc0b  c0top 0 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xc0c  c0top 0 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xc0d  c0top 0 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xc0e  c0top 0 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
vc1m  c1top 0 dc 0 ac 1
xc1   c1top 0 sky130_fd_pr__cap_mim_m3_1 w=19 l=19

.control
set wr_singlescale
set wr_vecnames

* ---- divider ----
op
let divider_current = -i(vdv)
let divider_tap = v(div)
print divider_current divider_tap
setplot const
let n2_top = op1.v(vin) - 0.05
setplot op1

* ---- static curves at three output levels ----
foreach level 1.7 1.8 1.9
  alter vo dc = $level
  dc vn2 0.3 $&n2_top 10m
  wrdata pass_dc_{$level}.txt i(vo) i(vin) v(xpass.pg) v(xpass.sd)
end
alter vo dc = 1.8

* ---- gate pole at light, middle and full load ----
foreach load 1e-4 1e-3 5e-3
  dc vn2 0.3 $&n2_top 10m
  meas dc n2_level when i(vo)=$load
  alter vn2 dc = $&n2_level
  ac dec 10 10k 1g
  wrdata pass_ac_{$load}.txt v(n2) v(xpass.pg) i(vo) i(vn2)
end

* ---- capacitors ----
ac lin 1 1meg 1meg
let load_capacitance = imag(-i(vcl)) / (2*pi*1meg)
let cc0_capacitance = imag(-i(vc0m)) / (2*pi*1meg)
let cc1_capacitance = imag(-i(vc1m)) / (2*pi*1meg)
print load_capacitance cc0_capacitance cc1_capacitance
.endc
