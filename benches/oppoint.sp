Carlumo oppoint: device operating points after a power-up transient
* ---------------------------------------------------------------------------
* oppoint.sp -- current and gm of the pass device, Mf and gm2
* ---------------------------------------------------------------------------

* Device probes do not survive extraction, so this bench is run on the schematic only.
.include spice/carlumo_core.spice
.include spice/carlumo_ldo.spice
.include benches/ldo_env.inc
.include benches/ldo_pins.inc

.param iload=50u

Vsup   vsrc   0      pwl(0 0 10u {vdd})
Viset  iset   0      {iload}
xdut   vin    vout   vref   0      en     rng    carlumo_ldo

.control
set wr_singlescale
set wr_vecnames
save v(vout)
save @m.xdut.xcore.xpass.xmp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xpass.xmp.msky130_fd_pr__pfet_01v8[gm]
save @m.xdut.xcore.xcomp.xmf.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xcomp.xmf.msky130_fd_pr__pfet_01v8[gm]
save @m.xdut.xcore.xgm2.xmi.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm2.xmi.msky130_fd_pr__nfet_01v8[gm]
save @c.xdut.xcore.xpsr.xcy.c1[i]
tran 10n 100u 0 20n

* ngspice gives a conducting PMOS a positive id, from source to drain
let ipass = @m.xdut.xcore.xpass.xmp.msky130_fd_pr__pfet_01v8[id]
let gmpass = @m.xdut.xcore.xpass.xmp.msky130_fd_pr__pfet_01v8[gm]
let imf = @m.xdut.xcore.xcomp.xmf.msky130_fd_pr__pfet_01v8[id]
let gmf = @m.xdut.xcore.xcomp.xmf.msky130_fd_pr__pfet_01v8[gm]
let igm2 = @m.xdut.xcore.xgm2.xmi.msky130_fd_pr__nfet_01v8[id]
let gm2 = @m.xdut.xcore.xgm2.xmi.msky130_fd_pr__nfet_01v8[gm]

* The injector reaches VG through XCY alone, whose current flows from VG to Z
let ipsr = -@c.xdut.xcore.xpsr.xcy.c1[i]
wrdata oppoint.dat v(vout) ipass gmpass imf gmf igm2 gm2 ipsr
.endc

.end
