.. ---------------------------------------------------------------------------
.. psr_servo_resonance.rst -- output servo ringing with the coupling capacitor
.. ---------------------------------------------------------------------------

Output servo ringing with the coupling capacitor
================================================

1. Failure
----------

The block bench gave an injection that peaked 2 to 3.6 times above its 1 MHz value between 1 and
3 MHz and lagged by up to 180 degrees, in ``signoff sim signoff/carlumo.toml psr_block --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`` on a scratch copy of commit d722d1c. The output's
mirror also carried 3.6 times its design current at tt and 6.5 times at ff_hot.

2. Cause and fix
----------------

The output node was held by an NMOS whose gate followed the node through 460 kOhm and 0.5 pF.
Such a device looks like an inductor of RC over gm (2.3 mH), which rang with the 8 pF coupling
capacitor near 1.2 MHz. The output is now held by a plain current source and a resistor. The
mirror devices were 0.15 um long, and the output's drain sat 0.5 V further from its source than
the diode's, so channel-length modulation set the ratio; the mirror is now 0.35 um long.
