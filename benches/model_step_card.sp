Carlumo model: the model on the load step of the model rows
* ---------------------------------------------------------------------------
* model_step_card.sp -- the model with its card on the load step
* ---------------------------------------------------------------------------
* Run by carlumo.model in the run folder, with the stimulus of
* model_step_regulator.sp.

.include ldo_env.inc
.include ldo_pins.inc
.include corner.inc
.include card.inc

.param ilight=50u iheavy=5m

Vsup   vsrc   0      pwl(0 0 10u {vdd})
Viset  iset   0      pwl(0 {ilight} 100u {ilight} 101u {iheavy} 140u {iheavy} 141u {ilight})
N1     vin    vout   vref   0      en     rng    carlumo_ldo_model_card

.control
pre_osdi carlumo_ldo_model.osdi
set wr_singlescale
set wr_vecnames
save v(vout) v(iset) i(vsup) i(vload)
tran 10n 180u 0 10n
let iin = -i(vsup)
let iload = i(vload)
wrdata step_card/loadstep.dat v(vout) v(iset) iin iload
.endc

.end
