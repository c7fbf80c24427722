Carlumo psrr: supply rejection at the regulating operating point
* ---------------------------------------------------------------------------
* psrr.sp -- VOUT over VIN from 1 kHz to 10 MHz
* ---------------------------------------------------------------------------

.include spice/carlumo_core.spice
.include spice/carlumo_ldo.spice
.include benches/ldo_env.inc
.include benches/ldo_pins.inc

Vsup   vsrc   0      dc {vdd} ac 1
Viset  iset   0      {iload}
xdut   vin    vout   vref   0      en     rng    carlumo_ldo

.control
set wr_singlescale
set wr_vecnames
save v(vout)
op
wrdata psrr_op.dat v(vout)

save v(vout) v(vin)
ac dec 40 1k 10meg
wrdata psrr_ac.dat v(vout) v(vin)
.endc

.end
