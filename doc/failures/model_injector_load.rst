.. ---------------------------------------------------------------------------
.. model_injector_load.rst -- the model without the injector's current and load
.. ---------------------------------------------------------------------------

The model without the injector's current and load
=================================================

1. Failure
----------

With the injector in the regulator, ``signoff sim signoff/carlumo.toml model_step --corner
tt,ss_hot -j 2 --at cl=10p`` on commit 820a715 missed model_iq with 17.0% at tt (90.0 against
108.4 uA) and model_undershoot with 22.4% at ss_hot (200.7 against 258.8 mV).

2. Cause
--------

The model drew no current for the injector, which takes 15 to 28 uA from VIN over the corners. On
the load step VG falls by several hundred millivolts, and the injector's output node Z follows it
through the 4 pF capacitor to VG. The conductance that holds Z near VIN then returns a current
through the capacitor into VG, against the second stage's sink of 2 to 4 uA, so VG falls more
slowly and the undershoot grows. The model had no such load on VG.

3. Fix
------

The injector's current from VIN at the operating point is a card parameter, switched with the
model's enable, and the output node of the injection is part of the model (see the note "The
injection as bare currents into the model"). The same command on commit 1889b6b gives 1.32% at tt
and 1.96% at ss_hot for model_iq, and 4.21% at tt and 4.26% at ss_hot for model_undershoot (247.7
against 258.8 mV). model_off_iq stays at 0.029 uA and model_powerup at -3.1e-11 V.
