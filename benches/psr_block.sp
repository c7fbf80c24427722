Carlumo psr_block: AC current of the ripple injector into a held pass gate
* ---------------------------------------------------------------------------
* psr_block.sp -- carlumo_psr alone, fed by carlumo_bias
* ---------------------------------------------------------------------------

.include spice/carlumo_bias.spice
.include spice/carlumo_psr.spice

* ---- Held nodes ----
* VG and VF sit at their levels in the regulator at 5 mA. The injection reaches
* VG through a capacitor, so the level matters only to the block's own bias.
.param vdd=1.8 vg_drop=1.0 vf_drop=1.3

Vsup   vin    0      dc {vdd} ac 1
Vvg    vg     0      dc {vdd - vg_drop}
Vvf    vf     0      dc {vdd - vf_drop}

xbias  vin    0      vbp    vbn    0      vin    carlumo_bias
xpsr   vin    0      vg     vf     vbn    carlumo_psr

.control
set wr_singlescale
set wr_vecnames

* The operating point is written to show that the block is biased.
save v(vin) v(xpsr.z) v(xpsr.x)
op
wrdata psr_block_op.dat v(vin) v(xpsr.z) v(xpsr.x)

save i(vvg) i(vvf)
ac dec 40 10k 1g
wrdata psr_block_ac.dat i(vvg) i(vvf)
.endc

.end
