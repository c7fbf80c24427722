.. ---------------------------------------------------------------------------
.. psr_loop_fit.rst -- loop fit short of one pole-zero pair
.. ---------------------------------------------------------------------------

Loop fit short of one pole-zero pair
====================================

1. Failure
----------

With carlumo_psr in the core, the loop bench gave no figures at ss_hot, 5 mA, 10 pF, range B,
because its pole-zero fit was 18.6% off the loop gain (limit 15%), in ``signoff sim
signoff/carlumo.toml loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`` on the sources
of commit d722d1c with the block added. The loop itself was sound there (59.7 degrees, one
crossing, 44.9 dB of gain margin).

2. Cause and fix
----------------

The injector's 4 pF from VG to its output node, whose own impedance rolls off with frequency,
adds a pole-zero pair to the loop below the crossover, which the fit of four zeros and six poles
could not follow. With five zeros and seven poles the worst fit error over the 40 cases of the
loop rows is 5.2%.
