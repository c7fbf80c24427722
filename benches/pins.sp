Carlumo pins: current into EN and RANGE at a low and a high level
* ---------------------------------------------------------------------------
* pins.sp -- input current of the EN and RANGE pins
* ---------------------------------------------------------------------------

.include spice/carlumo_core.spice
.include spice/carlumo_ldo.spice
.include benches/ldo_env.inc

* ---- Pins ----
* Both pins sit at VIN until 60 us and at 0.3 VIN for the last 60 us. Each driver
* senses VIN but draws nothing from it, and a 0 V source in series reads the current
* into its pin.
Vlevel level  0      pwl(0 1 60u 1 60.01u 0.3)
Ben    endrv  0      v = v(level) * v(vin)
Vien   endrv  en     0
Brng   rngdrv 0      v = v(level) * v(vin)
Virng  rngdrv rng    0

Vsup   vsrc   0      pwl(0 0 10u {vdd})
Viset  iset   0      {iload}
xdut   vin    vout   vref   0      en     rng    carlumo_ldo

.control
set wr_singlescale
set wr_vecnames
save v(level) i(vien) i(virng)
tran 10n 120u 0 100n
wrdata pins.dat v(level) i(vien) i(virng)
.endc

.end
