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
