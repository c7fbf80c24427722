.. ---------------------------------------------------------------------------
.. startup_vf_lag.rst -- power-up peak from the lag of Mf's gate
.. ---------------------------------------------------------------------------

Power-up peak from the lag of Mf's gate
=======================================

1. Failure
----------

The power-up peak, which a project row holds within 3% above the target at 50 uA and with no
external load, reached 1.3909 V (6.6% over the final output) at ff_hot, 10 pF and no external
load, 1.3572 V (4.1%) at 50 uA, and 6.1% at range B, on the extracted cells after the supply
ramp of the startup bench with EN tied to VIN. tt peaked at most 1.5%. This was seen in
``signoff sim signoff/carlumo.toml startup --corner ff_hot,tt --at range=0,1 --at iload=0,50u
--at cl=10p,100p`` on commit a0fa5b5.

2. Cause
--------

A scratch deck that also wrote V1, VG, VF, VD and the drain currents of Mf, the bleeder and the
pass device ran on the schematic at ff_hot with no external load. The peak comes at the end of
the ramp, with the pass device off (2 uA) and VG within 45 mV of VIN. VD follows VIN through
its diode, but VF follows VD only through RB, with Cc and the gate of Mf on it, about 2.6 us.
At 0.2 V/us of ramp VF stood 0.11 V below VD, so Mf carried 147 uA against 41 uA at rest, and
VOUT rose until the bleeder, the minimum-load sink and the divider took as much.

3. Fix
------

Cx, a 0.8 pF MIM from VF to VIN, carries VF along with the supply. On the schematic at ff_hot and
10 pF the peak fell to 2.0% over the final output with no external load and 2.1% at 50 uA,
while the phase margin fell from 65.6 to 63.0 degrees and the gain margin from 27.4 to 25.3 dB
(ff_hot, 50 uA, 100 pF), and PSRR at 100 kHz rose by about 2 dB at the slow corners. A
capacitor of 1.8 pF gave 2.1 to 2.2% at a cost of 2 more degrees, so 0.8 pF is kept. On the
extracted cells the largest peak over every corner, both ranges, 0 and 50 uA and 10 and 100 pF is
2.4% over the final output (ff_hot, range A, 100 pF, no external load), in the same startup runs
on commit 552094d.
