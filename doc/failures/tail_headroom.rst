.. ---------------------------------------------------------------------------
.. tail_headroom.rst -- tail headroom of the lvt pair
.. ---------------------------------------------------------------------------

Tail headroom of the lvt pair
=============================

1. Failure
----------

With an lvt pair of W 4 um and L 4 um the tail kept only 0.1 V at ss_cold, 1.6 V, below its
saturation voltage plus 50 mV. This was seen in the first-cut runs at tt and the slow and fast
corners, in which the bias was an ideal stand-in. The logs of those runs are not kept.

2. Cause and fix
----------------

The long, narrow pair ran at low gm/ID and so at a high VSG. The pair was made W 16 um and L 2 um
(gm/ID 11), which leaves the tail 0.3 V and keeps the gate area for offset.
