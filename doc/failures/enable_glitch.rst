.. ---------------------------------------------------------------------------
.. enable_glitch.rst -- output lifted by a short EN low pulse
.. ---------------------------------------------------------------------------

Output lifted by a short EN low pulse
=====================================

1. Failure
----------

A low pulse of 50 ns on EN, with no external load and 10 pF, lifted the output to 1.3922 V at tt
and range A (7.1% above the target) on the schematic, and a pulse of 200 ns lifted it to 1.5788 V
at ss_cold (21.4%), 13.7% at range B and 10.8% at ss_hot. ff_hot stayed within 1.8%. This was seen
in ``signoff sim signoff/carlumo.toml glitch --corner tt,ss_cold,ss_hot,ff_hot --schematic --at
iload=0 --at cl=10p --at range=0,1`` with the glitch testbench run on the circuit of commit
d722d1c. The extracted regulator of that commit reaches 20.5% at ss_cold (design review, fifth
round, R45).

2. Cause
--------

The same run wrote V1, VG, VF, VD, ENI and VBN. Within the 50 ns the discharge device pulls VOUT
to 0.8 V, XMEV pulls V1 to VSS, and Cc drags VF from 0.80 to 0.45 V. XMED lifts VD to VIN only
while EN is low, so VD is back at its diode level about 100 ns after EN returns, while VF still
stands 0.35 V below it and recovers only through RB, with a time constant of about 3.4 us. Mf
then carries several times its bias current and charges VOUT past the target before the loop can
turn it back.

3. Fix
------

A transmission gate (XMHN, XMHP) across RB ties VF to VD while HOLD is high, so that Cc can no
longer move VF, and while EN is low XMED holds both at VIN and Mf off. HOLD comes from a timer in
carlumo_ctl. ENB empties its 0.72 pF capacitor through XMTR within a few nanoseconds, so every
pulse that reaches ENB restarts the full count, and two PMOS at L 19 um on VBP refill it only once
the bias core has restarted. No pulse is filtered, so every pulse that reaches the inverters is a
complete power-down. When the timer crosses the threshold of its inverter, HOLD falls and XMTF
snaps the timer full.

Over every corner, both ranges, no external load and 50 uA, 10 and 100 pF and the five widths of
the row, HOLD falls 11.9 to 24.3 us after EN returns, while V1 is back within 5 mV of its
operating point by 10.6 us at the latest (ss_cold, range B, 100 pF), so the hold lasts at least
1.5 times as long as V1 needs. In the same runs the worst peak is 2.48% above the target (ff_hot,
range A, no external load, 100 pF), which is the enable peak of that case. The enable peak itself
rose from 2.32 to 2.48% there, because the feedforward is held during the enable as well. These
figures come from ``signoff sim signoff/carlumo.toml glitch --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`` on commit c419d05, with V1 and HOLD written by
the run.

Pulses shorter than the row's 50 ns were also run at ff_hot, range A, no external load and
100 pF, where the peak is highest. With 10 ns edges a pulse of 15 ns peaks at 2.54% and one of
10 ns at 2.68%, but one of 5 ns, which only touches 0 V at its tip, reaches 3.17%. It reaches ENB
and restarts the hold, while V1 dips only to 0.57 V and the bias core keeps running, so the output
dips by 50 mV and the loop, which runs without the feedforward of Mf while HOLD is high, recovers
with a peak of 37 mV. This was seen in ``signoff sim signoff/carlumo.toml glitch --corner ff_hot
--schematic --at iload=0 --at cl=100p --at range=0 --at w1=5n,15n --at w2=30n --at w3=100n`` on
commit c419d05. No row holds these widths, and the case is left open.
