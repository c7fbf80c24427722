.. ---------------------------------------------------------------------------
.. switch_stub_spacing.rst -- terminal stubs of the short switches too close
.. ---------------------------------------------------------------------------

Terminal stubs of the short switches too close
==============================================

1. Failure
----------

The first carlumo_ldo with the modes failed the metal-1 and metal-2 spacing rules (m1.2, m2.2,
0.14 um) in KLayout and Magic at the tap switches XMSA and XMSB and at the pass-gate pull-up
XMEG, 3 and 6 places in KLayout and 18 and 42 in Magic. LVS matched. This was seen in ``signoff
run signoff/carlumo_ldo.toml --only drc,lvs``.

2. Cause and fix
----------------

The three devices were drawn at L 0.15 um, where the kit generator's source and drain stripes
stand closer than the 0.32 um via pads of the row's terminal stubs allow. They are now drawn at
L 0.5 um, the shortest length used elsewhere in the rows. A tap switch at W 1 um and L 0.5 um
still has a few kilohms against the 61 kOhm of its tap, and the pull-up still turns the pass
device off within half a microsecond.

3. Recurrence
-------------

The hold pair of Mf's gate (XMHN and XMHP) and the hold timer's reset XMTR were first sized at
L 0.15 um, and the first carlumo_ldo that drew them failed m1.2 and m2.2 in the same way, 3 and 6
places in KLayout and 18 and 42 in Magic, in ``signoff run signoff/carlumo_ldo.toml -j 2`` on the
working tree that became commit 4752d78. All three are now drawn and simulated at L 0.5 um. The pair
still has a few kilohms against RB's 1.2 MOhm, and the reset still empties the 0.72 pF timer
within nanoseconds. en_glitch on the extraction at ff_hot and ss_cold then gave 2.09% at worst
(ff_hot, range A, no load, 100 pF), from ``signoff sim signoff/carlumo.toml glitch --corner
ff_hot,ss_cold -j 2`` on commit 4752d78.
