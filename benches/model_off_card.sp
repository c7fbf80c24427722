Carlumo model: the model with EN low through a supply ramp
* ---------------------------------------------------------------------------
* model_off_card.sp -- the model with its card, regulator off
* ---------------------------------------------------------------------------
* Run by carlumo.model in the run folder, with the stimulus of shutdown.sp.
* EN follows a zero share of VIN, so its pull-down draws nothing from VIN.

.include ldo_env.inc
.include ldo_pins.inc
.include corner.inc
.include card.inc

.param en_pin=0

Vsup   vsrc   0      pwl(0 0 10u {vdd})
Viset  iset   0      5m
N1     vin    vout   vref   0      en     rng    carlumo_ldo_model_card

.control
pre_osdi carlumo_ldo_model.osdi
set wr_singlescale
set wr_vecnames
save v(vout) v(vsrc) i(vsup)
tran 10n 300u 0 100n
let iin = -i(vsup)
wrdata off_card/shutdown.dat v(vout) v(vsrc) iin
.endc

.end
