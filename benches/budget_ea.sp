Carlumo budget_ea: input offset of the error amplifier alone
* ---------------------------------------------------------------------------
* budget_ea.sp -- offset term of the first stage, loaded by gm2
* ---------------------------------------------------------------------------

.include spice/carlumo_bias.spice
.include spice/carlumo_ea.spice
.include spice/carlumo_gm2.spice

.param vdd=1.8
.param vsg_pass=0.85 gservo=200 tservo=30u

* ---- Supply and reference ----
Vsup   vsrc   0      pwl(0 0 10u {vdd})
Rrail  vsrc   vin    1
Vref   nref   0      0.5
Rref   nref   vref   10k

* ---- Blocks, in the order of the regulator ----
xbias  vin    0      vbp    vbn    0      vin    carlumo_bias
xea    vin    0      vref   vfb    v1     vbp    carlumo_ea
xgm2   vin    0      v1     vg     vbn    vbp    0      vin    carlumo_gm2

* ---- Servo ----
* An integrator moves VFB about VREF until VG sits one pass-device gate drive below VIN, as it
* does at 50 uA in the regulator, so that V1 stands at its regulating level. It starts after
* the bias has come up, to avoid winding up during the power-up ramp. While VG sits at a rail
* it slews about 0.14 mV of input a microsecond, so the run lasts 400 us.
Bset   vgset  0      v = v(vin) - {vsg_pass}
Bservo 0      nservo i = {gservo} * (v(vgset) - v(vg)) * u(time - {tservo})
Cservo nservo 0      1
Rservo nservo 0      1T
Efb    vfb    vref   nservo 0  1

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vfb) v(v1) v(vg) v(vgset)
tran 10n 400u 0 50n
wrdata budget_ea.dat v(vref) v(vfb) v(v1) v(vg) v(vgset)
.endc

.end
