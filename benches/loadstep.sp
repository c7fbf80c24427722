Carlumo loadstep: 50 uA to 5 mA and back after power-up
* ---------------------------------------------------------------------------
* loadstep.sp -- undershoot, settling and overshoot on a load step
* ---------------------------------------------------------------------------

.include spice/carlumo_core.spice
.include spice/carlumo_ldo.spice
.include benches/ldo_env.inc
.include benches/ldo_pins.inc

* ---- Stimulus ----
* 1 us edges at 60 us and 100 us, well after the 10 us power-up ramp
.param ilight=50u iheavy=5m

Vsup   vsrc   0      pwl(0 0 10u {vdd})
Viset  iset   0      pwl(0 {ilight} 60u {ilight} 61u {iheavy} 100u {iheavy} 101u {ilight})
xdut   vin    vout   vref   0      en     rng    carlumo_ldo

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(iset)
tran 10n 140u 0 10n
wrdata loadstep.dat v(vout) v(iset)
.endc

.end
