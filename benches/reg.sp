Carlumo reg: output after a power-up transient
* ---------------------------------------------------------------------------
* reg.sp -- regulated output, pass share and Mf current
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
save v(vout) v(xdut.xcore.vg)
save @m.xdut.xcore.xpass.xmp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xpass.xmp.msky130_fd_pr__pfet_01v8[gm]
save @m.xdut.xcore.xcomp.xmf.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xcomp.xmf.msky130_fd_pr__pfet_01v8[gm]
save @m.xdut.xcore.xgm2.xmi.msky130_fd_pr__nfet_01v8[gm]
tran 10n 100u 0 20n

* ngspice gives a conducting PMOS a positive id, from source to drain
let vg = v(xdut.xcore.vg)
let ipass = @m.xdut.xcore.xpass.xmp.msky130_fd_pr__pfet_01v8[id]
let imf = @m.xdut.xcore.xcomp.xmf.msky130_fd_pr__pfet_01v8[id]
let gmpass = @m.xdut.xcore.xpass.xmp.msky130_fd_pr__pfet_01v8[gm]
let gmf = @m.xdut.xcore.xcomp.xmf.msky130_fd_pr__pfet_01v8[gm]
let gm2 = @m.xdut.xcore.xgm2.xmi.msky130_fd_pr__nfet_01v8[gm]
wrdata reg.dat v(vout) vg ipass imf gmpass gmf gm2
.endc

.end
