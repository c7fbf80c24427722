Carlumo glitch: output peak after short EN low pulses
* ---------------------------------------------------------------------------
* glitch.sp -- output peak after EN low pulses of several widths
* ---------------------------------------------------------------------------

.include spice/carlumo_core.spice
.include spice/carlumo_ldo.spice
.include benches/ldo_env.inc

.param range=0 tpin=10n gap=60u
.param t1=60u w1=50n w2=200n w3=1u w4=2u w5=5u
.param t2={t1 + w1 + gap} t3={t2 + w2 + gap} t4={t3 + w3 + gap} t5={t4 + w4 + gap}

* ---- Pins ----
* enlevel is EN as a share of VIN, high from the start of the supply ramp. Each low
* pulse is w wide at half level, with 10 ns edges, and the next one comes gap after
* it ends, so that the output has settled before every pulse. The run ends about
* 70 us after the last one.
Venl   enlevel 0     pwl(0 1
+                        {t1} 1 {t1 + tpin} 0 {t1 + w1} 0 {t1 + w1 + tpin} 1
+                        {t2} 1 {t2 + tpin} 0 {t2 + w2} 0 {t2 + w2 + tpin} 1
+                        {t3} 1 {t3 + tpin} 0 {t3 + w3} 0 {t3 + w3 + tpin} 1
+                        {t4} 1 {t4 + tpin} 0 {t4 + w4} 0 {t4 + w4 + tpin} 1
+                        {t5} 1 {t5 + tpin} 0 {t5 + w5} 0 {t5 + w5 + tpin} 1)
Ben    en     0      v = v(enlevel) * v(vin)
Brng   rng    0      v = {range} * v(vin)

Vsup   vsrc   0      pwl(0 0 10u {vdd})
Viset  iset   0      {iload}
xdut   vin    vout   vref   0      en     rng    carlumo_ldo

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(enlevel)
tran 10n 380u 0 10n
wrdata glitch.dat v(vout) v(enlevel)
.endc

.end
