Carlumo dropout: input swept down from 1.8 V at a fixed load
* ---------------------------------------------------------------------------
* dropout.sp -- VIN minus VOUT where VOUT falls 1% below nominal
* ---------------------------------------------------------------------------

.include spice/carlumo_core.spice
.include spice/carlumo_ldo.spice
.include benches/ldo_env.inc
.include benches/ldo_pins.inc

* The sweep runs from 1.8 V whatever the corner's supply, because nominal is the
* output at 1.8 V input. It is run at two rates, and the figures must agree to
* show that the sweep is quasi-static.
.param vtop=1.8 vbottom=1.2 tfall=10m

Vsup   vsrc   0      pwl(0 0 10u {vtop} 60u {vtop} {60u + tfall} {vbottom})
Viset  iset   0      {iload}
xdut   vin    vout   vref   0      en     rng    carlumo_ldo

.control
set wr_singlescale
set wr_vecnames
save v(vsrc) v(vin) v(vout)
tran 1u 10.1m 0 1u
wrdata dropout_slow.dat v(vsrc) v(vin) v(vout)

alterparam tfall=5m
reset
tran 1u 10.1m 0 1u
wrdata dropout_fast.dat v(vsrc) v(vin) v(vout)
.endc

.end
