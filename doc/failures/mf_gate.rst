.. ---------------------------------------------------------------------------
.. mf_gate.rst -- feedforward device in strong inversion
.. ---------------------------------------------------------------------------

Feedforward device in strong inversion
======================================

1. Failure
----------

With its gate on V1, Mf ran in strong inversion, as the plan review had found. Its current could
not be held near 10 uA at ff, 1.98 V while its gmf was still large enough to place the
left-half-plane zero. Coupled through a MIM and biased at 10 uA, Mf had too little gmf to move the
loop. This was seen in the first-cut runs at tt and the slow and fast corners, in which the bias
was an ideal stand-in. The logs of those runs are not kept.

2. Cause and fix
----------------

The gate of Mf follows V1 only through the MIM, so its DC current is set from VBP. Mf was given six
bias units (28 uA at tt, about 41 uA at ff_hot, 1.98 V), which the pass device still outweighs at
light load. The 10 uA target of the plan is missed and kept as a finding of the design review.
