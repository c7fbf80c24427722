.. ---------------------------------------------------------------------------
.. line_step_dip.rst -- output dip on a falling input step
.. ---------------------------------------------------------------------------

Output dip on a falling input step
==================================

1. Failure
----------

When the input falls from 1.98 to 1.6 V in 1 us at 5 mA and 10 pF, the output dips by more than
10% at the slow corners: 183.4 mV (14.1%) at ss_cold and 150.7 mV (11.6%) at ss_hot on the
extracted core, in ``signoff sim signoff/carlumo.toml curves --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3`` of ``make datasheet`` on commit 9e870a3. It recovers to
1% within 2.8 us. No row of the specification limits a line transient; the datasheet gives the
curve and the figures at every corner.

2. Cause
--------

A copy of the curves deck that also wrote VG, V1 and VF ran on the schematic at ss_cold (sources
of commit 034d30e). Over the 1 us edge the gate drive of the pass device stays between 1.12 and
1.15 V, because the PMOS mirror of the second stage makes VG follow VIN: VG falls 0.41 V with it.
The pass current therefore holds its 5 mA, and what pulls VOUT down is capacitive. The inner
Miller capacitor Cm2 (5 pF) and the pass device's Cgd draw about 2 mA from VOUT while VG falls at
0.38 V/us, against 10 pF of load and Cm1, and V1 falls 80 mV and Mf loses its current as its gate
lags VIN through RB. VOUT fell to 1.151 V at the end of the edge (150 mV, 11.5%), and rose
back within 1 us once VG stopped.

3. Fix
------

None is kept. The coupling is the inner Miller loop itself: a smaller Cm2 moves the pole pair
that the loop is sized on (the design review, R10), and a second stage whose gate follows VIN
less would lose the supply rejection that R2 required. A rising step pushes VOUT up the same way,
by 29 to 45 mV. Both are given in the datasheet, section 6.3, as the behaviour of this
architecture at 10 pF.
