Carlumo noise: output noise from 10 Hz to 1 MHz
* ---------------------------------------------------------------------------
* noise.sp -- output noise density and its integral
* ---------------------------------------------------------------------------

.include spice/carlumo_core.spice
.include spice/carlumo_ldo.spice
.include benches/ldo_env.inc
.include benches/ldo_pins.inc

Vsup   vsrc   0      dc {vdd} ac 1
Viset  iset   0      {iload}
xdut   vin    vout   vref   0      en     rng    carlumo_ldo

.control
set wr_singlescale
set wr_vecnames

* KLU can't run .noise, so the sparse solver is set first. .noise keeps nothing
* under a save list, so every vector is saved for it.
option sparse
save v(vout)
op
wrdata noise_op.dat v(vout)
save all
noise v(vout) vsup dec 20 10 1meg 1
print all > noise_total.txt
setplot previous
wrdata noise.dat onoise_spectrum
.endc

.end
