.. ---------------------------------------------------------------------------
.. psr_band_noise.rst -- supply rejection over the band against output noise
.. ---------------------------------------------------------------------------

Supply rejection over the band against output noise
===================================================

1. Failure
----------

No sizing of the flipped-follower injector tried within about 20 uA met both the band row (PSRR
from 100 kHz to 10 MHz, at least 1 dB) and the noise row (10 Hz to 1 MHz at 5 mA and 100 pF, at
most 175 uVrms at tt and ss_hot) together with the undershoot, the phase margin goal and the
light-load line step. The attempts, each with ``signoff sim signoff/carlumo.toml psrr``,
``noise``, ``psr_block``, ``loadstep`` and ``iq`` at their rows' corners on the schematic, on
the sources of commit d722d1c with the block added, are listed in the following table.

=======================================================  =========  ========  =======  ===========  ========
Injector                                                 band (dB)  noise     corner   undershoot   added iq
=======================================================  =========  ========  =======  ===========  ========
sinks not degenerated, VBN filtered, 3 pF VIN to VF      2.5        199 uV    26 MHz   not run      not run 
VBN filtered, sinks through 10 kOhm, 3 pF VIN to VF      1.6        178 uV    21 MHz   not run      18.2 uA
the same, sinks through 15 kOhm                          0.45       173 uV    15 MHz   not run      13.0 uA
VF driven through 2 pF instead, 300 kOhm at Z            0.86       173 uV    21 MHz   284 mV       20.7 uA
the same, no resistor at Z (as built)                    0.32       178 uV    22 MHz   214 mV       20.4 uA
=======================================================  =========  ========  =======  ===========  ========

The band's worst is at 10 MHz, at ss_cold or ss_hot, 50 uA, 10 pF. The noise figure is the
worst of tt and ss_hot; the 3 pF capacitor from VIN to VF cost 3 degrees of phase margin and the
60 degree goal at range A.

2. Cause
--------

The block's noise reaches VG as supply ripple: the current noise of the follower's sink and of
the output's sink, divided by omega times the 6.5 pF sense capacitance. For a fixed corner that
noise falls only as the square root of the block's current, while the corner at ss sets the
band's figure at 10 MHz. The regulator's own noise is already 149 uVrms at tt and 161 uVrms at
ss_hot, which leaves the block about 70 uVrms.

3. Fix
------

None yet. The band row and the noise row at ss_hot are listed as open in signoff/pending.
Both would follow from more current in the follower's sink at a lower noise per microampere (a
longer, strongly inverted sink behind its own filtered bias), or from a budget above 20 uA.
