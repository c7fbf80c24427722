Carlumo bias start-up
* ---------------------------------------------------------------------------
* biasstart.sp -- bias core start-up after a supply ramp
* ---------------------------------------------------------------------------

.param vdd=1.8 tramp=10u
.param forced=1

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
* forced=1 holds VIN at vdd from t = 0, forced=0 ramps it from 1 us.
vsup   supply 0      pwl(0 {forced*vdd} 1u {forced*vdd} {1u+tramp} {vdd})
rsup   supply vin    1
vtend  tend   0      {1u+tramp}

* ---------------------------------------------------------------------------
* Block and loads
* ---------------------------------------------------------------------------
xdut   vin    0      vbp vbn 0 vin carlumo_bias

* regulator sinks, 60 um2 of gate
xloadn vin    vbn    0   0   sky130_fd_pr__nfet_01v8 w=30 l=2 nf=1 ad=8.7  as=8.7  pd=60.58 ps=60.58
* regulator sources, 40 um2 of gate
xloadp 0      vbp    vin vin sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58

* unit copy, i(vmeas) is positive while it conducts
vmeas  vin    dmeas  0
xmeas  dmeas  vbn    0   0   sky130_fd_pr__nfet_01v8 w=2  l=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* forcing pulse into the NMOS diode
iforce 0      vbn    pulse(0 {forced*10u} 0 100n 100n 1u 1)

* ---------------------------------------------------------------------------
* Forced-on run, then ramp run
* ---------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save i(vmeas) v(tend)

tran 10n 100u 0 20n
wrdata biasstart_on.dat i(vmeas)
let tstop = v(tend)[0] + 70u

alterparam forced=0
reset
tran 10n $&tstop 0 20n
wrdata biasstart_ramp.dat i(vmeas) v(tend)
.endc

.end
