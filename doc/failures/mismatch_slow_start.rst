.. ---------------------------------------------------------------------------
.. mismatch_slow_start.rst -- one mismatch sample still starting at the end of the run
.. ---------------------------------------------------------------------------

One mismatch sample still starting at the end of the run
========================================================

1. Failure
----------

In the 30 mismatch samples at ss_cold, 1.6 V and 5 mA, sample 23 gave no output on the schematic
of commit a17b8b6 at either range. Its VOUT still climbed 9.5 mV/us at the end of the 100 us reg
run (1.26 V at range A, 1.28 V at range B), so the bench gave no value and the mismatch rows of both
ranges failed. This was seen in ``signoff sim signoff/carlumo.toml reg --corner ss_cold,ss_hot
--schematic --samples 30``.

2. Cause
--------

A copy of that run's deck with probes, run to 300 us, settled at 1.2998 V by 107 us. The bias ran
(VBN 0.587 V), but VG fell only about 0.7 mV/us while V1 stood at 0.48 to 0.52 V, so the second
stage discharged the pass gate with almost no current. Why it did so in this draw alone was not
traced further.

3. Fix
------

No change was made for this sample. After Cx was added and the V1 clamp was raised to half a bias
unit (notes on the power-up peak from the lag of Mf's gate and on the output peak after EN rises),
all 30 samples of both slow corners at both ranges settle within the run, on the schematic of
commit a7562b8 (1.2941 to 1.3124 V at range A, 1.3939 to 1.4127 V at range B) and on the extracted
cells of commit 8442696 (``signoff sim signoff/carlumo.toml reg --samples 30 --at iload=5m --at
vdd=1.6 --at range=0,1``). The cause is not known, so the note stays.
