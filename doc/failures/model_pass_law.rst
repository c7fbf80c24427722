.. ---------------------------------------------------------------------------
.. model_pass_law.rst -- the model's pass law and the extracted injection
.. ---------------------------------------------------------------------------

The model's pass law and the extracted injection
================================================

1. Failure
----------

With the injector fitted, ``signoff sim signoff/carlumo.toml model --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at cl=100p -j 2`` on commit 1889b6b meets every PSRR row at tt
but misses model_psrr_1m with 6.96 dB (ss_hot, range B), model_psrr_agree and
model_psrr_100k_spread with 5.49 dB (ff_hot, 5 mA), model_psrr_100k_spread_b with 5.59 dB (ss_hot)
and model_psrr_10k_spread with 3.02 dB (ff_hot). model_psrr_1m also misses at ss_cold range B
(4.14 dB), ff_cold (3.16 and 3.52 dB) and ff_hot (4.97 and 5.40 dB).

2. Cause
--------

At range B, ss_hot and 5 mA the pass device has 0.2 V across it. Its sweep in the model's block
runs gives 15.3 mS of drain conductance there, and the fitted law 9.3 mS, because the law's length
modulation is linear in VSD while the device's conductance falls from 15.3 mS at 0.2 V to 3.4 mS at
0.5 V. Once the injection holds VG to VIN, that conductance sets PSRR, so the model is 6 dB
optimistic at 1 MHz (15.5 against 8.5 dB). At 5 mA the law's drain conductance is 27 to 41% off at
the operating VSD of every corner and range except range A at ss_hot (+7%), too high from 0.3 V up
and too low at 0.2 V.

At ff_hot and 50 uA the model agrees with the schematic transistors within 0.6 dB at 1 MHz
(``--schematic --corner ff_hot,ss_hot --at range=0,1`` on the same commit), but the extracted
regulator rejects 4 to 5 dB more than its schematic there. The card is fitted to the blocks'
schematics, so it cannot see the layout's parasitic couplings. At ff_hot and 5 mA the model is
also 2 to 4.5 dB above the schematic at 10 and 100 kHz, for a reason not found.

3. Attempts
-----------

Both attempts refitted the pass device's sweep of the model's block runs of commit 1889b6b, the
weighting at every corner and the velocity term at tt, ss_hot and ff_hot, and compared the law's current, drain conductance and transconductance at the
operating points of both ranges and 50 uA, 500 uA and 5 mA.

Weighting twenty times more the points from 0.15 V below range B's VSD to 0.25 V above range A's
brought the drain conductance at 5 mA to -30% at ss_hot, 0.2 V, and to +13% at ff_hot, but made it
+51% at ss_cold, 0.3 V. A velocity-saturation term, the current divided by one plus the channel's
voltage drop over a fitted voltage, was driven to its upper bound at tt and ss_hot and changed no
figure by more than 1% at tt, ss_hot and ff_hot. Neither was kept.

4. Fix
------

The pass law is now held to the device's current, gm and gds within 30 uA to 8 mA and 50 mV of
both ranges' operating VSD, with the rest of the sweep weighted 0.05. At range B, ss_hot and
5 mA its gds is then 16% low instead of 40%, and at ff_hot and 5 mA its ratio of gds to gm is
within 4% of the device's. The refit alone moved the ff_hot, 5 mA case of the schematic by 1 dB
at 100 kHz, and the rest of the error came from the supply paths of the second stage and the
bias core, and at 1 MHz from the wiring of the extracted core. These are described in the note
"The model's supply paths at the operating point", whose fixes meet every model PSRR row.
