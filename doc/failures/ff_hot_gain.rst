.. ---------------------------------------------------------------------------
.. ff_hot_gain.rst -- low loop gain and high output at ff_hot
.. ---------------------------------------------------------------------------

Low loop gain and high output at ff_hot
=======================================

1. Failure
----------

At ff_hot the DC loop gain fell to 51 dB and VOUT rose to 1.311 V. This was seen in the first-cut
runs at tt and the slow and fast corners, in which the bias was an ideal stand-in. The logs of
those runs are not kept.

2. Cause and fix
----------------

The NMOS mirror load of the first stage ran at a VGS of 0.72 V, so the pair's drains sat high and
the pair was pushed into triode at the fast corner, where its VSG is small. The mirror and the gm2
input device, which copies it, were widened to W 6 um (gm/ID 16), which lowers their VGS.
