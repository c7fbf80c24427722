.. ---------------------------------------------------------------------------
.. bias_kick_hold.rst -- bias core held by its start-up in one mismatch draw
.. ---------------------------------------------------------------------------

Bias core held by its start-up in one mismatch draw
===================================================

1. Failure
----------

In the mismatch run at ss_cold, 1.6 V and 5 mA on the extraction, sample 11 gave no output at
either range: VOUT still climbed 0.3 V over the last 20 us of the reg run, and the budget bench
of the same draw ended at 0.904 V. This was seen in ``signoff run signoff/carlumo.toml -j 5`` on
commit 88574c7, where every other sample and every nominal corner regulated. The rows
vout_mismatch, vout_mismatch_b, budget_offset, budget_ratio and budget_load gave no value.

2. Cause
--------

A copy of that sample's deck with probes, run to 300 us, showed the bias core stopped at VBN
0.586 V with VBP 0.584 V and KICK at 1.49 V: the start-up device XMS1 stayed on and joined VBP to
VBN, and the VBN that this state holds lay below the switching level of the start-up inverter
(XMS2 and XMS3) in that draw, so KICK never fell. The nominal run passes the same level, 0.589 V
from 12 to 22 us, before the core runs at 0.763 V. With its bias at a fraction of a unit the second
stage pulled VG down at about 5 mV/us, and VOUT reached 1.305 V only after 200 us. The draws
moved with the devices added in the modes and the injector, so an earlier mismatch run did not
meet this one.

3. Fix
------

XMS3, the inverter's pull-down, is now L 4 um instead of 8 um, so the inverter switches below the
level that the kick alone holds. On a scratch copy with that change, ``signoff sim
signoff/carlumo.toml reg --corner ss_cold,ss_hot --samples 30 --at iload=5m --at range=0,1 -j 4``
on the extraction gave a value in all 120 runs, ``biasstart`` at every corner and both ramps gave
at most 2.63 us (ss_cold, 10 us ramp), and ``startup`` at every corner, both ranges, three loads
and two capacitances gave at most 25.3 us and a peak of at most 2.56%.
