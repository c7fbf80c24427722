* ---------------------------------------------------------------------------
* ldo_env.inc -- rail, reference and load of the regulator testbenches
* ---------------------------------------------------------------------------
* The deck adds the supply source Vsup (node vsrc), the load setting Viset
* (node iset, in amperes as volts) and the regulator itself.

.param vdd=1.8 iload=5m cl=100p

* ---- Supply rail ----
Rrail  vsrc   vin    1

* ---- Reference ----
Vref   nref   0      0.5
Rref   nref   vref   10k

* ---- Load ----
* The load current fades out below 0.3 V at VOUT, because the unpowered slice draws
* nothing and an ideal sink would drive VOUT far below ground during power-up.
Cload  vout   0      {cl}
Vload  vout   nload  0
Bload  nload  0      i = v(iset) * 0.5 * (1 + tanh((v(vout) - 0.3) / 0.02))
