Carlumo linestep: output through a supply step of 1.98 V to 1.6 V and back
* ---------------------------------------------------------------------------
* linestep.sp -- line step with 1 us edges after power-up
* ---------------------------------------------------------------------------

.include spice/carlumo_core.spice
.include spice/carlumo_ldo.spice
.include benches/ldo_env.inc
.include benches/ldo_pins.inc

* ---- Stimulus ----
* The step is the same at every corner, so the corner's supply serves only the
* operating point. Each edge comes 40 us after the last, once the output has settled.
.param vtop=1.98 vlow=1.6 tfall=60u tedge=1u trise=100u

Vsup   vsrc   0      dc {vdd} pwl(0 0 10u {vtop} {tfall} {vtop} {tfall + tedge} {vlow}
+                    {trise} {vlow} {trise + tedge} {vtop})
Viset  iset   0      {iload}
xdut   vin    vout   vref   0      en     rng    carlumo_ldo

.control
set wr_singlescale
set wr_vecnames
save v(vsrc) v(vout)
tran 10n 140u 0 10n
wrdata linestep.dat v(vsrc) v(vout)
.endc

.end
