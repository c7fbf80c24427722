.. ---------------------------------------------------------------------------
.. pin_levels.rst -- current drawn at legal pin levels
.. ---------------------------------------------------------------------------

Current drawn at legal pin levels
=================================

1. Failure
----------

With the regulator off, EN at 0.3 VIN and RANGE at 0.7 VIN drew 1.297 uA from VIN at tt
(0.987 uA with RANGE at 0.3 VIN), over the 1 uA of the off row, on the schematic. This was seen
in ``signoff sim signoff/carlumo.toml shutdown --corner tt,ss_cold --schematic --at iload=5m
--at en_pin=0,0.3 --at range_pin=0.3,0.7`` with the shutdown testbench driving the pins through
ldo_pins.inc, on the circuit of commit d722d1c. Each pull-down drew 3.78 uA from its pin at VIN
and 2.80 uA at 0.3 VIN at tt in the pins testbench on the same circuit.

2. Cause
--------

The first inverter of each pin was drawn in low-threshold devices, so the NMOS of the EN inverter
conducts with its gate at 0.3 VIN and the PMOS of the RANGE inverter with its gate at 0.7 VIN.
Each pull-down was one nfet_01v8 at W 0.42 um and L 15 um with its gate on VIN, which conducts a
few microamperes at any pin level.

3. Fix
------

Every device of the RANGE inverters and the NMOS of the first EN inverter are now regular-threshold
devices. The first PMOS of EN and the second EN inverter stay low-threshold, because a supply ramp
with EN low needs them. The off current with EN at 0.3 VIN is then at most 0.151 uA at tt
(RANGE at 0.3 VIN) and 0.004 uA at ss_cold, and the regulator still regulates with both pins at
their weakest legal levels at every corner.

Three pull-downs were tried. A stack of three devices at L 100 um does not run, because the
kit's models of nfet_01v8 end at L 20.2 um (``could not find a valid modelname``). Stacks of three
and of twelve devices at L 20 um lost the operating point of the shutdown run at ss_cold and
ss_hot, as the single device of the note on the operating point lost with the pin pull-downs at
L 20 had done, while L 19 um runs. Each pull-down is now twelve devices at W 0.42 um and L 19 um
in series with their gates on VIN. The current into either pin is at most 0.451 uA (ff_cold,
VIN) and at least 0.128 uA (ss_hot) over the corners, and 0.252 uA at tt, from ``signoff sim
signoff/carlumo.toml pins --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`` on commit
c419d05. The shutdown figures come from the shutdown run of the same commit.
