.. ---------------------------------------------------------------------------
.. enable_peak.rst -- output peak after EN rises
.. ---------------------------------------------------------------------------

Output peak after EN rises
==========================

1. Failure
----------

After EN rose with the supply and reference present, the output peaked 3.24% above the target at
ff_hot, 100 pF and no external load at range A on the extracted cells (3.53% on the schematic),
against the project row's 3%. Every other case of the row stayed within 2.9%. This was seen in
``signoff sim signoff/carlumo.toml enable --corner ff_hot,tt,ss_cold --at iload=0,50u --at
cl=10p,100p --at range=0,1`` on commit 552094d with the low-threshold enable chain in place.

2. Cause
--------

A scratch deck of the enable run that also wrote V1, VG, VF, VD and the currents of Mf, the bleeder
and the pass device ran on the schematic at ff_hot with no external load. V1 is held at VSS while
EN is low, so after the edge the first stage starts at its low rail and the V1 clamp lifts it to
its floor. From there the second-stage sink discharges VG through Cm2, and VOUT rises at about
0.45 V/us. The pass device still carried 87 uA at the peak against 76 uA of bleeder, sink and
divider, because V1 had to climb from the clamp's floor to its operating point before the pass
device was turned back.

3. Fix
------

The clamp's bias XMCB was raised from a quarter to half a bias unit, so that the clamp holds V1
closer to its operating point. On the schematic the peak at ff_hot fell from 3.53 to 2.82% at
three eighths of a unit and to 2.32% at half a unit, while the undershoot of the load step rose from
153 to 163 and 174 mV at ss_hot (limit 250 mV), the phase margin stayed at least 57.8 degrees and
the start-up peak at most 1.8%. Half a unit is kept. On the extracted cells the worst peak of the
row is 2.05% (ff_hot, 100 pF, no external load, range A).
