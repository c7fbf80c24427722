Carlumo psr_balance: DC current of the ripple injector into the pass gate
* ---------------------------------------------------------------------------
* psr_balance.sp -- injector current against the second stage's sink
* ---------------------------------------------------------------------------

.include spice/carlumo_bias.spice
.include spice/carlumo_psr.spice

.param vdd=1.8

* ---- Supply and the swept pass gate ----
* VG climbs from 0.05 V to VIN less 0.3 V in 15 steps of 20 us, 90 us after power-up,
* because the injector's output node settles through the output conductances alone.
* Each step has 1 us edges and is read at its end, once XCY has settled.
.param vlow=0.05 span={vdd - 0.35} tstep=20u tfirst=100u

Vsup   vin    0      pwl(0 0 10u {vdd})
Vvg    vg     0      pwl(0 {vlow}
+                    {tfirst + 0*tstep} {vlow + 0*span/15}  {tfirst + 0*tstep + 1u} {vlow + 1*span/15}
+                    {tfirst + 1*tstep} {vlow + 1*span/15}  {tfirst + 1*tstep + 1u} {vlow + 2*span/15}
+                    {tfirst + 2*tstep} {vlow + 2*span/15}  {tfirst + 2*tstep + 1u} {vlow + 3*span/15}
+                    {tfirst + 3*tstep} {vlow + 3*span/15}  {tfirst + 3*tstep + 1u} {vlow + 4*span/15}
+                    {tfirst + 4*tstep} {vlow + 4*span/15}  {tfirst + 4*tstep + 1u} {vlow + 5*span/15}
+                    {tfirst + 5*tstep} {vlow + 5*span/15}  {tfirst + 5*tstep + 1u} {vlow + 6*span/15}
+                    {tfirst + 6*tstep} {vlow + 6*span/15}  {tfirst + 6*tstep + 1u} {vlow + 7*span/15}
+                    {tfirst + 7*tstep} {vlow + 7*span/15}  {tfirst + 7*tstep + 1u} {vlow + 8*span/15}
+                    {tfirst + 8*tstep} {vlow + 8*span/15}  {tfirst + 8*tstep + 1u} {vlow + 9*span/15}
+                    {tfirst + 9*tstep} {vlow + 9*span/15}  {tfirst + 9*tstep + 1u} {vlow + 10*span/15}
+                    {tfirst + 10*tstep} {vlow + 10*span/15} {tfirst + 10*tstep + 1u} {vlow + 11*span/15}
+                    {tfirst + 11*tstep} {vlow + 11*span/15} {tfirst + 11*tstep + 1u} {vlow + 12*span/15}
+                    {tfirst + 12*tstep} {vlow + 12*span/15} {tfirst + 12*tstep + 1u} {vlow + 13*span/15}
+                    {tfirst + 13*tstep} {vlow + 13*span/15} {tfirst + 13*tstep + 1u} {vlow + 14*span/15}
+                    {tfirst + 14*tstep} {vlow + 14*span/15} {tfirst + 14*tstep + 1u} {vlow + 15*span/15})

xbias  vin    0      vbp    vbn    0      vin    carlumo_bias
xpsr   vin    0      nblock vf     vbn    carlumo_psr
Vblock vg     nblock 0
Vvf    vf     0      dc 0.5

* ---- The second stage itself ----
* With V1 at VSS its input device and mirror are off and the pull-up is held off, so
* the current into its VG pin is the sink XMS alone.
.include spice/carlumo_gm2.spice
xgm2   vin    0      gnd_v1 nsink  vbn    vbp    0      vin    carlumo_gm2
Vv1    gnd_v1 0      0
Vsink  vg     nsink  0

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vg) i(vblock) i(vsink)
tran 50n 420u 0 50n
wrdata psr_balance.dat v(vin) v(vg) i(vblock) i(vsink)
.endc

.end
