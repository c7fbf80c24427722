.. ---------------------------------------------------------------------------
.. startup_ff_hot.rst -- start-up overshoot through Mf at ff_hot
.. ---------------------------------------------------------------------------

Start-up overshoot through Mf at ff_hot
=======================================

1. Failure
----------

After a 10 us supply ramp at ff_hot and 50 uA, VOUT peaked at 1.413 V with 100 pF and 1.422 V
with 10 pF (8.5 and 9.2% over the final 1.302 V) and settled at 13.0 us. Every other corner and
load peaked at most 1.9% over. This was seen in ``signoff sim signoff/carlumo.toml startup
--schematic -j 2`` on commit b1b3197, and is the open case of the design review, R11. The
corner crossing ff_hot_high_rc peaked at 1.483 V (13.9%) in ``signoff sim
signoff/crossings/carlumo_crossings.toml startup --schematic --at iload=50u,5m --at cl=10p,100p``
on the same commit.

2. Cause
--------

At ff_hot the bias settles early (VBN within 1% at 7.5 us, VIN 1.49 V), so VOUT first reaches 1.3 V
at 8.1 us while VIN still has 0.37 V to rise. From then on the loop regulates on a ramping supply.
VD follows VIN through the diode of Mf, but VF follows VD only through RB, while Cc ties it to V1,
which rose only 0.21 V while VIN rose 0.37 V. VF therefore falls behind VD by RB times the current
that Cc needs to follow the ramp, and Mf gets that lag on top of the VSG of its diode. Its current
grows from 41 uA to 122 uA. The loop can only offset it by turning the pass device off, and once VG
is within 40 mV of VIN it has nothing left. Mf alone then outruns the 50 uA load, the 56 uA of the
minimum-load sink XMK and about 6 uA of the divider, and VOUT rises with VIN until the end of the
ramp.

The following figures are from a copy of the run deck (ff_hot, 50 uA, 100 pF) that also wrote
VG, V1, VD, VF, CLAMP, VIN and the drain currents of the pass device, Mf and XMK.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 12 12 12

   * - Time (us)
     - VIN (V)
     - VOUT (V)
     - VG (V)
     - V1 (V)
     - VD - VF (mV)
     - Pass (uA)
     - Mf (uA)
   * - 8.1
     - 1.608
     - 1.303
     - 1.181
     - 0.649
     - 7.6
     - 101.6
     - 41.0
   * - 9.0
     - 1.782
     - 1.326
     - 1.588
     - 0.723
     - 80.5
     - 8.7
     - 104.1
   * - 10.0
     - 1.980
     - 1.408
     - 1.943
     - 0.862
     - 92.2
     - 1.7
     - 122.1
   * - 12.0
     - 1.980
     - 1.340
     - 1.936
     - 0.794
     - 78.9
     - 2.1
     - 106.6
   * - 40.0
     - 1.980
     - 1.302
     - 1.654
     - 0.657
     - 0.0
     - 70.4
     - 41.1

After the ramp VOUT falls slowly, because V1 follows it down through Cm1 and holds VF low through
Cc, so Mf stays near 107 uA until about 14 us. The other paths were ruled out on the same copy. The
clamp stays off (CLAMP below 35 mV, no current in XMCL after 9 us). Cm2 and Cm1 carry at most 3.3
uA and 0.5 uA into VOUT after 9 us, estimated from their nominal values. With RB shorted, so that
VF follows VD, the peak fell to 1.345 V at 8.35 us, and with Mf held off (gate on VIN) to 1.331 V.
The other corners escape because VOUT comes within 1% of its target only at the end of the ramp
(ff_cold at 9.5 us) or after it (tt, ss_cold, ss_hot). The crossing with high passives is worse
because RB and Cc are larger there.

3. Attempts
-----------

Single runs of the startup deck at ff_hot, 50 uA on scratch copies of commit b1b3197 first
scanned RB (0.6 and 0.9 MOhm), Cc (1.2 pF), Mf (four and five diodes), a MIM from VF to VIN
(0.3 to 0.9 pF) and that MIM with Mf at four or five diodes. Their logs are not kept. The three
recorded attempts are listed in the following table. Each ran on a copy of commit b1b3197, and
the zero and pole come from the loop bench at tt, 50 uA, 100 pF (``signoff sim
signoff/carlumo.toml loop --corner tt --schematic``), where the circuit as it stands has the
left-half-plane zero at 2.48 MHz, 1.86 times the 1.33 MHz pole pair.

.. list-table::
   :header-rows: 1
   :widths: 6 28 46 20

   * - Attempt
     - Change
     - Figures that decided it
     - Verdict
   * - 1
     - Minimum-load sink XMK from eight to twelve units (W 16 to 24 um, nf 8 to 12).
     - Peak 1.410 V at 100 pF and 1.418 V at 10 pF in the startup bench at ff_hot. The loop
       regulates earlier on the ramp and Mf reaches 150 uA. Iq 94.4 uA at tt.
     - dropped
   * - 2
     - MIM of 0.45 pF (W 15 um, L 15 um) from VF to VIN in carlumo_comp.
     - Peak 1.354 V at 100 pF and 1.358 V at 10 pF. Phase margin at least 61.2 degrees (62.9
       before), gain margin 15.5 dB (17.3), PSRR at 100 kHz 24.0 dB (23.3), undershoot
       168.7 mV. The zero moved to 2.85 MHz, 2.18 times the 1.31 MHz pole pair.
     - dropped: the zero leaves twice the pole pair (the design review, R10)
   * - 3
     - Mf at three diodes (XMF W 84 um, nf 6 to W 42 um, nf 3).
     - Peak 1.345 V at 100 pF and 1.349 V at 10 pF, every row held on the schematic (``signoff
       sim signoff/carlumo.toml reg loop psrr dropout loadstep startup biasstart iq
       --schematic -j 2``), with the gain margin down from 17.3 to 13.9 dB at ff_hot, 50 uA,
       100 pF. Mf falls from 41 to 20.5 uA at ff_hot. The zero moved to 2.7 times the pole
       pair.
     - dropped: the zero leaves twice the pole pair (the design review, R10)

4. Status
---------

The circuit is kept as it was. Both fixes that bring the peak under 5% weaken the feedforward,
which the design review (R10) requires to place its zero within twice the pole pair, and the
start-up row, which judges settling and not the peak, holds with the overshoot (13.0 us at
ff_hot, 50 uA). The peak of 8.5 to 9.2% at ff_hot, 50 uA stays an open finding of the design
review. A bias of Mf whose gate follows VIN during the ramp without a slow RB, for example a
second, faster path from VD to VF that stays out of the loop at its crossover, was not tried.

5. Later fix
------------

The peak was reduced once the model, the error budget and the datasheet stood, by a bleeder XMB
from VOUT with its gate on V1, which leaves the feedforward and its zero in place. Its attempts
and figures are in the note on the start-up overshoot with no external load. At ff_hot, 50 uA,
the extracted peak fell to 4.4% (``signoff sim signoff/carlumo.toml startup`` on commit
628c765).
