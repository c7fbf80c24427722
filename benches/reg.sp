Carlumo reg: output after a power-up transient
* ---------------------------------------------------------------------------
* reg.sp -- regulated output and pass gate, from nets only
* ---------------------------------------------------------------------------

.include spice/carlumo_core.spice
.include spice/carlumo_ldo.spice
.include benches/ldo_env.inc
.include benches/ldo_pins.inc

Vsup   vsrc   0      pwl(0 0 10u {vdd})
Viset  iset   0      {iload}
xdut   vin    vout   vref   0      en     rng    carlumo_ldo

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.vg)
tran 10n 100u 0 20n
let vg = v(xdut.xcore.vg)
wrdata reg.dat v(vout) vg
.endc

.end
