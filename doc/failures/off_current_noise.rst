.. ---------------------------------------------------------------------------
.. off_current_noise.rst -- off current judged unsettled by solver noise
.. ---------------------------------------------------------------------------

Off current judged unsettled by solver noise
============================================

1. Failure
----------

The shutdown bench gave no figure at tt and ff_cold, and later at ss_hot, because its post found
the input current still moving by 1.07 to 1.2 nA over the last 20 us, more than its 1 nA. This was
seen in ``signoff sim signoff/carlumo.toml shutdown --schematic`` on commit 552094d. A 1 ms run
failed the same way at ff_cold.

2. Cause
--------

The input current of the 1 ms run at ff_cold, read over windows of 20 us at 0.5, 0.9, 0.95 and
0.98 ms, spread over 72.6 to 75.0 nA in each window, while the means of the windows agreed within
3 pA at 73.77 nA. The spread is the solver's own noise on a current of tens of nanoamperes, which
the check took as movement because it compared the extremes of the span.

3. Fix
------

The off current is now judged by the drift of its mean: the mean over the last 5 us must lie within
0.1% or 1 nA of the mean over the 5 us that end 20 us earlier (``measure.check_drift``, with tests
of noise about a steady mean, a ramp of either sign and a run too short to judge). The run stays
300 us long.
