.. ---------------------------------------------------------------------------
.. psr_follower_headroom.rst -- sense follower in triode at ff_hot
.. ---------------------------------------------------------------------------

Sense follower in triode at ff_hot
==================================

1. Failure
----------

The flipped-follower injector reached its corner at 15 MHz at tt but at 5 MHz at ff_hot and
sometimes ss_hot, in ``signoff sim signoff/carlumo.toml psr_block --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`` on a scratch copy of commit d722d1c.

2. Cause and fix
----------------

The follower's gate bias BR came from a regular PMOS diode 1 um long, 2 um wide. At ff_hot its VSG
grew to 1.0 V while the lvt follower's shrank to 0.2 V, so X sat 0.8 V below VIN and only 40 mV
above the follower's drain: the follower was in triode and the loop had little gain. BR now
comes from an lvt diode in strong inversion (0.42 by 1 um), whose threshold tracks the
follower's, which leaves the follower 0.3 V or more at every corner and put the corner of the block
as built at 21.7 MHz at ss_cold and 32.6 MHz at ff_hot.
