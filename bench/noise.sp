* noise: input-referred noise of the error amplifier, an estimate
* ------------------------------------------------------------------------
* The comparator of the search is the error amplifier itself, whose output
* is read 100 ns after each equalise. An integrate-and-dump window of
* T = 100 ns has a noise bandwidth of 1/(2T) = 5 MHz, so the noise term of
* the offset budget is estimated as three times the rms of the
* input-referred noise from 1 kHz to 5 MHz. It is taken in regulation at
* 1 mA, referred to the reference input, as a stand-in for the open-loop
* comparator, whose operating point has no DC solution: an estimate, not
* a simulation of the decision. Noise below 1 kHz is slower than any
* burst and counts as drift. The bench's 5 kOhm reference resistor is
* taken out in quadrature (its 4kTR is white and sits at the input).
.include ../netlist/rimreg_analog.sp
.include env.sp
.include regulation.sp

* ngspice has no noise analysis with the KLU solver that env.sp selects
.option sparse

xdut  vin 0 vlogic vref ibias vout vout vout vout en cal eq half soft t5 t4 t3 t2 t1 t0 dec rimreg_analog
iload vout 0 1m

* the circuit's temperature in kelvin, for the reference resistor's 4kTR
btk   tk   0 v = temper + 273.15
rtk   tk   0 1meg

.control
op
let kelvin = v(tk)
alter vrs ac = 1
noise v(vout) vrs dec 20 1k 5meg
setplot noise2
let total_uv = 1e6*inoise_total
let rref_uv = 1e6*sqrt(4*1.380649e-23*kelvin*5e3*(5e6 - 1e3))
let amplifier_uv = sqrt(total_uv^2 - rref_uv^2)
let noise_3sigma_uv = 3*amplifier_uv
* input noise density at 10 kHz, the 21st point of the sweep
let density_10k_nv = 1e9*noise1.inoise_spectrum[20]
print total_uv rref_uv noise_3sigma_uv density_10k_nv
.endc
