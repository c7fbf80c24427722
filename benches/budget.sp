Carlumo budget: offset, ratio and load terms of the output error
* ---------------------------------------------------------------------------
* budget.sp -- output-error terms of one mismatch draw
* ---------------------------------------------------------------------------

.include spice/carlumo_core.spice
.include spice/carlumo_ldo.spice
.include benches/ldo_env.inc
.include benches/ldo_pins.inc

* ---- Stimulus ----
* power-up at the light load, then the heavy load from 100 us on
.param ilight=50u iheavy=5m

Vsup   vsrc   0      pwl(0 0 10u {vdd})
Viset  iset   0      pwl(0 {ilight} 100u {ilight} 101u {iheavy})
xdut   vin    vout   vref   0      en     rng    carlumo_ldo

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vref) v(xdut.vfb) v(xdut.xcore.v1) v(iset)
tran 10n 160u 0 20n
let vfb = v(xdut.vfb)
let v1 = v(xdut.xcore.v1)
wrdata budget.dat v(vout) v(vref) vfb v1 v(iset)
.endc

.end
