Carlumo model: transistor side, load step after power-up
* ---------------------------------------------------------------------------
* model_step_regulator.sp -- regulator on the load step of the model rows
* ---------------------------------------------------------------------------
* Run by carlumo.model in the run folder. The stimulus is that of the loadstep
* bench, and the input current is kept for the quiescent current before the step.
* The step comes 40 us later than in that bench, because at ss_cold the regulator
* reaches its target only about 30 us into the run and its input current must be
* at rest over the 20 us before the step.

.include ldo_env.inc
.include ldo_pins.inc
.include header.spice
.include cells.spice
.include carlumo_ldo.spice

.param ilight=50u iheavy=5m

Vsup   vsrc   0      pwl(0 0 10u {vdd})
Viset  iset   0      pwl(0 {ilight} 100u {ilight} 101u {iheavy} 140u {iheavy} 141u {ilight})
xdut   vin    vout   vref   0      en     rng    carlumo_ldo

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(iset) i(vsup) i(vload)
tran 10n 180u 0 10n
let iin = -i(vsup)
let iload = i(vload)
wrdata step_regulator/loadstep.dat v(vout) v(iset) iin iload
.endc

.end
