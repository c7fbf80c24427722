.. ---------------------------------------------------------------------------
.. corner_crossings.rst -- the blocks at the crossings of the corners
.. ---------------------------------------------------------------------------

===========================
Carlumo corner crossings
===========================

1. Crossings
============

The locked corners pair slow transistors with the low supply and high resistors and capacitors,
and fast transistors with the high supply and low passives. The crossings below keep each
parameter inside the specification's ranges (1.6 to 1.98 V, -20 to 95 C) but break those
pairings. They are the corners of ``signoff/crossings/carlumo_crossings.toml``, a configuration
without rows that CI does not run, and they are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 12 24

   * - Corner
     - Process
     - VIN
     - Temperature
     - Resistors and capacitors
   * - ss_cold_low_rc
     - ss
     - 1.60 V
     - -20 C
     - low
   * - ss_hot_low_rc
     - ss
     - 1.60 V
     - 95 C
     - low
   * - ff_cold_high_rc
     - ff
     - 1.98 V
     - -20 C
     - high
   * - ff_hot_high_rc
     - ff
     - 1.98 V
     - 95 C
     - high
   * - ff_hot_low_vin
     - ff
     - 1.60 V
     - 95 C
     - low, as at the fast locked corners

Each block was run once on its shortest bench, biasstart for carlumo_bias and reg for the other
blocks, and the loop bench was added because stability is what these crossings move. The
conditions are those of the locked rows: both supply ramps for biasstart, 50 uA and 5 mA for
reg, and both loads with 10 and 100 pF for loop. The startup, psrr, loadstep, dropout and iq
benches were not run at the crossings.

2. Results
==========

The figures of this section come from ``make crossings`` on commit f5a41e0, before range B and
the enable were added, and are kept as the record of that commit. The biasstart, reg and loop
benches ran on the extracted carlumo_bias and carlumo_core, and the device figures of the oppoint
bench on the schematic, because extracted devices are renumbered. The four tables below are its
output, unchanged. The crossings of the current circuit are given in the last column of the
datasheet's electrical table, from ``make crossings`` of ``make datasheet`` on commit 9707e75, and
they replace these tables wherever the two differ.

The bias core settles within 1.8 us after either ramp at every crossing, as the following table
shows (settle_us in us, currents of the unit copy in uA).

=========  ===============  =========  =========  =======  ==========
bench      corner           case       settle_us  i_on_ua  i_final_ua
=========  ===============  =========  =========  =======  ==========
biasstart  ss_cold_low_rc   tramp=10u  1.747      5.046    5.046
biasstart  ss_cold_low_rc   tramp=1m   0          5.046    5.046
biasstart  ss_hot_low_rc    tramp=10u  0          6.737    6.737
biasstart  ss_hot_low_rc    tramp=1m   0          6.737    6.737
biasstart  ff_cold_high_rc  tramp=10u  0          3.555    3.555
biasstart  ff_cold_high_rc  tramp=1m   0          3.555    3.555
biasstart  ff_hot_high_rc   tramp=10u  0          4.652    4.652
biasstart  ff_hot_high_rc   tramp=1m   0          4.652    4.652
biasstart  ff_hot_low_vin   tramp=10u  0          6.57     6.57
biasstart  ff_hot_low_vin   tramp=1m   0          6.57     6.57
=========  ===============  =========  =========  =======  ==========

The output stays within 1.300 to 1.302 V, as the following table shows (vout in V).

=====  ===============  =========  =====
bench  corner           case       vout
=====  ===============  =========  =====
reg    ss_cold_low_rc   iload=50u  1.301
reg    ss_cold_low_rc   iload=5m   1.3
reg    ss_hot_low_rc    iload=50u  1.301
reg    ss_hot_low_rc    iload=5m   1.3
reg    ff_cold_high_rc  iload=50u  1.301
reg    ff_cold_high_rc  iload=5m   1.3
reg    ff_hot_high_rc   iload=50u  1.301
reg    ff_hot_high_rc   iload=5m   1.3
reg    ff_hot_low_vin   iload=50u  1.302
reg    ff_hot_low_vin   iload=5m   1.301
=====  ===============  =========  =====

The pass device carries at least 0.66 of the current at 50 uA, as the following table shows
(oppoint at 50 uA and the crossing's own supply, mf_ua in uA, transconductances in uS).

=======  ===============  ====  ==========  =====  ======  ======  ======
bench    corner           case  pass_share  mf_ua  gmp_us  gmf_us  gm2_us
=======  ===============  ====  ==========  =====  ======  ======  ======
oppoint  ss_cold_low_rc   -     0.7261      27.05  1314    498.1   46.5
oppoint  ss_hot_low_rc    -     0.6619      38.03  950.3   501.6   43.08
oppoint  ff_cold_high_rc  -     0.7586      19.91  1118    382.7   38.4
oppoint  ff_hot_high_rc   -     0.699       27.52  788.7   383.7   35.3
oppoint  ff_hot_low_vin   -     0.6637      36.82  896.7   491.8   43.8
=======  ===============  ====  ==========  =====  ======  ======  ======

On f5a41e0 every loop had one unity-gain crossing, a phase margin of at least 60.1 degrees and a
gain margin of at least 15.4 dB, as the following table shows (pm_deg in degrees, gm_db in dB,
ugf_hz in kHz). The datasheet's crossings on 9707e75 give less: 58.75 degrees at range A
(ss_hot_low_rc, 50 uA, 100 pF) and 54.71 degrees at range B (ss_hot_low_rc, 5 mA, 100 pF).

=====  ===============  =================  ======  =====  =========  ======
bench  corner           case               pm_deg  gm_db  crossings  ugf_hz
=====  ===============  =================  ======  =====  =========  ======
loop   ss_cold_low_rc   cl=100p iload=50u  62.57   15.75  1          527.1k
loop   ss_cold_low_rc   cl=100p iload=5m   64.96   26.18  1          500.6k
loop   ss_cold_low_rc   cl=10p iload=50u   66.76   30.47  1          495.1k
loop   ss_cold_low_rc   cl=10p iload=5m    65.09   27.79  1          499.4k
loop   ss_hot_low_rc    cl=100p iload=50u  60.06   15.45  1          513.6k
loop   ss_hot_low_rc    cl=100p iload=5m   62.91   25.58  1          481.3k
loop   ss_hot_low_rc    cl=10p iload=50u   66.24   29.49  1          474.9k
loop   ss_hot_low_rc    cl=10p iload=5m    63.1    27.31  1          480.0k
loop   ff_cold_high_rc  cl=100p iload=50u  65.08   19.97  1          302.2k
loop   ff_cold_high_rc  cl=100p iload=5m   66.68   27.77  1          296.9k
loop   ff_cold_high_rc  cl=10p iload=50u   67.38   32.71  1          291.3k
loop   ff_cold_high_rc  cl=10p iload=5m    66.74   28.77  1          296.5k
loop   ff_hot_high_rc   cl=100p iload=50u  64.18   20.02  1          285.6k
loop   ff_hot_high_rc   cl=100p iload=5m   66.22   27.34  1          282.1k
loop   ff_hot_high_rc   cl=10p iload=50u   67.57   31.69  1          273.2k
loop   ff_hot_high_rc   cl=10p iload=5m    66.31   28.5   1          281.7k
loop   ff_hot_low_vin   cl=100p iload=50u  62.73   17.29  1          446.9k
loop   ff_hot_low_vin   cl=100p iload=5m   64.82   26.5   1          427.6k
loop   ff_hot_low_vin   cl=10p iload=50u   67.65   30.66  1          420.8k
loop   ff_hot_low_vin   cl=10p iload=5m    64.97   28.12  1          426.6k
=====  ===============  =================  ======  =====  =========  ======

3. Findings
===========

No block stopped working at a crossing. The low passives raise the bias current of the beta
multiplier, which scales with 1/R, and with it the crossover (514 kHz at ss_hot_low_rc, 50 uA,
100 pF, on the extracted core). On the schematic with Cm1 at 6 pF (commit 2b672b5) the phase
margin there was 57.9 degrees, below the 60 degrees of the stretch row. Cm1 was raised to 6.7 pF
in one attempt (commit 222e9e7), which gave 60.9 degrees there on the schematic and 60.1 degrees
on the extracted core of f5a41e0, and keeps every locked row. The datasheet's crossings on
9707e75 give 58.75 degrees there, below the 60 degrees of the stretch row again, and 54.71
degrees at range B (5 mA, 100 pF). The specification's limit of 45 degrees is met at every
crossing.

The same spread of the bias current moves the current of Mf from 19.9 uA (ff_cold_high_rc) to
38.0 uA (ss_hot_low_rc) at 50 uA, inside the 18.0 to 41.1 uA of the locked corners.

The start-up peak is the one figure that the crossings make worse. At ff_hot_high_rc, 50 uA the
output rose to 1.483 V (13.9% over) in ``signoff sim signoff/crossings/carlumo_crossings.toml
startup --schematic`` on commit b1b3197, against 1.413 to 1.422 V at ff_hot, through the same lag
of the gate of Mf behind VIN during the ramp. The startup row still holds there. The cause and
the attempts are in the failure note on the start-up overshoot at ff_hot.

4. The modes at the crossings
=============================

The crossings of the benches that hold the second range are in the datasheet, from ``make
crossings`` of ``make datasheet`` on commit 9707e75, which runs reg, loop, psrr, dropout, loadstep,
startup and iq at both ranges. The benches of the enable and of the range change are not part of
``make crossings``. They were run once at every crossing on the extracted cells of commit 4ca4c26
(circuit and layout of dbb9d6c) by ``signoff sim signoff/crossings/carlumo_crossings.toml BENCH``
at the conditions of their rows, and their worst figures are listed in the following table.

==================  ========================  ========  =========  ============================================
Row                 Figure                    Limit     Worst      Where
==================  ========================  ========  =========  ============================================
shutdown_vout       shutdown.vout_peak        0.1 V     0.0632 V   ff_hot_high_rc
shutdown_iq_all     shutdown.iq_ua            50 uA     24.84 uA   ff_hot_high_rc
disable_discharge   disable.discharge_us      20 us     1.353 us   ff_hot_high_rc, range A, 100 pF
disable_peak        disable.vout_peak         1.339 V   1.3043 V   ff_hot_low_vin, no load, 10 pF
disable_peak_b      disable.vout_peak         1.442 V   1.4045 V   ff_hot_low_vin, no load, 10 pF
enable_settle       enable.settle_us          50 us     12.95 us   ff_cold_high_rc, range B, 5 mA, 100 pF
enable_peak         enable.overshoot_pct      3%        2.15%      ss_hot_low_rc, range A, no load, 100 pF
range_settle        rangestep.settle_us       20 us     0.991 us   ff_hot_high_rc, to range A, no load, 10 pF
range_excursion     rangestep.excursion_pct   3%        0.86%      ff_hot_low_vin, to range B, no load, 100 pF
==================  ========================  ========  =========  ============================================

No bench stopped working at a crossing. Before XCEI was added (commit 4bf7a12) the output through
the supply ramp with EN low reached 0.1043 V at ff_hot_high_rc, above the row's 0.1 V. The note on
the output rising through a supply ramp with EN low gives its cause and fix.
