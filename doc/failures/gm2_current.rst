.. ---------------------------------------------------------------------------
.. gm2_current.rst -- phase margin lost with a lighter second stage
.. ---------------------------------------------------------------------------

Phase margin lost with a lighter second stage
=============================================

1. Failure
----------

With the second stage at 2.5 uA the phase margin fell to about 45 degrees. This was seen in the
first-cut runs at tt and the slow and fast corners, in which the bias was an ideal stand-in. The
logs of those runs are not kept.

2. Cause and fix
----------------

A lower gm2 moves the second non-dominant pole, set by gm2 and Cm2, down toward the crossover. The
second stage was kept at one bias unit (5 uA at tt).
