.. ---------------------------------------------------------------------------
.. model_reversed_law.rst -- model held VOUT above VIN at ff_cold
.. ---------------------------------------------------------------------------

Model held VOUT above VIN at ff_cold
====================================

1. Failure
----------

The model's operating point at ff_cold, 50 uA, settled at VOUT = 2.754 V with VIN at 1.98 V, so
the model bench stopped with "model at 50u: VOUT 2.7540 V lies outside 1.261 to 1.339 V"
(``signoff sim signoff/carlumo.toml model`` on commit d74fb3d before this fix). The other
corners regulated.

2. Cause and fix
----------------

The device laws multiplied the EKV current by (1 + lambda VDS). The pass device's fitted lambda is
about 2.2 per volt, so for a reversed device (VOUT above VIN by more than 0.45 V) the factor
changed sign, and the pass device then drove current into VOUT. That made a second, false
solution of the DC equations, which Newton's method found from its zero start. The factor now
takes a rounded magnitude of VDS (with a 10 mV knee), in the Verilog-A source and in the fit
alike, and lambda is bounded at zero from below. The false solution is gone, and every corner
regulates at all five loads of the model.
