.. ---------------------------------------------------------------------------
.. pin_current_ringing.rst -- pin current judged unsettled by solver ringing
.. ---------------------------------------------------------------------------

Pin current judged unsettled by solver ringing
==============================================

1. Failure
----------

The first post of the pins bench gave no figure at any corner, because the current into EN spread
by 5 to 50 nA within the last 5 us at 0.3 VIN, more than its 1% or 1 nA. This was seen in
``signoff sim signoff/carlumo.toml pins --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic``
before the post was committed.

2. Cause
--------

At tt the current alternated between 0.164 and 0.213 uA at every step, with a steady mean of
0.189 uA. The pin is driven by an ideal source into the pull-down's long gate and channel, and the
solver rings on that current, as it did on the off current (see the note on the off current judged
unsettled by solver noise).

3. Fix
------

The post judges the mean of the current over the last 5 us at each level against the mean over the
5 us before, within 1% or 1 nA, as the shutdown post does, and tests cover a creeping current,
which must fail.
