.. ---------------------------------------------------------------------------
.. budget_servo_slew.rst -- amplifier budget bench not settled
.. ---------------------------------------------------------------------------

Amplifier budget bench not settled
==================================

1. Failure
----------

With a run of 100 us, 2 of 10 samples of the budget_ea bench failed at ss_cold on the schematic,
because the servoed input still moved 0.2 mV over the last 20 us. This was seen in ``signoff sim
signoff/carlumo.toml budget budget_ea budget_div --corner ss_cold --samples 10 --schematic -j 3``
on the first version of the bench, before it was committed. The logs of that run are not kept.

2. Cause and fix
----------------

While VG sits at a rail the integrator's current is bounded, so it slews only about 0.14 mV of
input a microsecond. Starting at 30 us, it could not reach input offsets above about 10 mV by the
end of the run. The run now lasts 400 us, which reaches about 50 mV, and every sample of the
runs at ss_cold and ss_hot settles.
