.. ---------------------------------------------------------------------------
.. psr_differentiator_noise.rst -- ripple injector built as a differentiator
.. ---------------------------------------------------------------------------

Ripple injector built as a differentiator
=========================================

1. Failure
----------

The first carlumo_psr sensed the supply's slope across an RC differentiator (13 kOhm and 0.45 pF,
6 ns) and raised it to the needed 6.5 pF with a PMOS pair of gain 7 and an NMOS output device,
AC-coupled to VG. It met the PSRR rows (13.9 dB at 1 MHz at range A, 6.9 dB at range B, 2.6 dB
over the band) within 19 uA, but the output noise from 10 Hz to 1 MHz at tt, 5 mA, 100 pF rose
from 149 to 2315 uVrms, in ``signoff sim signoff/carlumo.toml noise --corner tt --schematic --at
range=0 --at iload=5m --at cl=100p`` on the sources of commit d722d1c with the block added.

2. Cause
--------

The differentiator's node carries only omega times 6 ns of the ripple (0.04 at 1 MHz), so the
input noise of the pair, its mirror and the resistor reach VG as if the supply carried 25 times
that noise. The small mirror devices (4 by 0.35 um) alone gave 1.5 mV each.

3. Fix
------

The sense capacitor now sits on a node held at VIN by a flipped voltage follower, so the whole
ripple appears across it and its current is mirrored to the output. The supply noise that the
block stands for is then the follower's own input noise, and the bias currents' noise divided by
omega times the sense capacitance (6.5 pF). The output noise fell to 217 uVrms at tt, and to
162 uVrms with the sinks degenerated and VBN filtered (178 uVrms at ss_hot, see the note on the
band and the noise).
