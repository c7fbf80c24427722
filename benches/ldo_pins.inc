* ---------------------------------------------------------------------------
* ldo_pins.inc -- EN and RANGE driven as shares of VIN
* ---------------------------------------------------------------------------
* range selects the target (0: range A, 1.3 V; 1: range B, 1.4 V). range_pin and
* en_pin set the pin levels as shares of VIN, so that 0.7 and 0.3 are the weakest
* legal levels; a negative range_pin drives RANGE to the rail that range names.

.param range=0 range_pin=-1 en_pin=1

Ben    en     0      v = {en_pin} * v(vin)
Brng   rng    0      v = ({range_pin} < 0 ? {range} : {range_pin}) * v(vin)
