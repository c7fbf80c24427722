Carlumo model: the model on a change of range
* ---------------------------------------------------------------------------
* model_range_card.sp -- the model with its card, RANGE changed
* ---------------------------------------------------------------------------
* Run by carlumo.model in the run folder, with the stimulus of rangestep.sp, once
* for each case that range_case.inc sets (range after the edge and load).

.include ldo_env.inc
.include corner.inc
.include card.inc
.include range_case.inc

.param tedge=60u tpin=10n

Vsup   vsrc   0      pwl(0 0 10u {vdd})
Viset  iset   0      {iload}
Vsel   sel    0      pwl(0 {1 - range} {tedge} {1 - range} {tedge + tpin} {range})
Ben    en     0      v = v(vin)
Brng   rng    0      v = v(sel) * v(vin)
N1     vin    vout   vref   0      en     rng    carlumo_ldo_model_card

.control
pre_osdi carlumo_ldo_model.osdi
set wr_singlescale
set wr_vecnames
save v(vout) v(sel)
tran 10n 120u 0 10n
wrdata range_card/rangestep.dat v(vout) v(sel)
.endc

.end
