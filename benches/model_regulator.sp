Carlumo model: transistor side, supply sweeps
* ---------------------------------------------------------------------------
* model_regulator.sp -- extracted regulator for the model bench
* ---------------------------------------------------------------------------
* Run by carlumo.model in the run folder, beside the header and cell netlist
* that signoff writes there. The header follows the testbench's defaults, so
* that the corner's supply, the row's CL and the row's range stand.

.include ldo_env.inc
.include ldo_pins.inc
.include header.spice
.include cells.spice
.include carlumo_ldo.spice

Vsup   vsrc   0      dc {vdd} ac 1
Viset  iset   0      500u
xdut   vin    vout   vref   0      en     rng    carlumo_ldo

.control
set wr_singlescale
set wr_vecnames

* ---- Supply sweeps at each compared load ----
save v(vin) v(vout)
foreach load 50u 500u 5m
  alter viset dc = $load
  op
  wrdata regulator_op_{$load}.dat v(vout)
  ac dec 40 1k 10meg
  wrdata regulator_ac_{$load}.dat v(vout) v(vin)
end
.endc

.end
