Carlumo enable: output after EN rises, with the supply and reference up from the start
* ---------------------------------------------------------------------------
* enable.sp -- output settling and peak after EN rises
* ---------------------------------------------------------------------------

.include spice/carlumo_core.spice
.include spice/carlumo_ldo.spice
.include benches/ldo_env.inc

.param range=0

* ---- Pins ----
* enlevel is EN as a share of VIN, rising in 10 ns at 20 us, long after the
* off state has settled from the operating point.
Venl   enlevel 0     pwl(0 0 20u 0 20.01u 1)
Ben    en     0      v = v(enlevel) * v(vin)
Brng   rng    0      v = {range} * v(vin)

Vsup   vsrc   0      {vdd}
Viset  iset   0      {iload}
xdut   vin    vout   vref   0      en     rng    carlumo_ldo

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(enlevel)
tran 10n 100u 0 10n
wrdata enable.dat v(vout) v(enlevel)
.endc

.end
