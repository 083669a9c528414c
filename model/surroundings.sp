* surroundings.sp: the model on the bench's supply and reference
* Controls are 0 or 1 V. The state below is that of regulation.sp:
* released, half unit steered, trim code zero.

.param supply_ac=0
vsup   vsup   0 dc {vdd} ac {supply_ac}
rsup   vsup   vin 0.5
vrs    vrefs  0 1.2
rref   vrefs  vref 5k

vcal   cal    0 0
vsign  sign   0 0
vm4    m4     0 0
vm3    m3     0 0
vm2    m2     0 0
vm1    m1     0 0
vm0    m0     0 0
vhalf  half   0 1
vos    offset 0 0

nmodel vin 0 vref vout vout vout vout n1 n2 cal sign m4 m3 m2 m1 m0 half offset rimreg_fit
