Carlumo budget_div: ratio of the feedback divider alone
* ---------------------------------------------------------------------------
* budget_div.sp -- ratio term of the divider at the target of either range
* ---------------------------------------------------------------------------

.include spice/carlumo_div.spice

* ---- Output and reference ----
* VREF only scales the ratio to the output. The minimum-load sink and the discharge are
* held off, because their current comes from the VOUT source and never passes through
* the string. range selects the tap and the target as at the regulator's RANGE pin.
.param vdd=1.8 range=0

Vout   vout   0      pwl(0 0 10u {1.3 + 0.1 * range})
Vref   vref   0      0.5
Vrngb  rngb   0      {vdd * (1 - range)}
Vrngi  rngi   0      {vdd * range}

xdiv   vout   vfb    0      0      0      rngb   rngi   carlumo_div

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vfb) v(vref)
tran 10n 40u 0 100n
wrdata budget_div.dat v(vout) v(vfb) v(vref)
.endc

.end
