.. ---------------------------------------------------------------------------
.. psr_feedforward_gate.rst -- light-load line step and the gate of Mf
.. ---------------------------------------------------------------------------

Light-load line step and the gate of Mf
=======================================

1. Failure
----------

With the injection into VG alone, the line step at 50 uA and 10 pF still left the 5% window:
11% at ss_cold (ideal injection, first-order corner at 30 MHz), 21% with the transistor injector.
A capacitor from VIN to VF brought it to 2.3% only at 3 pF (6.8% at 2 pF), and at 3 pF the phase
margin at ff_cold, 50 uA, 100 pF fell from 61.9 to 59.0 degrees, below the 60 degree goal of the
specification. Seen in ``signoff sim signoff/carlumo.toml linestep --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`` and ``... loop --corner ff_cold,ss_hot
--schematic --at range=0 --at iload=50u --at cl=100p`` on scratch copies of commit d722d1c.

2. Cause and fix
----------------

On the rising edge VF lags VIN, so Mf's VSG grows and Mf charges VOUT, which at light load
nothing takes away. The loop turns the pass device fully off, and when VF recovers through RB
VOUT falls with the pass device still off (1.15 V at ss_cold, 10 us after the edge). A capacitor
to VIN holds VF by dividing against Cc and so also weakens Mf's coupling to V1, which costs phase
margin. A second copy of the sense current (0.22 of it, about 1.5 pF of injection) now drives VF
through 2 pF; at the equivalent of 1 pF the step still reached 21%. The worst line step is 2.0%
and the phase margin at ff_cold 61.8 degrees.
