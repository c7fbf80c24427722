Carlumo shutdown: input current and output with EN held low through a supply ramp
* ---------------------------------------------------------------------------
* shutdown.sp -- input current and output with the regulator off
* ---------------------------------------------------------------------------

.include spice/carlumo_core.spice
.include spice/carlumo_ldo.spice
.include benches/ldo_env.inc

.param range=0

* ---- Pins ----
* EN has its own source at 0 V, so that its pull-down draws from that source and
* never from VIN.
Ven    en     0      0
Brng   rng    0      v = {range} * v(vin)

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
