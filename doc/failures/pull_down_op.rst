.. ---------------------------------------------------------------------------
.. pull_down_op.rst -- operating point lost with the pin pull-downs at L 20
.. ---------------------------------------------------------------------------

Operating point lost with the pin pull-downs at L 20
====================================================

1. Failure
----------

With the first carlumo_ctl, whose pull-downs on EN and RANGE were nfet_01v8 at W 0.42 um and
L 20 um, every reg run at ss_hot failed its operating point at the start of the supply ramp
(``Transient op failed, timestep too small``, every node at NaN after gmin and source stepping),
at both ranges and both loads, on the schematic. The other corners ran. This was seen in
``signoff sim signoff/carlumo.toml reg --corner tt,ss_hot,ff_hot --schematic --at range=1``.

2. Cause
--------

Scratch copies of the project were run at ss_hot, 50 uA and 1.6 V with one part taken out at a
time. The bias, second stage, Mf and divider as they stood before the enable ran; carlumo_ctl
without its inverters still failed, and carlumo_ctl without its two pull-downs ran. The same
device at L 8, 10 and 15 um runs. Why the kit's model of this size gives no operating point at
ss and 95 C was not traced further.

3. Fix
------

Both pull-downs are drawn at L 15 um, which still draws only a few microamperes from a driven pin.

The twelve-device stacks that later replaced these pull-downs failed the same way at L 20 um, at
ss_cold as well as ss_hot, and are drawn at L 19 um (see the note on the current drawn at legal
pin levels).
