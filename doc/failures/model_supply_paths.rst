.. ---------------------------------------------------------------------------
.. model_supply_paths.rst -- the model's supply paths at the operating point
.. ---------------------------------------------------------------------------

The model's supply paths at the operating point
===============================================

1. Failure
----------

After the injector was fitted, ``signoff sim signoff/carlumo.toml model --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at cl=100p -j 2`` on commit 1889b6b missed model_psrr_agree
with 5.49 dB (ff_hot, 5 mA), model_psrr_100k_spread_b with 5.59 dB (ss_hot), model_psrr_1m with
6.96 dB (ss_hot, range B) and model_psrr_10k_spread with 3.02 dB (ff_hot). On the schematic the
model was 2 to 4.5 dB above the transistors at ff_hot and 5 mA at 10 and 100 kHz, with no cause
found (see the note "The model's pass law and the extracted injection").

2. Cause
--------

The causes were found by comparing the ripple of V1, VG, VF and VOUT in the model and in the
schematic regulator at ff_hot (300 Hz and 100 kHz, 50 uA and 5 mA), and by running the schematic
regulator with one bias line of one block held still behind 1 GOhm and 1 F.

At 1 kHz and 50 uA the model passed 1.70 mV/V to VOUT where the transistors pass 0.23 mV/V, so
the model's supply paths at the operating point were wrong before any dynamics. Four paths were
missing or taken twice.

* The second stage's input device had a fixed VDS, although its drain sits a diode drop below
  VIN. The block's current into a held VG from VIN is 0.77 uS at ff_hot, and the model gave only
  what its mirror law carries.
* The mirror and sink laws were fitted over the whole VG sweep and gave 0.52 uS of output
  conductance at VG's operating point, where the block has 0.66 uS. With VG following VIN the
  stage's supply error is its current from VIN less that conductance (0.107 uS in the block), and
  the model had about twice that.
* The bias share that switches the stages on during a supply ramp (fitted width 0.24 V at ff_hot)
  still rose by 0.9% per volt at 1.98 V. Every branch that carries the share then followed VIN,
  which put 29 nA per volt into V1 through the first stage's output level alone, against the
  amplifier's own 3.4 nA per volt.
* The fixtures hold VBN and let VBP ride on VIN. The bias core passes 1.0% of VIN's ripple to VBN
  and lets VBP lag VIN by 1.6%. In the schematic at 1 kHz the path through the second stage's
  sink and the path through the amplifier's tail each bring 1.1 to 1.3 mV/V to VOUT and nearly
  cancel. Holding VBN of the second stage still costs 3.6 dB at 10 kHz and 50 uA, and holding
  VBP of the amplifier gains 5.2 dB at 100 kHz and 50 uA. Every other block's bias line moves
  PSRR by less than 0.4 dB.

The pass law's drain conductance, 27 to 41% off at 5 mA, is the cause given in the earlier note.
At ff_hot the extracted core also has 0.1 to 0.33 pF of wiring in parallel with Cm1, Cm2, Cc and
both injection capacitors (about 5% of each), which the card fitted to schematic blocks did not
see. That coupling is the 4 to 5 dB of extra rejection of the extraction at 1 MHz.

3. Fix
------

The changes to the model and its fit are listed in the following table.

=======================  ==================================================================
Part                     Change
=======================  ==================================================================
Input device             VDS follows VIN, and its length modulation is set so that the
                         stage's current from VIN at held VG is the block's
Mirror and sink laws     current and slope at VG's operating point taken from the sweep
Bias share               held flat from 0.1 V below the card's VIN up
Bias ripple              a copy of the amplifier driven on VBP and copies of the second
                         stage and the divider driven on VBN give the currents that the
                         bias core's ripple moves (gcm, ksn, ksk)
Pass law                 held to its current, gm and gds within 30 uA to 8 mA and 50 mV of
                         both ranges' VSD, the rest of the sweep weighted 0.05, and refused
                         beyond 40% within that band
Layout                   the extracted couplings between the core's named nets (vg, vf, v1,
                         VOUT, VIN, VSS and the injector's output nodes) added to the card's
                         capacitors, the card refused if a net is missing
=======================  ==================================================================

Each change was checked in the ff_hot, 5 mA, range A run folder of ``signoff sim
signoff/carlumo.toml model --schematic --corner ff_hot,ss_hot --at cl=100p --at range=0,1 -j 2``
on commit 1889b6b, with the card refitted there, against its transistors (43.65 dB at 100 kHz).
The model gave 48.1 dB before, 47.1 dB with the pass law alone, 43.5 dB with the input device's
VDS and the pass law, and 45.9 dB with the laws' slopes, the bias share and the bias ripple as
well. With all of them the model is within 2.4 dB of the transistors at 10 and 100 kHz, and at
1 kHz it passes 0.31 against 0.23 mV/V (50 uA) and 0.34 against 0.47 mV/V (5 mA).

``signoff sim signoff/carlumo.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at cl=100p
--at range=0,1 -j 2`` on commit 20d5ab8 then meets every model PSRR row on the extraction. The
worst case is model_psrr_agree at ff_hot, 5 mA, range A, with 2.9985 dB (model 45.2 dB,
transistors 42.3 dB at 100 kHz), which has no margin left. Above 1.5 mA the model's PSRR at
100 kHz no longer falls with the load while the transistors' does, and the model's VF follows VIN
1.8% more than the schematic's at every load. Neither was resolved.

4. Attempts not kept
--------------------

Weighting the pass law's gm and gds three times more than its current brought the ratio of gds
to gm at ff_hot and 5 mA from 4% to 2% of the device's, moved PSRR at 100 kHz by 0.1 dB and took
the band error at ss_cold to 44%. The regulator's schematic with its pass device replaced by the
model's law and capacitances agrees with its transistors within 0.2 dB at 500 uA and 5 mA, so the
pass law no longer sets the error that remains at ff_hot and 5 mA.
