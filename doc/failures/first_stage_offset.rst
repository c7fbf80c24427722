.. ---------------------------------------------------------------------------
.. first_stage_offset.rst -- first-stage offset over its budget
.. ---------------------------------------------------------------------------

First-stage offset over its budget
==================================

1. Failure
----------

The offset term of the error budget misses its 18 mV allowance at both slow corners. Over 30
samples, 3 sigma about the mean reaches 23.5 mV at ss_cold and 23.3 mV at ss_hot in the regulator
(row budget_offset, extracted core), and 25.3 and 24.9 mV in the amplifier alone (row
budget_ea_offset). This was seen in ``signoff sim signoff/carlumo.toml budget budget_ea
budget_div reg --corner ss_cold,ss_hot -j 3`` on commit f6c98c1. The output itself stays inside
the specification, because the 30 samples of vout_mismatch lie within 1.2874 to 1.3136 V.

2. Cause and fix
----------------

The input pair is pfet_01v8_lvt, which was chosen for headroom at ss_cold (see the note on the
input pair headroom). The kit gives it a threshold mismatch of 10.89 mV um, against 5.86 mV um
for pfet_01v8 and 3.36 mV um for nfet_01v8. At 32 um2 a side the pair alone gives 2.72 mV of
input sigma, which is 7.1 mV at VOUT and 21 mV at 3 sigma before the mirror adds its share. The
simulated sigma at VOUT is 7.4 to 7.5 mV in the regulator and 8.2 to 8.4 mV in the amplifier
alone, so the mirror adds about 1 to 1.7 mV of input sigma.

The estimate above took the pair for the main share, and it was wrong. Three attempts were
recorded, each on the schematic amplifier alone (``signoff sim signoff/carlumo.toml budget_ea
--corner ss_cold --samples 30``) and on the extracted regulator (the same with ``budget``):

1. The pair at three times its area (w = 48 um a side, halves of 24 um in the layout) brought
   3 sigma to 17.8 mV in the amplifier alone and left it at 23.2 mV in the regulator, with the
   sigma at VOUT only falling from 7.4 to 7.2 mV. The wider gates moved the pole at VFB so that
   the least phase margin fell to 54.5 degrees (ff_hot, 50 uA, 100 pF). A MIM of
   0.45 pF from VFB to VOUT (XCF in carlumo_div), whose zero cancels that pole, gave it back:
   62.0 degrees extracted. Sizes of 10, 12 and 15 um a side gave 58.4, 59.9 and 62.4 degrees on
   the schematic.
2. To find the share of each pair of devices, scratch copies of the amplifier alone set the
   kit's ``mult`` instance parameter to 1e6 on the mirror or on the pair. In this kit ``mult``
   divides only the mismatch term of the threshold, so those devices draw no mismatch. Sigma at
   VOUT was 5.83 mV with every device drawn, 3.31 mV with the pair alone drawn and 4.30 mV with
   the mirror alone drawn: the nfet mirror at 12 um2 a side, whose gm is larger than the pair's,
   had become the main share.
3. The mirror at four times its area and the same W/L (w = 12 um, l = 4 um, halves of 6 by
   4 um) halves its share without moving its VGS. 3 sigma is 13.1 mV in the amplifier alone
   and 14.7 mV in the regulator at ss_cold, inside 18 mV; the least phase margin is 60.6
   degrees (ff_cold, 50 uA, 100 pF, extracted), and the cell grows to 50077 um2. The second
   stage's input XMI and the clamp's XMCS keep their sizes, and so the W/L of the mirror.

The pair at twice its area with the larger mirror gave 15.1 mV in the amplifier alone, less
margin, and was not kept.

The larger pair raises the start-up peak at ff_hot, 50 uA (see the design review, F8): 13.6%
over on the schematic against 9.2% before, 11.3% with the pair at twice its area. No row limits
the peak; the start-up row holds.

In the sign-off run of ``make datasheet`` on commit 628c765, which also holds the bleeder of the
note on the start-up overshoot with no external load, the offset term lies within -14.27 to
+15.14 mV at ss_cold and -13.79 to +14.86 mV at ss_hot at 3 sigma, and in the amplifier alone
within -11.98 to +13.11 and -11.71 to +12.68 mV.
