.. ---------------------------------------------------------------------------
.. psr_second_operating_point.rst -- injector stuck with its pair off
.. ---------------------------------------------------------------------------

Injector stuck with its pair off
================================

1. Failure
----------

With the differentiator form of the injector in the regulator, PSRR at 1 MHz was -0.5 dB, no
better than without the block, while the block bench alone gave 6 pF of injection. This was seen
in ``signoff sim signoff/carlumo.toml psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic
--at range=0,1 --at iload=50u,5m --at cl=10p,100p`` on a scratch copy of commit d722d1c.

2. Cause and fix
----------------

The output node's resistor ran to BR, the gate bias of the pair. In the regulator's operating
point the output sat at 1.77 V, the resistor lifted BR to 1.52 V, and the pair, with its gates
that high, carried nothing, which kept the output device off and the output high. The resistor
now runs to VIN, which no bias of the block depends on, and the block bench checks that its
output node sits at least 0.1 V below VIN.
