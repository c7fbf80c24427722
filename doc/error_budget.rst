.. ---------------------------------------------------------------------------
.. error_budget.rst -- output-error budget at the slow corners
.. ---------------------------------------------------------------------------

=============================
Carlumo output-error budget
=============================

1. Terms
========

The output may move 39 mV in every mismatch sample (1.261 to 1.339 V at 1.6 V input, 5 mA, slow
corners). The architecture (section 3.3) splits this into three terms, each measured in its own
draw and held by its own row. The mismatch models are loaded only when a run has a seed, so every
term comes from a row with 30 samples, and sample N of every row has the same seed as sample N of
vout_mismatch. The terms are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 34 18 16

   * - Term
     - Measured as
     - Row and bench
     - Allowance at VOUT
   * - Offset
     - (VFB - VREF) x 13/5 at 50 uA, VREF at the pair gate
     - budget_offset, budget
     - 18 mV at 3 sigma
   * - Ratio
     - VREF x (VOUT/VFB - 13/5) at 50 uA
     - budget_ratio, budget
     - 5 mV at 3 sigma
   * - Load
     - VOUT at 50 uA less VOUT at 5 mA
     - budget_load, budget
     - 8 mV, every sample
   * - Offset, amplifier alone
     - as the offset term, with a servo around carlumo_ea
     - budget_ea_offset, budget_ea
     - 18 mV at 3 sigma
   * - Ratio, divider alone
     - as the ratio term, carlumo_div at VOUT = 1.3 V
     - budget_div_ratio, budget_div
     - 5 mV at 3 sigma

The offset and ratio terms are signed, and their rows use the statistic "3sigma", which judges
both ends of 3 sigma about the mean, so each row carries the allowance as a minimum and a maximum.
The load term is held on both sides for the same reason. The offset and ratio terms add up to
VOUT less 1.3 V at 50 uA within their product, which was 16 uV or less in every sample.

The budget bench powers the regulator up at 50 uA, steps the load to 5 mA at 100 us and reads
every figure from nets after each level has settled. The amplifier bench drives carlumo_ea from
carlumo_bias and loads it with carlumo_gm2, placed in the order of the core. An integrator moves
VFB about VREF until VG sits 0.85 V below VIN, where the regulator holds it at 50 uA, so V1 stands
at its regulating level (0.701 V at ss_cold in both, without mismatch). Moving that VG by 0.2 V
moves the offset term by 0.07 mV, as hand runs of the ss_cold deck with vsg_pass at 0.65 and
1.05 V showed.

``python -m carlumo.budget VALUES`` reads the rows from a run's spec/values.csv and prints the
budget as a Markdown table, and ``make budget`` does so for the last sign-off run. A "3sigma" row
keeps only the two ends of 3 sigma about its mean in that file, from which the mean and the sample
sigma follow. The script fails when a row has fewer than 30 samples at a corner or a value cannot
be read.

2. Results
==========

The figures below come from the ``signoff run signoff/carlumo.toml -j 7`` of ``make datasheet``
on commit 9707e75 (2026-12-25), with the regulator's core extracted and carlumo_ea, carlumo_gm2
and carlumo_div as schematics, 30 samples at each corner, as ``python -m carlumo.budget`` printed
them. They are listed in the following table, in mV at VOUT unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 14

   * - Figure
     - Allowance
     - ss_cold
     - ss_hot
   * - Offset term, mean and sigma
     -
     - +1.85, 4.42
     - +1.92, 4.28
   * - Offset term, 3 sigma about the mean
     - 18
     - -11.39 to +15.10
     - -10.92 to +14.76
   * - Ratio term, mean and sigma
     -
     - +0.12, 0.98
     - +0.44, 0.98
   * - Ratio term, 3 sigma about the mean
     - 5
     - -2.83 to +3.07
     - -2.51 to +3.39
   * - Load term, worst sample
     - 8
     - +0.09
     - +0.19
   * - Root sum of the random terms plus systematic
     - 26.7
     - 15.45
     - 15.35
   * - Predicted VOUT at 5 mA
     - 1.261 to 1.339 V
     - 1.2883 to 1.3155 V
     - 1.2890 to 1.3153 V
   * - Amplifier alone, offset term, mean and sigma
     -
     - +1.29, 4.54
     - +1.21, 4.45
   * - Divider alone, ratio term, mean and sigma
     -
     - +0.01, 0.85
     - +0.33, 0.84
   * - vout_mismatch, 3 sigma about the mean
     - 1.261 to 1.339 V
     - 1.2883 to 1.3154 V
     - 1.2891 to 1.3153 V

Every term lies within its allowance at both corners, and the prediction matches the 30 samples
of vout_mismatch, whose worst sample is 1.3136 V (+2.59 sigma). The draws of this run differ from those of
commit 628c765 (offset term 0.44 mV in mean and 4.90 mV in sigma at ss_cold), and from those of
commit a7562b8 before XCEI was added (2.01 and 3.83 mV). The devices of the enable and the range
now stand before the amplifier in the netlist, and ngspice hands out each
sample's draws in the order that it meets the devices, which most likely accounts for it; this was
not checked device by device. The offset term met its allowance only
after the first stage was changed: on commit f6c98c1 it reached 23.5 mV at ss_cold and 23.3 mV at
ss_hot at 3 sigma, with the pair's threshold mismatch thought to be its main share. The note on
the first-stage offset gives the three attempts, of which the larger NMOS mirror brought it
inside. From 30 samples the true sigma lies within 0.80 to 1.34 times the measured one at 95%
confidence, so the blocks' sigmas agree with the regulator's.

The ratio term is held at range B as well, by the rows budget_ratio_b (-3.09 to +3.59 mV at 3
sigma, worst at ss_hot) and budget_div_ratio_b (-2.73 to +3.11 mV), in the same run. The budget
script reads the rows of range A only.

3. Draws of the blocks
======================

Whether two decks draw a device alike under one seed depends on the order in which ngspice meets
the devices. The same samples were compared, on commit f6c98c1 (before the first stage changed), in
``signoff sim signoff/carlumo.toml budget budget_ea budget_div reg --corner ss_cold,ss_hot -j 3``
and in ``signoff sim signoff/carlumo.toml budget budget_ea budget_div --corner ss_cold --schematic
-j 3 --out build/signoff/budget_schematic`` on the same commit, with the results in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 30 20 40

   * - Decks compared
     - Netlist
     - Result over 30 samples
   * - budget and reg (VOUT at 5 mA)
     - extracted core
     - equal in every sample at both corners, so the budget draws the devices of vout_mismatch
   * - budget_ea and budget (offset term)
     - extracted core
     - correlation 0.05, differences up to 23 mV
   * - budget_div and budget (ratio term)
     - extracted core
     - correlation -0.19, differences up to 3.2 mV
   * - budget_ea and budget (offset term)
     - schematic
     - equal within 3.1 uV in every sample at ss_cold
   * - budget_div and budget (ratio term)
     - schematic
     - correlation -0.13

The extracted core lists its devices flat and in the extractor's order, so in a sign-off run the
blocks alone draw other devices than the regulator and compare with it in mean and sigma only.
On the schematic the amplifier bench meets carlumo_bias and carlumo_ea first, as the core does,
and draws them alike. The divider comes last in the core, after blocks that its bench does not
hold, so it never draws alike.
