Carlumo model: transistor side with EN low through a supply ramp
* ---------------------------------------------------------------------------
* model_off_regulator.sp -- regulator off, for the model's off current
* ---------------------------------------------------------------------------
* Run by carlumo.model in the run folder, with the stimulus of shutdown.sp.
* EN follows a zero share of VIN, so its pull-down draws nothing from VIN.

.include ldo_env.inc
.include ldo_pins.inc
.include header.spice
.include cells.spice
.include carlumo_ldo.spice

.param en_pin=0

Vsup   vsrc   0      pwl(0 0 10u {vdd})
Viset  iset   0      5m
xdut   vin    vout   vref   0      en     rng    carlumo_ldo

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vsrc) i(vsup)
tran 10n 300u 0 100n
let iin = -i(vsup)
wrdata off_regulator/shutdown.dat v(vout) v(vsrc) iin
.endc

.end
