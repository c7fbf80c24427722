.. ---------------------------------------------------------------------------
.. psr_load_step.rst -- injector coupling loading VG on the load step
.. ---------------------------------------------------------------------------

Injector coupling loading VG on the load step
=============================================

1. Failure
----------

With the flipped-follower injector in, the undershoot of the 50 uA to 5 mA step in 1 us at
10 pF rose at ss_hot from 174 mV to 284 mV, over the 250 mV of the specification, in ``signoff sim
signoff/carlumo.toml loadstep --corner ss_hot --schematic --at cl=10p --at range=0`` on the
sources of commit d722d1c with the block added. Without the 4 pF from VG to the output node Z it
was 175 mV.

2. Cause and fix
----------------

Z was held 0.35 V below VIN by 300 kOhm to VIN beside its two current sources. On the step VG
falls about 0.4 V in a microsecond, and Z followed only halfway, because the resistor held it:
4 pF through 300 kOhm (1.2 us) drew about 0.7 uA from VG against the 2 uA that the sink XMS has
to pull it down. At 1 MOhm the undershoot was 240 mV, at 2 MOhm 229 mV, and with no resistor,
Z being set by the output conductances of XMO and XMN, 214 mV. Half the coupling (2 pF) gave
206 mV but left PSRR over the band at 0.3 dB. The resistor is gone, and the mismatch run of the
block bench keeps Z 0.39 to 1.13 V below VIN at ss_cold, ss_hot and ff_hot.

3. On the extraction
--------------------

Once the injector was drawn, the extracted regulator undershot 258.8 mV at ss_hot, range A, and
259.5 mV at range B, over the 250 mV limit, in ``signoff sim signoff/carlumo.toml loadstep
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --at range=0,1 --at cl=10p`` on commit 820a715
(200.7 mV before the injector). Probed on the schematic at ss_hot, Z fell 0.30 V while VG fell
0.39 V, so the output conductances of XMO and XMN still let 4 pF load VG by about a quarter of
its value, and the extraction adds capacitance at Z. A cascode on XMO, tried on a scratch copy,
let Z settle against a rail, which killed the injection (PSRR at 1 MHz -0.3 dB) and undershot
398 mV, so it was dropped.

The second-stage sink XMS was raised from half a bias unit (W 2 um), since it alone slews VG
down. On the schematic at ss_hot, W 2.5 um took the undershoot from 214 to 148 mV (118 mV at
W 3 um), raised the phase margin at range B from 59.6 to 62.6 degrees, and raised iq at tt from
114.7 to 121.2 uA, mostly in the bleeder, whose gate V1 stands higher. On the extraction W 2.5 um
undershot 174.8 mV, but the power-up peak (startup_peak) at ff_hot, range A, no load, 100 pF rose
from 2.15% to 3.38%, over its 3%, in ``signoff sim signoff/carlumo.toml startup --corner
ff_hot,ff_cold -j 2 --at range=0,1 --at iload=0,50u --at cl=10p,100p``. XMS is therefore W
2.25 um, nine sixteenths of a unit: on the extraction at ss_hot the undershoot is 210.5 mV
(range A) and 212.0 mV (range B), and the power-up peak at ff_hot, 100 pF, 2.76% without load and
2.47% at 50 uA, from the loadstep and startup benches of a scratch copy of commit 820a715 with
that width.
