Carlumo model: transistor side, operating point of the card
* ---------------------------------------------------------------------------
* model_reference.sp -- regulator at the card's reference point
* ---------------------------------------------------------------------------
* Run by carlumo.model in the run folder. Every row's card is fitted at range A
* and 500 uA, so RANGE is tied to VSS here whatever the row's range.

.include ldo_env.inc
.include ldo_pins.inc
.include header.spice
.include cells.spice
.include carlumo_ldo.spice

Vsup   vsrc   0      dc {vdd}
Viset  iset   0      500u
xdut   vin    vout   vref   0      en     0      carlumo_ldo

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(vref) v(xdut.vfb) v(xdut.xcore.v1) v(xdut.xcore.vg) v(xdut.xcore.vbp) v(xdut.xcore.vbn) v(xdut.xcore.vf)
op
wrdata regulator_op.dat v(vin) v(vout) v(vref) v(xdut.vfb) v(xdut.xcore.v1) v(xdut.xcore.vg) v(xdut.xcore.vbp) v(xdut.xcore.vbn) v(xdut.xcore.vf)
.endc

.end
