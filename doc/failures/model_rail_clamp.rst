.. ---------------------------------------------------------------------------
.. model_rail_clamp.rst -- the model conducted at its rails
.. ---------------------------------------------------------------------------

The model conducted at its rails
================================

1. Failure
----------

The design review, fifth round (R50), found that the model with EN low draws 8.5 uA from VIN at tt,
where the transistors draw 0.044 uA. ``signoff sim signoff/carlumo.toml model_step --corner tt
--schematic --at cl=10p`` on commit d722d1c also showed the model's power-up starting VOUT at
-0.258 V and drawing 13 uA from VIN at time zero, with VIN at 0 V.

2. Cause
--------

The rail clamps of V1 and VG were a softplus of 1 mS over 20 mV, which already conducts
20 uA times ln 2 at the rail. With EN low the pull-up holds VG 12.6 mV below VIN, where the clamp
sank 8.5 uA. At time zero of a supply ramp EN equals VIN equals 0 V, so the inverter's share was
0.5 and every stage ran at half its current from a rail at 0 V. The minimum-load sink pulled VOUT
below VSS, and VF was driven 0.5 V below VSS.

3. Fix
------

The clamps are now zero within the rails and rise as a parabola over one thermal voltage, then
as a line, carrying the largest current that the node's stage can drive (the first stage's limit
at V1, the larger of the mirror, the pull-up and the sink at VG) at 1.5 thermal voltages beyond
the rail. The drain junctions that they stand in for conduct only about 0.5 V beyond the rail.
The stages now follow the bias core's current against VIN, fitted at each corner to the core
alone swept up from VSS (half its current at 1.20 V at tt), and the minimum-load sink has a knee
fitted to the divider alone, so it draws nothing at VSS. The pull-up and the discharge keep the
inverter's share alone, as their gates come from the inverters.

After the fix the same command on commit 859cc7d gives 0.016 uA with EN low against the
transistors' 0.043 uA, and a lowest VOUT through the power-up of -9e-13 V against -1.2e-12 V.
