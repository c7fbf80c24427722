.. ---------------------------------------------------------------------------
.. layout.rst -- drawn cells of the regulator
.. ---------------------------------------------------------------------------

Layout
======

1. Cells
--------

The regulator is drawn by ``layout/carlumo_layout.py``, which runs the kit's device generators in
Magic, places the devices with gdstk and wires them. ``make gds`` writes every cell under
``build/gds``, together with the LVS schematic of carlumo_ldo (the block hierarchy of ``spice/``
in one file) and the path report. The cells are listed in the
following table.

=============  =====================================  ===================================
Cell           Pins                                   Contents
=============  =====================================  ===================================
carlumo_bias   VIN VSS VBP VBN ENB ENI                beta multiplier, start-up, its stop
carlumo_core   VIN VOUT VREF VSS VFBO VFBI EN RANGE   carlumo_bias and every other block
carlumo_ldo    VIN VOUT VREF VSS EN RANGE             carlumo_core, VFBO strapped to VFBI
=============  =====================================  ===================================

Every terminal leaves its device on metal 2 and rises to a channel of metal-3 tracks above its
row. Nets that cross rows run on metal-4 spines. The MIM capacitors are arrays of equal square
units whose total area is the schematic's (Cm1 four units of 29 um, Cm2 four of 25 um, Cc one of
30 um, Cx one of 20 um, Cf one of 15 um, XCEI one of 10 um, the hold timer's XCT one of 19 um, and
the injector's sense capacitor four of 28.5 um, its coupling to VG four of 22.5 um, to VF four of
16 um, its bias filter four of 16 um and BR's capacitor four of 20 um), because the kit's
generator draws no MIM side above 30 um.

2. Floorplan
------------

The core is two columns of rows with the spines between them. The amplifier column stands on
carlumo_bias right of the spines, and the passive column stands left of them, with the pass
device and the VIN and VOUT pins on top and the ripple injector above the pass device, beside its
gate strap. The regions are listed in the following table, bottom to
top within each column.

==================  ===================================================================
Region              Contents
==================  ===================================================================
Bias                carlumo_bias with the devices that stop it, its K-side PMOS in their own guarded well
Pull-down rows      each pin's twelve pull-down devices, three to a row, their inner nodes on spines
Hold timer          XMTR, the timer's current source and snap device, XCT above them
Control row         the two inverters of EN, of RANGE and of the timer, XCEI above them
Mirror row          XM3 and XM4 halves about XMI, end dummies, XMS, the bleeder XMB, the V1 and CLAMP holds
Load row            tail units, second-stage mirror, XMCB, Mf beside XMFD, XMFS, the VG and VD pull-ups,
                    the hold pair of Mf's gate
Pair block          XM1 and XM2 crossed with dummies, in their guarded well on TAIL
V1 clamp            XMCS halves and XMCL, right of the first pair row
Cc, Cx and Cf       top of the amplifier column, Cx (VF to VIN) above Cc, Cf (VFBO to VOUT) on top
Spines              metal-4 spines of the nets that cross rows
RB and Cm2          RB in 26 segments under Cm2
Divider and Cm1     12 units about the split unit and the tap switches, with end dummies, under Cm1,
                    then the minimum-load sink and the discharge device
Pass device         VIN pin over its source band, VOUT pin at its drain strap
Ripple injector     sinks, follower and mirror PMOS, the resistors under the sense capacitor, and
                    the other four MIMs, above the VIN pin
==================  ===================================================================

The split unit stands in the middle of the divider's row. Its two pieces between the taps (XRMA and
XRMB, 14.19 um) and its two below TAPB (XRLA and XRLB, 26.5 um) form a pair about the middle, with a
26.5 um dummy at each end, so that each pair has its centroid on the row's own. The tap switches
XMSA and XMSB stand between the halves, at the top of the row beside the ends that carry TAPA and
TAPB. Each piece is joined to its partner through the channel below the row. EN and RANGE are pins on metal 4 at the foot of their spines, on the bottom edge beside
VREF and VSS.

No MIM lies over the pass device, because its VIN and VOUT straps fill metals 3 to 5 there.
Cm1 and Cm2 lie over the divider and RB instead, and Cc over the top of the amplifier column.

Both columns reach the spines on metal 3 from opposite sides. The script therefore raises each row
of the passive column until its channel lies clear of every channel of the amplifier column and
of the bias, so that no two tracks of different nets meet over the spines.

The load current enters at the VIN pin, crosses the pass device and leaves at the VOUT pin, all at
the top of the passive column, and never flows in a VSS wire. The amplifier and the bias take VIN
from the pin on a metal-5 strap to the VIN spine. The VOUT pin lies over the top of the upper
divider string, which it reaches by the sense straps on metals 4 and 5. The divider top, Cm1, Cm2,
Mf and the minimum-load sink all meet VOUT through the sense straps, so the drop across the drain
strap of the pass device is inside the loop. The pass device lies about 65 um from the nearest
device of the pair block.

3. Guard rings
--------------

The K-side PMOS of the bias (XMP4A to XMP4D, bulk on SRC) and the pair block (bulk on TAIL) each
share one N-well. Inside the edge of each well lies an N-tap ring on the well's own net, and
outside it a P-tap ring on VSS, both strapped in metal 1. The N-tap ring is joined to the bulk
stub of the last device of the group's first row, and the P-tap ring to the VSS spine. Every
device keeps the ring of its generator as well. The ring geometry is listed in the following
table.

=========================================  ========
Dimension                                  um
=========================================  ========
Tap width of either ring                   0.41
Device footprints to the N-tap ring        0.5
Well edge beyond the N-tap ring            0.2
Well edge to the P-tap ring                0.3
Device footprints to anything outside      2.5
=========================================  ========

VSS is the only net that taps the substrate.

4. Current paths
----------------

The script computes the resistance of three paths from its own geometry and the sheet and via
resistances in the extraction section of the kit's Magic technology file. Each must keep the
drop at 5 mA within 2 mV (``tests/test_layout.py``). The values below are from ``make gds`` on
commit 5384410.

======================================  =========  ==============
Path                                    Ohm        Drop at 5 mA
======================================  =========  ==============
VIN pin to the pass sources             0.0436     0.22 mV
pass drains to the VOUT pin             0.0924     0.46 mV
VOUT pin to the top of the divider      0.1774     0.89 mV
======================================  =========  ==============

The first and second paths end at the metal-1 fingers of the pass device. The third ends at the
contact of the top divider unit.

5. View
-------

``doc/carlumo_ldo.png`` is made by ``make png`` from the layout of commit a082341, whose layout is
that of afd2d1f. The cell is 244 um by 492 um (119780 um2 in ``signoff run
signoff/carlumo_ldo.toml`` on commit b4ee536, the same layout). The pull-down stacks, the hold
timer and eighteen more spines raised and widened it from 220 um by 377 um (83027 um2, commit
5384410); the ripple injector fills the empty corner above the pass device, so it added little to
the outline. The amplifier column is still the taller, so the outline holds an empty corner above
the injector; no compaction was tried. Before the modes the cell was 170 um by 314 um (53304 um2,
commit 628c765), and on commit d99bb95 149 um by 222 um (33080 um2), before the input pair and the
first-stage mirror grew for the offset budget and the bleeder and Cf were added.
