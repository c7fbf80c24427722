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
