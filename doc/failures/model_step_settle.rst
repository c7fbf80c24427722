.. ---------------------------------------------------------------------------
.. model_step_settle.rst -- the model's load step before the transistors settle
.. ---------------------------------------------------------------------------

The model's load step before the transistors settle
===================================================

1. Failure
----------

``signoff sim signoff/carlumo.toml model_step --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --at
cl=10p`` on commit 20d5ab8 gave no value at ss_cold for model_iq, model_undershoot, model_off_iq
and model_powerup. The command stopped with "not settled at the end: moves 3.45e-07 over the last
2e-05 s, more than 8.28e-08".

2. Cause
--------

The message comes from the quiescent current of the transistor side, not of the model. The model
benches took the stimulus of the loadstep bench, with the supply ramp over the first 10 us and the
load step at 60 us. At ss_cold the regulator reaches its target only about 30 us into the run,
and its input current still falls from 84.3 uA at 35 us to 82.7 uA at 45 us. The current is read
as a final value, which must be at rest over the 20 us before the step, so the run is refused.

3. Fix
------

Both model step benches now step the load at 100 us and release it at 140 us, and run to 180 us.
The check on the final value is unchanged. The figures of the model rows after the change are in
Supply rejection, section 3.
