Carlumo startup: output and bias after a 10 us supply ramp
* ---------------------------------------------------------------------------
* startup.sp -- output settling, lowest output and bias settling
* ---------------------------------------------------------------------------

.include spice/carlumo_core.spice
.include spice/carlumo_ldo.spice
.include benches/ldo_env.inc

Vsup   vsrc   0      pwl(0 0 10u {vdd})
Viset  iset   0      {iload}
xdut   vin    vout   vref   0      carlumo_ldo

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vsrc) v(xdut.xcore.vbn)
tran 10n 100u 0 10n
let vbn = v(xdut.xcore.vbn)
wrdata startup.dat v(vout) v(vsrc) vbn
.endc

.end
