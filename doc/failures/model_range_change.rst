.. ---------------------------------------------------------------------------
.. model_range_change.rst -- the model changed range too fast
.. ---------------------------------------------------------------------------

The model changed range too fast
================================

1. Failure
----------

The design review, fifth round (R50), found that after a change of range the model settles 13 to
18% faster than the transistors, with up to 2.4 times their excursion. ``signoff sim
signoff/carlumo.toml model_step --corner tt --schematic --at cl=10p`` with the range change added
gave, before the fix below, settling 11.8 to 12.6% faster at no load and 5 mA, both edges, and an
excursion of 0.39% against 0.15% (to range A, 5 mA). The model's output started to move at the
edge, the transistors' about 50 ns later.

2. Cause and fix
----------------

The model took VFB as beta times VOUT, with no capacitance at the tap. The divider holds 0.45 pF
from VFB to VOUT, and the tap carries the first stage's input. Across the upper part of the
string that capacitance adds a zero to the loop, and with the tap's own capacitance it delays a
change of the ratio. The tap is now a node of the model, with the string's conductances at each
range, Cff across the upper part and Cfb at the tap. Cff and the divider's own part of Cfb are
fitted to the divider's response to VOUT, and the amplifier's input capacitance at VFB is added
to Cfb. The card at tt holds 0.68 pF for Cff and 0.25 pF for Cfb.

After the fix the same command on commit 859cc7d gives settling within 2.1 to 3.5% of the
transistors' and excursions of 0.07 to 0.46% against 0.11 to 0.46%. The PSRR agreement at 10 kHz,
100 kHz and 1 MHz is within 0.5 dB at tt.
