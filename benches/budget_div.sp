Carlumo budget_div: ratio of the feedback divider alone
* ---------------------------------------------------------------------------
* budget_div.sp -- ratio term of the divider at VOUT = 1.3 V
* ---------------------------------------------------------------------------

.include spice/carlumo_div.spice

* ---- Output and reference ----
* VREF only scales the ratio to the output. The minimum-load sink is held off, because its
* current comes from the VOUT source and never passes through the string.
Vout   vout   0      pwl(0 0 10u 1.3)
Vref   vref   0      0.5
Vsel   sel    0      1.8

xdiv   vout   vfb    0      0      0      sel    0      carlumo_div

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vfb) v(vref)
tran 10n 40u 0 100n
wrdata budget_div.dat v(vout) v(vfb) v(vref)
.endc

.end
