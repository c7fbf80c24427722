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

No fix is made yet, and both rows stand in the pending list. An allowance of 18 mV at 3 sigma,
with the mean near 1 mV, leaves about 2.2 mV of input sigma in all. The pair must therefore grow
to at least twice its present area (64 um2 a side, for example w = 32 um at l = 2 um), and the
mirror with it, in the schematic and in the layout script. The larger gates load VFB, VREF and
V1, so the loop, start-up and load-step rows must be run again after the change.
