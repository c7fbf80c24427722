.. ---------------------------------------------------------------------------
.. pair_headroom.rst -- input pair headroom at ss_cold
.. ---------------------------------------------------------------------------

Input pair headroom at ss_cold
==============================

1. Failure
----------

With a pfet_01v8 input pair the first stage collapsed at ss_cold, 1.6 V. The pair needed a VSG of
1.12 V at 0.5 V common mode, which left the tail no saturation voltage. This was seen in a first-
cut run of the reg bench in which the bias was an ideal stand-in. The logs of those runs are not
kept.

2. Cause and fix
----------------

The standard PMOS threshold is too high for a 0.5 V common mode on a 1.6 V rail at -20 C. The pair
was changed to pfet_01v8_lvt, whose VSG is 0.78 V at ss_cold.
