Carlumo loop: loop gain across the split feedback node by two injections
* ---------------------------------------------------------------------------
* loop.sp -- loop gain, margins, crossings and open-loop k
* ---------------------------------------------------------------------------

.include spice/carlumo_core.spice
.include benches/ldo_env.inc
.include benches/ldo_pins.inc

Vsup   vsrc   0      dc {vdd} ac 0
Viset  iset   0      {iload}
xdut   vin    vout   vref   0      vfbo   vfbi   en     rng    carlumo_core

* ---- Loop break ----
* Vinj injects in series and Iinj into the break, so the divider tap still sees the
* pair's gate and the VFBI wire, and the DC path stays closed. Vinj and Vsense read
* the currents into the two sides. Lopen and Chold are zero in the loop gain runs.
Vinj   vfbi   nbrk   dc 0 ac 1
Iinj   0      nbrk   dc 0 ac 0
Vsense nbrk   nopen  dc 0
Lopen  nopen  vfbo   0
Chold  vfbi   0      0

.control
set wr_singlescale
set wr_vecnames
save v(vout)
op
wrdata loop_op.dat v(vout)

* ---- Voltage injection ----
save v(vfbo) v(vfbi)
ac dec 40 1 1g
wrdata loop_vinj.dat v(vfbo) v(vfbi)

* ---- Current injection ----
alter vinj acmag = 0
alter iinj acmag = 1
save i(vinj) i(vsense)
ac dec 40 1 1g
wrdata loop_iinj.dat i(vinj) i(vsense)

* ---- Supply, loop open ----
* Lopen cuts VFBO off the break and Chold holds VFBI, both at AC only, so that VG
* over VIN is read with the loop open.
alter iinj acmag = 0
alter vsup acmag = 1
alter lopen = 1e9
alter chold = 1
save v(vin) v(xdut.vg)
ac dec 40 1k 1meg
let vg = v(xdut.vg)
wrdata loop_supply.dat v(vin) vg
.endc

.end
