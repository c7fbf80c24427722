.. ---------------------------------------------------------------------------
.. startup_no_load.rst -- start-up overshoot with no external load
.. ---------------------------------------------------------------------------

Start-up overshoot with no external load
========================================

1. Failure
----------

After the 10 us supply ramp of the start-up row with no external load at all (the slice
unpowered), the output peaked at 1.6096 V with 10 pF and 1.5454 V with 100 pF at ff_hot (23.4
and 18.5% over its final value) on the extracted core, and took 25 us to settle. The other
corners peaked at most 2.5% over. This was seen in the curves run of ``make datasheet`` on commit
9e870a3. The crossing ff_hot_high_rc, 50 uA, 10 pF, peaked at 1.557 V (19.5%) in ``make
crossings`` of the same run.

2. Cause
--------

A copy of the curves deck that also wrote V1, VG, VF, VD and the current of Mf ran on the
schematic at ff_hot (sources of commit 9e870a3). At the end of the ramp V1 stands at 0.94 V, its
upper rail, against 0.70 V in regulation, and VG is within 30 mV of VIN, so the pass device is
off. Mf still carries 62 to 67 uA, while the minimum-load sink and the divider take about 62 uA,
so almost nothing discharges VOUT. As V1 comes down with VOUT, Cc drags VF 30 to 35 mV below its
diode through RB, which keeps Mf at its raised current: VOUT fell only 0.25 V in 10 us. The
larger input pair that holds the offset budget raised the peak at ff_hot, 50 uA, from 9.2 to 13.6%
on the schematic (see the note on the first-stage offset).

3. Attempts and fix
-------------------

Each attempt ran the power-up without load and the startup bench at ff_hot on the schematic
through scratch copies of the project; their logs are not kept.

.. list-table::
   :header-rows: 1
   :widths: 6 40 40 14

   * - No.
     - Change
     - Result
     - Verdict
   * - 1
     - Minimum-load sink XMK from eight to twelve units.
     - Peak without load 1.596 V (1.620 V before), 13.2% at 50 uA. Mf rises to 89 uA, because
       V1 comes down faster and drags VF further. Iq 94.4 uA at tt.
     - dropped
   * - 2
     - A bleeder XMB from VOUT to VSS with its gate on V1, W 1 um, L 2 um, in carlumo_comp.
     - Peak without load 1.585 V, 12.6% at 50 uA.
     - too small
   * - 3
     - The same bleeder at W 6, 12 and 24 um.
     - Peak without load 1.480, 1.424 and 1.376 V; at 50 uA 9.0, 6.7 and 4.2%. Iq at tt 81.6,
       88.7 and 102.7 uA. Phase margin at least 62.5, 63.6 and 65.1 degrees at ff_cold and
       ff_hot. PSRR at 10 and 100 kHz alike within 0.1 dB at W 12 and 24 um (tt, ss_cold, ss_hot).
     - W 16 um kept

At the operating point the bleeder is a small part of the minimum load, its gm beside Mf's adds
to the feedforward, and when V1 rises to its upper rail it outweighs Mf and brings VOUT down. At
W 16 um (two fingers of 8 um) on the extracted core, ``signoff sim signoff/carlumo.toml curves
--corner ff_hot`` on commit 628c765 gave a peak without load of 1.3954 V at 10 pF and 1.3882 V at
100 pF, and ``signoff sim signoff/carlumo.toml startup loop iq`` at every corner gave a start-up
peak of 4.4% at ff_hot, 50 uA, a least phase margin of 63.7 degrees and a quiescent current of
89.1 uA at tt (125.6 uA at ff_hot, where no row holds it). The model carries the bleeder with a
law fitted to the comp block. The figures of the datasheet run are in the datasheet, sections 4
and 6.4.
