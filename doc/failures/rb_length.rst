.. ---------------------------------------------------------------------------
.. rb_length.rst -- bias resistor of Mf too short
.. ---------------------------------------------------------------------------

Bias resistor of Mf too short
=============================

1. Failure
----------

The resistor that biases the gate of Mf from VBP came out at 186 kOhm with L 200 um, far below the
600 kOhm it needs for a high-pass corner below the crossover. This was seen in the first-cut runs
at tt and the slow and fast corners, in which the bias was an ideal stand-in. The logs of those
runs are not kept.

2. Cause and fix
----------------

L 200 um is 571 squares, and res_high_po at W 0.35 um has about 325 Ohm per square, so the length
had to be tripled. It was set to L 650 um.
