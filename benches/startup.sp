Carlumo startup: output and bias after a 10 us supply ramp
* ---------------------------------------------------------------------------
* startup.sp -- output settling and peak, bias current settling
* ---------------------------------------------------------------------------

.include spice/carlumo_core.spice
.include spice/carlumo_ldo.spice
.include benches/ldo_env.inc
.include benches/ldo_pins.inc

Vsup   vsrc   0      pwl(0 0 10u {vdd})
Viset  iset   0      {iload}
xdut   vin    vout   vref   0      en     rng    carlumo_ldo

* ---- Bias current ----
* The bias settles in current, read from a unit copy of the sinks with its gate on VBN
* and its drain on the source side of the rail. Its gate adds 4 um2 to VBN.
* i(vunit) is positive while it conducts.
vunit  vsrc   dunit  0
xunit  dunit  xdut.xcore.vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vsrc) i(vunit)
tran 10n 100u 0 10n
wrdata startup.dat v(vout) v(vsrc) i(vunit)
.endc

.end
