.. ---------------------------------------------------------------------------
.. psr_output_load.rst -- injector output loading the pass gate
.. ---------------------------------------------------------------------------

Injector output loading the pass gate
=====================================

1. Failure
----------

A version of the injector whose AC-coupled output node was biased by 100 kOhm to VSS delivered
5.6 to 7.3 pF with 8 degrees of lag at 1 MHz into a held VG on the block bench, but PSRR at 1 MHz
in the regulator was only 3 to 5 dB at ff_hot and ff_cold, against 13 dB for an ideal injection
of 6 pF there. Seen in ``signoff sim signoff/carlumo.toml psrr --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --at range=0 --at iload=50u,5m --at cl=10p,100p`` on
a scratch copy of commit d722d1c.

2. Cause and fix
----------------

The block bench holds VG at AC ground, so it cannot see a load on VG. In the regulator VG moves
with VIN, and the output node follows VG through the coupling capacitor, so the resistor to VSS
drew a current in phase with VIN, about a fifth of the injection at 1 MHz and more below it. The
output node is now held by current sources, with its resistor to VIN, which VG follows, and the
PSRR rows are judged in the regulator, never from the block bench alone.
