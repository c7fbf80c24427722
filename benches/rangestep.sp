Carlumo rangestep: RANGE changed while the regulator runs
* ---------------------------------------------------------------------------
* rangestep.sp -- settling and excursion after a change of range
* ---------------------------------------------------------------------------

.include spice/carlumo_core.spice
.include spice/carlumo_ldo.spice
.include benches/ldo_env.inc

* ---- Pins ----
* range names the range after the edge, so the regulator powers up at the other one.
* RANGE follows VIN as a share set by sel, and EN is tied to VIN.
.param range=1 tedge=60u tpin=10n

Vsup   vsrc   0      pwl(0 0 10u {vdd})
Viset  iset   0      {iload}
Vsel   sel    0      pwl(0 {1 - range} {tedge} {1 - range} {tedge + tpin} {range})
Ben    en     0      v = v(vin)
Brng   rng    0      v = v(sel) * v(vin)
xdut   vin    vout   vref   0      en     rng    carlumo_ldo

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(sel)
tran 10n 120u 0 10n
wrdata rangestep.dat v(vout) v(sel)
.endc

.end
