Carlumo model: supply rejection of the Verilog-A model over the load range
* ---------------------------------------------------------------------------
* model_card.sp -- the model with its card, in the regulator's testbench
* ---------------------------------------------------------------------------
* Run by carlumo.model in the run folder, after card.inc and corner.inc are
* written there. corner.inc comes after the pins, so that the row's range stands.

.include ldo_env.inc
.include ldo_pins.inc
.include corner.inc
.include card.inc

Vsup   vsrc   0      dc {vdd} ac 1
Viset  iset   0      500u
N1     vin    vout   vref   0      en     rng    carlumo_ldo_model_card

* The operating point starts from the range's target. From VSS Newton can stop with VG a few
* millivolts over VIN and the pass device off, a state that the model does not hold.
.nodeset v(vout)={1.3 + 0.1 * range}

.control
pre_osdi carlumo_ldo_model.osdi
set wr_singlescale
set wr_vecnames

save v(vin) v(vout)
foreach load 50u 150u 500u 1.5m 5m
  alter viset dc = $load
  op
  wrdata model_op_{$load}.dat v(vout)
  ac dec 40 1k 10meg
  wrdata model_ac_{$load}.dat v(vout) v(vin)
end
.endc

.end
