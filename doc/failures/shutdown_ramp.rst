.. ---------------------------------------------------------------------------
.. shutdown_ramp.rst -- output rising through a supply ramp with EN low
.. ---------------------------------------------------------------------------

Output rising through a supply ramp with EN low
===============================================

1. Failure
----------

With EN held at 0 V through the 10 us supply ramp, VOUT rose to 0.182 to 0.250 V at every corner
(0.250 V at ff_hot), against the project row's 0.1 V. When EN fell from regulation, VOUT rose to
1.57 V at the slow corners, 1.75 V at tt and 1.92 V at ff_cold for about 1.5 us before it was
discharged. Both were seen on the schematic of commit a17b8b6 in ``signoff sim
signoff/carlumo.toml shutdown disable enable startup --schematic --samples 0``.

2. Cause
--------

Probes of the schematic at tt showed that below about 0.8 V of VIN the first EN inverter could not
lift ENB (0.36 V at 0.72 V of VIN), so ENI followed VIN, and the pass-gate pull-up XMEG and the
discharge device XMDS were both off. Cm2 held VG near VSS, so the pass device conducted and
charged VOUT. A later probe at ff_hot with the fix below in place showed what is left of it below
0.4 V of VIN, where the pass device still passes 3 uA at 0.17 V of gate drive. When EN fell, XMEV
pulled V1 to VSS, Cc dragged VF down by 0.43 V, and Mf carried 241 uA into VOUT until RB restored
VF, about 2.2 us later.

3. Fix
------

The inverters of carlumo_ctl, XMEG and XMDS are low-threshold devices, so that they act from early
in the ramp, before the pass device can conduct. On the schematic, with XMDS at 4 um, the peak
through the ramp fell to 0.023 V at tt, 0.065 V at ss_hot and 0.080 V at ff_hot, and with XMEG at
4 um as well to 0.053 V at ss_hot and 0.067 V at ff_hot. XMDS at 8 um gave 0.065 V at ff_hot and
was not kept. With this change, and with Cx, which the tree had gained meanwhile, the output no
longer rises when EN falls at any corner run (``signoff sim signoff/carlumo.toml disable`` at tt,
ss_hot, ff_cold and ff_hot, both ranges, 0 and 5 mA, 10 pF); which of the two removed the spike
was not separated. The rows disable_peak and disable_peak_b now hold it. The extracted figures are
in the design review, section 6.

4. At the corner crossings
--------------------------

With that fix, the shutdown bench at the corner crossings (``signoff sim
signoff/crossings/carlumo_crossings.toml shutdown --at iload=5m`` on the extracted cells of commit
4bf7a12) still reached 0.1043 V at ff_hot_high_rc, above the row's 0.1 V, and 0.0946 V at
ff_hot_low_vin. A probe of the schematic at ff_hot showed ENI following VIN up to about 0.3 V of
VIN, so that XMEG stayed off while the pass device already conducted; the gates of the PMOS
pull-ups on ENI most likely carry it up, which was not probed. XCEI, 0.2 pF from ENI to VSS, now
holds ENI low until the second inverter takes it. The same run on the circuit and layout of commit
3e1bbab gave 0.0632 V at ff_hot_high_rc and 0.0556 V at ff_hot_low_vin, and the row's own corners
at most 0.0586 V (ss_hot). On the schematic the start-up, start-up peak, enable and shutdown rows
still held at ff_hot, ss_cold and tt.
