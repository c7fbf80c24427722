Carlumo shutdown: input current and output with EN held low through a supply ramp
* ---------------------------------------------------------------------------
* shutdown.sp -- input current and output with the regulator off
* ---------------------------------------------------------------------------

.include spice/carlumo_core.spice
.include spice/carlumo_ldo.spice
.include benches/ldo_env.inc
.include benches/ldo_pins.inc

* ---- Pins ----
* EN is low unless the row sets its level. The pins' sources sense VIN but draw
* nothing from it, so the pull-downs and the gates load only their own drivers.
.param en_pin=0

Vsup   vsrc   0      pwl(0 0 10u {vdd})
Viset  iset   0      {iload}
xdut   vin    vout   vref   0      en     rng    carlumo_ldo

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vsrc) i(vsup)
tran 10n 300u 0 100n
let iin = -i(vsup)
wrdata shutdown.dat v(vout) v(vsrc) iin
.endc

.end
