Carlumo iq: input current at rest after power-up
* ---------------------------------------------------------------------------
* iq.sp -- quiescent current, load excluded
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
save v(vout) i(vsup) i(vload)
tran 10n 100u 0 20n
let iin = -i(vsup)
let iload = i(vload)
wrdata iq.dat v(vout) iin iload
.endc

.end
