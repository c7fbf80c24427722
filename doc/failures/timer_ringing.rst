.. ---------------------------------------------------------------------------
.. timer_ringing.rst -- input current ringing on the hold timer
.. ---------------------------------------------------------------------------

Input current ringing on the hold timer
=======================================

1. Failure
----------

With the first hold timer in carlumo_ctl, the iq bench gave no figure at ff_hot and ff_cold,
because its post found the input current moving by 0.19 to 0.22 uA over the last 20 us, more than
0.1% of itself. The means over successive 5 us windows agreed within 1 nA. This was seen in
``signoff sim signoff/carlumo.toml iq --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic``
on commit 675dfd4, and the same command on the circuit of commit d722d1c gave 132.08 uA at
ff_hot.

2. Cause
--------

The current alternated between two values at every time step (131.96 and 132.18 uA at ff_hot),
which is the trapezoidal rule ringing on a stiff node. The timer capacitor XCT was held at VIN by
XMTF at L 1 um, whose on-resistance gives it a time constant of a few nanoseconds, well below the
solver's step.

3. Fix
------

XMTF is drawn at L 19 um. Its time constant with XCT is then far above the step, and it still
fills the timer within a few microseconds once HOLD has fallen. The iq bench gives 132.07 uA at
ff_hot and 103.74 uA at ff_cold in ``signoff sim signoff/carlumo.toml iq --corner ff_hot,ff_cold
--schematic`` on commit c419d05.
