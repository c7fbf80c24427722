Carlumo loop: loop gain broken at the feedback node
* ---------------------------------------------------------------------------
* loop.sp -- phase margin, gain margin and unity crossings
* ---------------------------------------------------------------------------

.include spice/carlumo_core.spice
.include benches/ldo_env.inc

Vsup   vsrc   0      dc {vdd}
Viset  iset   0      {iload}
xdut   vin    vout   vref   0      vfbo   vfbi   carlumo_core

* ---- Loop break ----
* The inductor closes the loop at DC and opens it from 1 Hz up, and the capacitor
* couples the test signal into VFBI alone. T = -v(vfbo)/v(vfbi).
Lbreak vfbo   vfbi   1e9
Cinj   vinj   vfbi   1
Vinj   vinj   0      dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save v(vout)
op
wrdata loop_op.dat v(vout)

save v(vfbo) v(vfbi)
ac dec 40 1 1g
wrdata loop_ac.dat v(vfbo) v(vfbi)
.endc

.end
