.. ---------------------------------------------------------------------------
.. model_false_op.rst -- the model's operating point stopped with the pass device off
.. ---------------------------------------------------------------------------

The model's operating point stopped with the pass device off
============================================================

1. Failure
----------

``signoff sim signoff/carlumo.toml model --corner ff_cold,ff_hot --schematic --at cl=100p --at
range=0,1 --at iload=500u`` on commit 566bdfe failed at ff_cold, range B: the model deck's
operating point at 5 mA gave VOUT 0.0778 V, with VG 2.2 mV over VIN and V1 held at the clamp's
knee, so every model row was unmeasured there.

2. Cause and fix
----------------

Once the rail clamp carried nothing within the rails, VG had almost no conductance near VIN, and
Newton with gmin stepping, started from VSS, stopped at that point. No term of the model feeds VG
there, so it is not a state that the model holds. The deck now sets a nodeset of VOUT at the
range's target, an initial guess only. The same command then gives 1.4012 V at 5 mA and met every
model row at ff_cold, range B (PSRR error at 1 MHz 0.53 dB).
