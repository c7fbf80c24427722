Carlumo curves: line step, power-up without load, dropout curve and output noise
* ---------------------------------------------------------------------------
* curves.sp -- datasheet curves of the regulator
* ---------------------------------------------------------------------------

.include spice/carlumo_core.spice
.include spice/carlumo_ldo.spice
.include benches/ldo_env.inc
.include benches/ldo_pins.inc

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
* One source serves every run. It ramps to its first level in 10 us, holds it to
* tfall, moves to vstep in tdown, holds that to trise and returns in tup. With
* line=0 every level is the corner's own supply, as in the startup bench. The
* .noise run takes the DC value.
.param line=0 vfirst=1.98 vstep=1.6 tfall=60u tdown=1u trise=100u tup=1u

Vsup   vsrc   0      dc {vdd} ac 1 pwl(0 0 10u {vdd + line*(vfirst - vdd)}
+                    {tfall} {vdd + line*(vfirst - vdd)} {tfall + tdown} {vdd + line*(vstep - vdd)}
+                    {trise} {vdd + line*(vstep - vdd)} {trise + tup} {vdd + line*(vfirst - vdd)})
Viset  iset   0      {iload}
xdut   vin    vout   vref   0      en     rng    carlumo_ldo

.control
set wr_singlescale
set wr_vecnames

* ---- Power-up without load, 10 pF and 100 pF ----
* The output must come down to its final value through the divider and the sink
* alone, so the run is longer than the startup bench's.
alterparam iload=0
alterparam cl=10p
reset
save v(vsrc) v(vout)
tran 10n 200u 0 10n
wrdata curves_powerup_10p.dat v(vsrc) v(vout)

alterparam cl=100p
reset
tran 10n 200u 0 10n
wrdata curves_powerup_100p.dat v(vsrc) v(vout)

* ---- Line step, 1.98 V to 1.6 V and back, 5 mA, 10 pF ----
alterparam iload=5m
alterparam cl=10p
alterparam line=1
reset
save v(vsrc) v(vin) v(vout)
tran 10n 140u 0 10n
wrdata curves_line.dat v(vsrc) v(vin) v(vout)

* ---- Dropout curve, 1.98 V down to 1.2 V at 60 V/s, 5 mA ----
* The rate of the slow sweep of the dropout bench, so the curve is quasi-static.
alterparam vstep=1.2
alterparam tdown=13m
alterparam trise=20m
reset
save v(vsrc) v(vin) v(vout)
tran 1u 13.07m 0 1u
wrdata curves_dropout.dat v(vsrc) v(vin) v(vout)

* ---- Output noise, 5 mA, 100 pF ----
* KLU can't run .noise, so the sparse solver is set after the reset. The operating
* point is written to show that the regulator runs. .noise keeps nothing under a
* save list, so every vector is saved for it.
alterparam line=0
alterparam cl=100p
reset
option sparse
save v(vout)
op
wrdata curves_noise_op.dat v(vout)
save all
noise v(vout) vsup dec 20 10 1meg 1
print all > curves_noise_total.txt
setplot previous
wrdata curves_noise.dat onoise_spectrum
.endc

.end
