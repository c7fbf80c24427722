Carlumo disable: output discharge after EN falls from regulation
* ---------------------------------------------------------------------------
* disable.sp -- output discharge after EN falls
* ---------------------------------------------------------------------------

.include spice/carlumo_core.spice
.include spice/carlumo_ldo.spice
.include benches/ldo_env.inc

.param range=0

* ---- Pins ----
* enlevel is EN as a share of VIN. It falls in 10 ns at 60 us, once the output
* has settled after the supply ramp.
Venl   enlevel 0     pwl(0 1 60u 1 60.01u 0)
Ben    en     0      v = v(enlevel) * v(vin)
Brng   rng    0      v = {range} * v(vin)

Vsup   vsrc   0      pwl(0 0 10u {vdd})
Viset  iset   0      {iload}
xdut   vin    vout   vref   0      en     rng    carlumo_ldo

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(enlevel)
tran 10n 100u 0 10n
wrdata disable.dat v(vout) v(enlevel)
.endc

.end
