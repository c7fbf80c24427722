.. ---------------------------------------------------------------------------
.. model_injection_currents.rst -- the injection as bare currents into the model
.. ---------------------------------------------------------------------------

The injection as bare currents into the model
=============================================

1. Failure
----------

Without the injector the model missed every PSRR row above 10 kHz against the extracted regulator,
by up to 14.3 dB at 100 kHz and 20.5 dB at 1 MHz (ff_hot), in ``signoff sim signoff/carlumo.toml
model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at cl=100p -j 2`` on commit 820a715.

The first fit gave the model only the injected currents, each a capacitance from VIN behind a
first-order corner, applied straight into VG and VF. A single capacitance and corner fitted to
the block alone (VG and VF held, drive on VIN) was 12 to 29% off its currents from 100 kHz to
10 MHz at tt and ss_hot, because the current into VG rises from 4.1 pF at 10 kHz to 6.7 pF above
300 kHz, and the current into VF falls from 2.0 to 1.7 pF. With a low-frequency shelf added to each
current the fit came within 3% from 10 kHz to 5 MHz, but the model bench at tt on commit 820a715
with that card still gave 7.4 dB of error at 100 kHz and 5.3 dB at 1 MHz (model 27.4 dB against
34.6 dB at 100 kHz, 500 uA).

2. Cause
--------

Run with the injection into VG alone, the same card gave 34.5 dB at 100 kHz and 500 uA, and with
the injection into VF alone 26.6 dB, below the 29.3 dB of no injection at all. A fixture that drives
VG and VF of the block with VIN held showed why. The block's output node Z reaches VG through 4 pF
and is held to VIN by about 2.2 uS, so VG sees 4 pF below 80 kHz and a conductance above it. Z2
reaches VF through 2 pF and is held by 2.7 uS, so VF sees 2 pF below 200 kHz, as much as Cc. The
bare current drove a VF without that 2 pF, so it moved VF further than the block does in the
circuit.

3. Fix
------

The model now carries each output as the block has it: the sensed slope copied into a node that
is held to VIN by a conductance, with a small capacitance to VSS, and a capacitor to the gate. The
fit takes the currents into held gates and the admittance at each gate from three copies of the
block in the model's block testbench, and agrees with them within 1.8 to 4.8% over the corners.
The model bench of commit 1889b6b gives at tt at most 0.98 dB at 10 kHz, 1.51 dB at 100 kHz and
2.58 dB at 1 MHz. The corners that still miss are described in the note "The model's pass law and
the extracted injection".
