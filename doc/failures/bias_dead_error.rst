.. ---------------------------------------------------------------------------
.. bias_dead_error.rst -- a dead bias core gave no figure
.. ---------------------------------------------------------------------------

A dead bias core gave no figure
===============================

1. Failure
----------

In the ``.ci/run`` of commit d791158 the planted start-up fault was not caught. With the start-up
device off, the biasstart post script stopped with an error ("the ramp run ends at 0.000 uA, below
90% of the forced-on 5.003 uA" at tt), so 9 of the 10 runs of bias_start gave no value. signoff
counts a fault as caught only when a row goes from met to missed, not to unmeasured, so the fault
check failed and the verdict was SIGNOFF FAIL.

2. Cause and fix
----------------

A core that never starts has a settling time, only not a finite one inside the run: it is at least
the whole window that the run watches after the ramp. The post script now prints that window
(70 us in the bench) as ``settle_us``, says on its error stream that it is a lower bound, and
fails when the window is shorter than 60 us, so the bound always lies above the 40 us limit. An
infinite figure is not an option, because signoff reads only finite numbers. The run of 363484b
caught the fault: bias_start read 70 us at the nine corners and ramps where the core stayed off.
