.. ---------------------------------------------------------------------------
.. design_review.rst -- review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=========================
Carlumo design review
=========================

1. Scope
========

The plan was reviewed by hand calculation before the first cut was sized (R1 to R8), the first
cut and the layout plan were reviewed again before the layout was drawn (R9 to R21), and the plan
for the model, the error budget and the datasheet was reviewed a third time (R22 to R31). The
released regulator and the plan of the second output range and the enable were reviewed a fourth
time (R32 to R44). The regulator with both ranges and the enable, and the plan of supply rejection,
safe enable edges, a current limit and power-good, were reviewed a fifth time (R45 to R58). This
document keeps each finding with its fix and the test or run that now covers it, and adds the
findings made in simulation, layout and extraction (F1 to F13), in the third round's work (F14 to
F19), in the fourth round's work (section 6.1) and in the fifth round's work (section 7.1).

Unless a row names another run, the figures of sections 2 to 4 come from the ``.ci/run`` of commit
2b9ca9f (2026-12-24), whose ``signoff run signoff/carlumo.toml`` judged every row on the extracted
carlumo_core and carlumo_bias. Schematic figures come from ``signoff sim signoff/carlumo.toml reg
loop psrr dropout loadstep startup biasstart iq --schematic`` on the same commit. Both runs cover
every corner, load and CL of each row, and 30 mismatch samples at ss_cold and ss_hot.

2. Findings of the plan review
==============================

The eight findings of the plan review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 9 26 30 30

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - high
     - Mf with its gate on V1 runs in strong inversion. Sized to beat gm2 at ss_cold it takes
       hundreds of microamps at ff, 1.98 V, and the left-half-plane zero is never formed.
     - Gate of Mf coupled to V1 through Cc (1.8 pF) and biased through RB (1.2 MOhm) from a
       diode of its own at a low current density (R10). Mf carries 41.1 uA at ff_hot, 1.98 V,
       50 uA, against the plan's 10 uA (F2). The pass device carries at least 0.63 of the
       current, and gmp exceeds gmf and gm2 at every corner (section 4.3).
     - The oppoint bench on the schematic at every corner, at 1.6 and 1.98 V (section 4.3).
       The loop bench fits zeros and poles at every corner and load, and ``make ablation`` runs
       the loop without Mf (section 4.2).
   * - R2
     - high
     - PSRR at 10 kHz with VG following VIN by only k = 0.5.
     - Sink of the second stage at L 4 against a PMOS mirror at L 0.5, so its output
       resistance is about ten times the mirror's.
     - The loop bench prints k_open, VG over VIN at 10 kHz with the loop opened at AC. It is
       1.14 to 1.27 over the corners and loads (F12). The worst PSRR at 10 kHz is 42.9 dB.
   * - R3
     - high
     - ff_hot, 50 uA, 100 pF. Gain margin of 2 to 4 dB and a second unity crossing hidden from
       a first-crossing phase margin.
     - Loop sized at ff_hot, 50 uA, 100 pF, with a minimum-load sink of eight bias units.
     - The loop bench prints gm_db and the number of crossings at every corner, load and CL,
       and prints no margin for more than one crossing or a gain margin of 0 dB or less (R18).
       Every case has one crossing. The project's row gain_margin holds at least 10 dB, and the
       lowest is 17.2 dB at ff_cold, 50 uA, 100 pF.
   * - R4
     - high
     - ss_hot, 5 mA. The output crosses 1% low below the swept window, so no figure is printed.
     - VIN swept from 1.8 V down to 1.2 V at the pins, first crossing from above, and no
       crossing is an error.
     - pytest on synthetic curves crossing at 1.437 V and 1.49 V and on one that never crosses.
       The dropout bench prints 75.9 mV at ss_hot.
   * - R5
     - high
     - A dead beta multiplier passes start-up and bias figures taken against their own run.
     - The final output of startup and loadstep must lie in 1.261 to 1.339 V, and biasstart
       compares with a forced-on operating point. A bias core that ends below 90% of it, and an
       output that ends below the regulation window less 1%, have not started, and their
       settling times are printed as the whole run after the ramp (70 us) or from its start
       (100 us), lower bounds above the 40 and 50 us limits. The AC benches print only when
       their operating point regulates.
     - The planted fault ``bias_startup_dead`` patches the schematic and the layout script, the
       GDS is remade, and it fails both bias_start and startup on the extracted cells in CI.
       pytest cases: a flat-zero trace prints its whole run, a trace still creeping at its end
       fails, and a run too short to bound the row fails.
   * - R6
     - medium
     - An ideal 5 mA load drives VOUT tens of volts below ground during power-up.
     - The load current falls to zero below 0.3 V in every bench.
     - The startup bench prints the lowest VOUT. It is -1.3e-10 V at worst, above the -0.05 V
       bound.
   * - R7
     - medium
     - ss_cold, 10 us ramp. The bias settles as late as the output must be within 1%.
     - Bias budget of 20 us after the end of the ramp.
     - The startup bench prints both settling times at every corner, load and CL. The current
       of a unit copy on VBN settles within 1% by 2.0 us after the ramp, and the output within
       1% by 16.4 us from its start (ss_cold).
   * - R8
     - none
     - The locked configuration was read as dropping DRC, LVS and extraction.
     - The drawn cells have configurations of kind analog, ``signoff/carlumo_ldo.toml`` and
       ``signoff/carlumo_bias.toml``, with DRC, LVS, extraction and one row each.
     - Both end SIGNOFF PASS in CI. The planted layout fault ``divider_tap_slip`` fails LVS of
       carlumo_ldo.

3. Findings of simulation, layout and extraction
================================================

The following table holds what the simulations of the first cut, the layout and the extracted
runs showed beyond the reviews. F1 to F7 were found on the first cut, F8 to F13 on the re-sized
circuit and its layout.

.. list-table::
   :header-rows: 1
   :widths: 5 9 26 30 30

   * - ID
     - Severity
     - Finding
     - Fix, or the reason for none
     - Test or run that covers it
   * - F1
     - medium
     - In the first cut Mf bought gain margin, not phase margin: without it the phase margin
       was 0.5 to 2.4 degrees higher and the gain margin 0.8 to 6 dB lower.
     - Superseded by R10.
     - ``make ablation`` (section 4.2).
   * - F2
     - medium
     - Mf carries 41.1 uA at ff_hot, 1.98 V, 50 uA, against the plan's 10 uA. At 10 uA the
       coupled Mf had too little gmf to move the loop, and three diodes in place of six move
       the zero out of twice the pole pair (F8).
     - Kept at six units of its diode. The pass share stays at 0.63 or more.
     - The oppoint bench (section 4.3).
   * - F3
     - medium
     - With the first cut, the planted start-up fault failed bias_start but not startup,
       because the faulted regulator still started on the 10 us ramp. With the re-sized circuit
       it no longer starts, and the startup post gave no figure, which is not a miss.
     - The startup post prints the whole run as a lower bound when the output never rises (R5).
     - The fault ``bias_startup_dead_output`` fails startup in CI.
   * - F4
     - low
     - The quiescent current rises from 71.6 uA at tt to 102.3 uA at ff_hot, 1.98 V, 50 uA,
       near the 105 uA sum of the plan's budget. It follows the bias unit, which sets the
       minimum-load sink, the stages and the bias core. The current of Mf (41.1 uA there) is
       not part of it on its own: it leaves through VOUT into the load, the divider and the
       sink, and the pass device supplies that much less.
     - None. The limit is 150 uA at tt.
     - The iq bench at tt in CI, and ``signoff sim signoff/carlumo.toml iq --corner ff_hot``
       by hand on the extracted core of 2b9ca9f.
   * - F5
     - low
     - The bias unit current spreads from 3.40 uA (ss_cold) to 6.90 uA (ff_hot) around 4.77 uA
       at tt on the extracted core, through the res_high_po spread and the threshold of the
       beta multiplier.
     - None. Every stage is sized for the low end.
     - The biasstart and startup benches at every corner.
   * - F6
     - low
     - The four PMOS of the beta multiplier's K side have their bulk on the degenerated source
       to avoid body effect, so their well floats with SRC.
     - Their N-well carries an N-tap ring on SRC inside its edge and a P-tap ring on VSS
       outside it.
     - DRC of carlumo_bias in KLayout and in Magic's full rules, with latch-up rules.
   * - F7
     - low
     - The loop gain poles and zeros from ngspice ``.pz`` are unusable (about 170 spurious
       roots on the whole regulator).
     - Rational fit of the AC loop gain up to 10 MHz, four zeros and six poles (F9), with near
       pole-zero pairs cancelled.
     - pytest on a synthetic loop with known roots. The loop bench fails when the fit is more
       than 15% off.
   * - F8
     - medium
     - After a 10 us ramp at ff_hot, 50 uA the output peaks at 1.387 V (100 pF) and 1.394 V
       (10 pF) on the extracted core, 6.6 and 7.1% over, and at 1.413 and 1.422 V on the
       schematic. The gate of Mf lags VIN through RB while the loop already regulates on the
       ramp, so Mf rises to about 120 uA and outruns the sinks once the pass device is off.
       Every other corner peaks at most 2.1% over.
     - None kept. Three recorded attempts (a larger sink, a MIM from VF to VIN, Mf at three
       diodes) either left the peak or moved the zero of Mf out of twice the pole pair (R10).
       Failure note ``startup_ff_hot``. The start-up row holds (15.1 us there).
     - The startup bench prints the peak at every corner, load and CL.
   * - F9
     - medium
     - On the extracted core the loop bench gave no margins at 50 uA, 100 pF at every corner,
       because its fit of three zeros and five poles was 20 to 43% off: wire capacitance adds
       about 20 degrees of lag near 10 MHz.
     - Four zeros and six poles. Every case now fits within 4.1%, and the fitted roots moved by
       less than 1%. Failure note ``loop_fit_order``.
     - The pm and gain_margin rows in CI, on the extracted core.
   * - F10
     - low
     - PSRR at 100 kHz at ss_hot is 22.3 dB on the extracted core against 23.3 dB on the
       schematic, so the aim of R10 (at least 23 dB) holds on the schematic only. A hand run of
       the extracted ss_hot deck with all 296 extracted capacitors removed gave the same
       22.27 dB, so the difference comes from the drawn devices (fingers drawn apart, the
       generators' junction areas), not from the wiring.
     - None. The stretch limit is 20 dB.
     - The psrr row in CI.
   * - F11
     - low
     - Six layout faults were met while drawing: the P+ implant gap between resistor segments,
       the bias spines left open from the core's, the metal-5 spacing of the pass straps, the
       ring implant against the devices' own, via cuts off the grid, and a metal-3 notch
       between two stubs of one net.
     - Each mended in the layout script, with its failure note.
     - DRC and LVS of carlumo_bias and carlumo_ldo in CI.
   * - F12
     - low
     - k_open is 1.14 to 1.27: with the loop open, VG moves more than VIN at 10 kHz, so the
       (1 - k) term of the plan's PSRR budget is negative and the budget is pessimistic.
     - None. PSRR is judged by simulation.
     - The loop bench at every corner and load.
   * - F13
     - low
     - The name RB stands for two resistors: the beta multiplier's XR1 in the floorplan and
       the gate resistor XRB of Mf in the circuit.
     - None. The layout names both by instance.
     - None.

4. Findings of the second round
===============================

The following table holds the findings of the review of the first cut and of the layout plan.

.. list-table::
   :header-rows: 1
   :widths: 5 9 26 30 30

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run that covers it
   * - R9
     - medium
     - The divider units were res_high_po 1 um wide, a width that the kit neither draws nor
       characterises.
     - Units 1.41 um wide and 85 um long (19.85 kOhm at tt), same 8 : 5 ratio.
     - vout_mismatch: 1.2874 to 1.3136 V on the extracted core, 1.2839 to 1.3243 V on the
       schematic. LVS of the drawn divider in carlumo_ldo.
   * - R10
     - medium
     - tt, 50 uA, 100 pF. The left-half-plane zero sat 2.9 times above the pole pair, and the
       loop without Mf had 0.5 to 2.4 degrees more phase margin.
     - Mf on its own diode at L 0.5 um and gm/ID 16, second stage at half a unit with Cm2
       5 pF, Cc 1.8 pF, RB 1.2 MOhm, and Cm1 cut from 7.9 to 6.7 pF. The zero is at 2.45 MHz
       against a 1.25 MHz pole pair (1.95 times) on the extracted core, and 2.54 against
       1.34 MHz (1.90 times) on the schematic. The crossover rose from 281 to 490 kHz in the
       first cut to 318 to 553 kHz on the schematic (293 to 504 kHz extracted). Mf buys 4.4 to 9.3 dB of gain margin at 50 uA but moves the phase margin
       by only -0.4 to +2.1 degrees, so the aim of a feedforward that buys phase margin or
       bandwidth is met only through the gain margin, which paid for the smaller Cm1. PSRR at
       100 kHz at ss_hot is 23.3 dB on the schematic and 22.3 dB extracted (F10). The three
       attempts are in section 4.1.
     - The loop bench's fitted zeros and poles at every corner, and ``make ablation``
       (section 4.2).
   * - R11
     - medium
     - ss_cold, 100 pF, 50 uA, 10 us ramp. VOUT stalled near 0.6 V while the bias came up, then
       overshot to 1.516 V (16.6%).
     - The first stage winds up: it drives V1 0.4 V below its operating point while VOUT is far
       below its target, and V1 must climb back before the pass device turns off (failure note
       ``startup_windup``). A clamp in carlumo_gm2 holds V1 about 50 mV below its operating
       point. The peak there is 1.322 V (1.6% over) on the extracted core. The residual peak at
       ff_hot, 50 uA has another cause (F8).
     - The startup bench prints the peak at every corner, load and CL.
   * - R12
     - low
     - A machine with python3 but without its venv module.
     - ``.ci/run`` makes a throwaway venv and installs python3-venv when that fails.
     - ``.ci/run`` on a clean clone.
   * - R13
     - high
     - Device probes in the reg bench void every run on an extracted netlist.
     - Row benches read nets only. The device figures are in the oppoint bench, which no row
       names and which runs on the schematic.
     - reg on the extracted core in CI. oppoint by hand (section 4.3).
   * - R14
     - high
     - Only carlumo_core listed with a layout, so biasstart found no subcircuit and the planted
       start-up fault missed every extracted run.
     - carlumo_bias is drawn as its own cell, placed in the core, listed with its layout in
       ``signoff/carlumo.toml`` and signed off by ``signoff/carlumo_bias.toml``. The start-up
       fault patches the layout script too, and its build remakes the GDS.
     - bias_start on the extracted carlumo_bias, worst 1.81 us at ss_cold. The fault fails
       bias_start and startup in CI.
   * - R15
     - medium
     - One substrate tie region leaves NMOS more than 15 um from a P-tap.
     - VSS is the only net that taps the substrate. Every device keeps its generator's ring,
       and the K-side and pair wells have rings of their own (F6).
     - DRC of carlumo_ldo and carlumo_bias in KLayout and Magic's full rules.
   * - R16
     - medium
     - A divider top taken at the pass drain through a long metal-1 strap puts the sense point
       12.5 mV low at 5 mA.
     - The divider top and the Miller plates meet VOUT at the pin by sense straps on metals 4
       and 5. The layout script reports the three paths: VIN pin to the pass sources
       0.044 Ohm, pass drains to the VOUT pin 0.092 Ohm, VOUT pin to the divider top
       0.162 Ohm (0.22, 0.46 and 0.81 mV at 5 mA).
     - pytest holds 5 mA times each path to 2 mV.
   * - R17
     - low
     - The loop bench forced VFBI from an ideal source, so the pair's gate never loaded the
       divider tap.
     - Loop gain across VFBO and VFBI from a series voltage and a shunt current injection
       (Tian's method), with the DC path closed.
     - pytest on the combination with unequal finite impedances on both sides of the break,
       and on the bench with a linear stand-in core of known loop gain. The loop on the
       extracted core in CI.
   * - R18
     - high
     - A loop with a Q = 10 resonance and three unity crossings gave a phase margin of 88.8
       degrees.
     - No margins when the crossings are not exactly one or the gain margin is 0 dB or less.
       The project's row gain_margin holds at least 10 dB.
     - pytest expects the error on that loop. gain_margin at every corner in CI (17.2 dB
       worst).
   * - R19
     - medium
     - k measured with the loop closed cannot show the sink's rejection.
     - k_open from an AC run of the loop bench with the supply driven and the loop open at AC.
     - The loop bench at every corner (F12).
   * - R20
     - medium
     - The peak after the dip and the settling after the release were not measured.
     - loadstep prints rise_peak_mv and fall_settle_us. At ss_hot, 10 pF, on the extracted
       core, the undershoot is 185.0 mV, the peak above the final output 21.2 mV, the
       overshoot on the release 115.4 mV, and the settling after the release 2.24 us.
     - The loadstep bench at every corner (section 4.4).
   * - R21
     - low
     - The bias settling was a 1% band on VBN, about 8% in current, and the review credited
       Mf's current to the quiescent current.
     - The startup bench reads the current of a unit copy on VBN. F4 is restated.
     - The startup bench at every corner.

4.1 Attempts on the feedforward and on start-up
-----------------------------------------------

The following table lists the recorded attempts, each evaluated on every row on the schematic
unless it says otherwise. Between the second and third attempt on the feedforward, single runs
of the loop and psrr benches on scratch copies scanned Cc (1.8, 3 and 5 pF), RB (0.6 and
1.2 MOhm), Cm2 (5, 6, 10 and 14 pF) and Mf (four to six diodes). Their logs are not kept. The
attempts on the residual start-up peak (F8) are in the failure note ``startup_ff_hot``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 40 20

   * - Attempt
     - Sizes
     - Figures that decided it
     - Verdict
   * - R10, 1
     - Mf doubled to twelve units (W 96 um, L 2 um), gate biased from VBP as before. Loop at tt
       only, on a copy of 5ee896f.
     - Zero 1.82 MHz against a pole pair lowered from 1.41 to 1.04 MHz, phase margin 66.4
       degrees against 68.8 (tt, 50 uA, 100 pF). Mf takes its current from the pass device.
     - dropped (failure note ``mf_current``)
   * - R10, 2
     - Mf on its own diode (XMFS one unit, XMFD W 14 um, XMF W 84 um, L 0.5 um), Cm1 6 pF, Cm2,
       Cc, RB and gm2 as in the first cut. On a copy of 5ee896f.
     - Every row held. Zero 2.96 MHz against 1.43 MHz (2.07 times), phase margin at least 62.4
       degrees, PSRR at 100 kHz 21.0 dB at ss_hot.
     - dropped: zero outside twice the pole, PSRR (failure note ``psrr_coupling``)
   * - R10, 3
     - As 2, with XMI W 3 um, XMS W 2 um (half a unit), Cm2 5 pF, Cc 1.8 pF, RB 1.2 MOhm
       (commit 0b89edd).
     - Every row held. Zero 2.54 MHz against 1.34 MHz (1.90 times), phase margin at least
       61.2 degrees, gain margin at least 17.4 dB, crossover 347 to 608 kHz, PSRR 23.8 dB at
       100 kHz and 43.5 dB at 10 kHz, undershoot 148 mV, iq 73.2 uA.
     - kept, Cm1 later raised to 6.7 pF for the crossings (commit 222e9e7)
   * - R11, 1
     - V1 clamp: XMCS (W 6 um, L 2 um), XMCB (W 2 um, L 2 um, a quarter unit from VBP), XMCL
       (W 2 um, L 0.5 um) in carlumo_gm2 (commit 2b672b5).
     - Every row held. Peak 1.329 V at ss_cold, 50 uA, 100 pF (1.516 V before). Undershoot
       170 mV (148 mV before), dropout 77.1 mV (74.0 mV before).
     - kept

Before the clamp, single startup runs at ss_cold on copies of the third feedforward attempt
showed that the sizes alone could not remove the windup: Cm1 at 4.8 pF gave a peak of 1.485 V,
the second-stage sink at a quarter unit 1.447 V, RB at 600 kOhm 1.512 V and Cm2 at 6 pF 1.477 V.

4.2 The loop with and without Mf
--------------------------------

The following table is the output of ``make ablation`` on commit 2b9ca9f, unchanged. Both runs
are on the schematic, because the drawn core of the copy would still hold Mf. The change is the
figure with Mf less the one without. Mf buys 4.4 to 9.3 dB of gain margin at 50 uA and 0.8 to
1.5 dB at 5 mA, adds up to 2.1 degrees of phase margin at 50 uA and costs 0.4 degrees at 5 mA.
The crossover is up to 23 kHz lower with Mf. Without Mf the gain margin at ff_hot, 50 uA,
100 pF would be 11.5 dB at the same Cm1.

=======  =================  ===========  =======  =======  ==========  =======  ======  ===========  =======  ======
corner   case               pm_deg with  without  change   gm_db with  without  change  ugf_hz with  without  change
=======  =================  ===========  =======  =======  ==========  =======  ======  ===========  =======  ======
tt       cl=100p iload=50u  63.62        63.53    0.094    17.63       12.47    5.162   428.8k       441.6k   -12.8k
tt       cl=100p iload=5m   66.32        66.73    -0.4102  28.07       27.17    0.9049  414.2k       415.3k   -1.0k
tt       cl=10p iload=50u   67.61        66.45    1.158    31.86       22.6     9.262   404.6k       419.9k   -15.3k
tt       cl=10p iload=5m    66.43        66.84    -0.4079  29.82       28.73    1.092   413.4k       414.5k   -1.0k
ss_cold  cl=100p iload=50u  65.48        65.41    0.072    18.8        14.37    4.429   340.1k       347.5k   -7.4k
ss_cold  cl=100p iload=5m   66.44        66.82    -0.3821  29.06       28.27    0.7886  328.3k       328.9k   -0.7k
ss_cold  cl=10p iload=50u   68.04        67.44    0.6031   32.88       23.92    8.964   326.1k       334.8k   -8.7k
ss_cold  cl=10p iload=5m    66.52        66.91    -0.3806  30.52       29.59    0.9245  327.8k       328.4k   -0.7k
ff_hot   cl=100p iload=50u  62.93        62.7     0.2275   18.05       11.45    6.606   507.4k       527.8k   -20.3k
ff_hot   cl=100p iload=5m   66.76        67.18    -0.4186  27.48       26.3     1.183   495.3k       496.8k   -1.5k
ff_hot   cl=10p iload=50u   68.64        66.53    2.106    31.13       21.87    9.265   475.3k       498.8k   -23.4k
ff_hot   cl=10p iload=5m    66.92        67.34    -0.4152  29.75       28.25    1.502   494.1k       495.5k   -1.5k
=======  =================  ===========  =======  =======  ==========  =======  ======  ===========  =======  ======

4.3 Operating points
--------------------

The following table is from ``signoff sim signoff/carlumo.toml oppoint --schematic --at
vdd=1.6,1.98`` on commit 2b9ca9f, at 50 uA, on the schematic (currents in uA,
transconductances in uS).

=======  =====  ========  =====  =====  =====  =====  ====  =====
Corner   VIN    Pass      gmp    Mf     gmf    gm2    gm2   Pass
                current                        I            share
=======  =====  ========  =====  =====  =====  =====  ====  =====
tt       1.60   68.1      1038   25.2   407    2.73   39.7  0.730
tt       1.98   66.5      1014   28.3   454    2.89   41.4  0.701
ss_cold  1.60   65.2      1192   18.0   347    2.07   36.1  0.784
ss_cold  1.98   64.0      1163   20.5   391    2.20   37.7  0.757
ss_hot   1.60   66.9      852    25.5   355    2.61   33.4  0.724
ss_hot   1.98   65.4      830    28.2   390    2.73   34.6  0.698
ff_cold  1.60   70.0      1250   26.1   486    3.00   47.1  0.728
ff_cold  1.98   68.2      1222   29.8   548    3.22   49.4  0.696
ff_hot   1.60   72.7      897    36.8   492    3.82   43.8  0.664
ff_hot   1.98   70.5      872    41.1   544    4.06   45.6  0.632
=======  =====  ========  =====  =====  =====  =====  ====  =====

4.4 Load step
-------------

The following table holds the figures of the loadstep bench at 10 pF on the extracted core,
from the CI run of 2b9ca9f (undershoot and settling on the rising edge are the locked rows).

=======  ==========  ========  ==========  ==========  ==============
Corner   Undershoot  Settling  Peak after  Overshoot   Settling after
         (mV)        (us)      rise (mV)   on release  the release
                                           (mV)        (us)
=======  ==========  ========  ==========  ==========  ==============
tt       124.8       1.88      25.2        83.0        1.90
ss_cold  125.8       2.19      15.0        81.9        2.06
ss_hot   185.0       2.59      21.2        115.4       2.24
ff_cold  82.4        1.46      26.0        59.7        1.65
ff_hot   126.6       1.61      34.7        90.5        1.78
=======  ==========  ========  ==========  ==========  ==============

4.5 Corner crossings
--------------------

The blocks' shortest benches and the loop were run once outside CI at five crossings of the
specification's ranges (ss with low passives at -20 and 95 C, ff with high passives at -20 and
95 C, ff at 95 C and 1.6 V), by ``make crossings`` on commit f5a41e0, on the extracted cells.
No block stopped working and no row was missed there. The lowest phase margin is 60.1 degrees
and the lowest gain margin 15.4 dB (ss_hot_low_rc, 50 uA, 100 pF). The tables are in the
document on the corner crossings, section 2.

5. Findings of the third round
==============================

The third review took the plan for the model, the error budget and the datasheet (R22 to R31).
Its findings are listed in the following table. Unless a row names another run, the figures
come from ``make datasheet`` on commit 628c765 (2026-12-25), whose ``signoff run signoff/carlumo.toml``
gave SIGNOFF PASS, and whose runs the datasheet lists in its section 8.

.. list-table::
   :header-rows: 1
   :widths: 5 9 26 30 30

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run that covers it
   * - R22
     - high
     - A model with only V1, VG and VOUT leaves out the path through Cc that sets PSRR at
       10 kHz below the RB Cc corner.
     - The model has the internal node VF with the diode of Mf, RB, Cc, Cgsf and Cgdf, and the
       first stage's common-mode path (gcm), beside the pass device, the PMOS mirror and the
       sink of the second stage, Mf, the divider, the minimum-load sink and the bleeder (F18).
     - The model bench prints model and transistors at 10 and 100 kHz at 50 uA, 500 uA and
       5 mA. The largest differences are 1.83 dB at 10 kHz and 0.94 dB at 100 kHz.
   * - R23
     - high
     - A card fitted at the row's own load agrees at that load by construction.
     - One card per corner, fitted to the blocks at the regulator's operating point at 500 uA,
       whatever the row's load; the bench prints its digest.
     - ``make signoff`` compares the digests of the 50 uA and 5 mA runs of each corner
       (``python -m carlumo.runs digests``); the project rows at three loads.
   * - R24
     - high
     - The transistor side of the model bench could run the schematic while the row says
       extracted.
     - The command writes its decks with ``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST`` and the top
       level only, and counts the extracted capacitors of the netlist that it ran.
     - The row model_extracted: 299 capacitors at every corner. Sign-off labels the model
       rows "on the schematic", because the card is fitted to the blocks as schematics.
   * - R25
     - high
     - A budget computed inside one command bench sees one draw.
     - The budget rows of architecture 5.5 run with samples = 30 and the seeds of
       vout_mismatch; ``python -m carlumo.budget`` reads them from spec/values.csv and fails on
       fewer than 30 samples.
     - budget_offset -14.3 to 15.1, budget_ratio -2.5 to 2.3, budget_load at most 0.18 (mV, worst over ss_cold and
       ss_hot); pytest on a made-up 30-sample table and on a short one, which must fail.
   * - R26
     - medium
     - A Verilog-A fault worth 1 dB passes a 3 dB row; a circuit fault could fail through the
       model alone.
     - The Verilog-A fault holds the diode of Mf at its operating point (the supply path
       through the diode, RB and Cc left out). The circuit fault draws the amplifier's tail at
       L 13 um, in the schematic and the layout script.
     - Both faults are caught in CI. Their figures are in section 5.2.
   * - R27
     - low
     - A signed error passes a model that reads low; a VOUT equation without the sink and Mf
       puts the pass device off at 50 uA; a minimum over five corners hides the crossings.
     - Absolute difference; the sink, Mf and the bleeder in the DC equation; the datasheet's
       table gives the worst crossing beside each row.
     - The model bench; the datasheet, section 4.
   * - R28
     - medium
     - A 1.98 to 1.6 V input step in 1 us at 5 mA and 10 pF was not measured.
     - The curves bench measures the dip, the peak and the recovery at every corner. The dip
       reaches 183.6 mV (14.1%) at ss_cold; its cause is the inner Miller capacitor that couples the
       falling pass gate into VOUT (note on the output dip on a falling input step). No fix
       is kept.
     - curves, in the datasheet, section 6.3.
   * - R29
     - medium
     - Power-up with no external load at ff_hot peaks far above the 7% seen at 50 uA.
     - Cause: Mf outweighs the sinks once the pass device is off, and Cc drags its gate down
       as V1 leaves its upper rail. Three recorded attempts; a bleeder XMB from VOUT with its
       gate on V1 is kept (note on the start-up overshoot with no external load). The peak
       without load is 1.3954 V (7.0%) at ff_hot, 10 pF, against 1.6096 V (23.4%) before.
     - curves, power-up without load, in the datasheet, section 6.4.
   * - R30
     - low
     - The VIN and VOUT labels of the layout view overlap.
     - The view names the top cell's pins apart, outside the outline, and hides the inner
       cells' labels; the generator keeps names at least 32 um apart.
     - pytest of the label placement; the datasheet, section 7, and doc/carlumo_ldo.png.
   * - R31
     - low
     - The corner-crossings configuration repeated the cells and benches of carlumo.toml.
     - Both include ``signoff/carlumo.blocks.toml``.
     - ``make crossings`` in the datasheet run.

5.1 Findings of the third round's work
--------------------------------------

The following table holds what the work on the model, the budget and the datasheet showed.

.. list-table::
   :header-rows: 1
   :widths: 5 9 26 30 30

   * - ID
     - Severity
     - Finding
     - Fix, or the reason for none
     - Test or run that covers it
   * - F14
     - medium
     - PSRR at 10 kHz is gm1 times the divider ratio against the supply that Cc couples into
       V1 below the RB Cc corner, not the second stage's k: a shorter sink or a longer PMOS
       mirror in scratch copies did not lower it.
     - The model carries that path; the circuit fault starves the tail, which moves gm1.
     - The fault ea_tail_long (section 5.2).
   * - F15
     - medium
     - The model bench ran its transistors at 1.8 V at every corner, because its deck read the
       bench defaults after the corner's header.
     - Defaults first, header after (note on the model bench at 1.8 V).
     - The card's vin0 is the corner's supply; the model bench at every corner.
   * - F16
     - medium
     - The model's pass device drove current into VOUT when reversed, so the model found a
       false operating point at 2.754 V at ff_cold, 50 uA.
     - The length modulation takes a rounded magnitude of VDS, in the Verilog-A source and the
       fit alike (note on the model holding VOUT above VIN).
     - The model bench at every corner and five loads.
   * - F17
     - high
     - The first-stage offset term missed its 18 mV at 3 sigma (23.5 mV at ss_cold). The NMOS
       mirror, not the lvt pair, was its main share once the pair had grown.
     - The pair at three times its area with a 0.45 pF MIM from VFB to VOUT for its gate pole,
       then the mirror at four times its area and the same W/L (note on the first-stage offset,
       three attempts).
     - budget_offset and budget_ea_offset at ss_cold and ss_hot, 30 samples.
   * - F18
     - medium
     - The larger pair raised the start-up peak at ff_hot, 50 uA, from 9.2 to 13.6% on the
       schematic (9.7% extracted), and the peak without load to 23.4% (R29).
     - The bleeder XMB (W 16 um, L 2 um) in carlumo_comp. Quiescent current at tt rises from
       71.6 to 89.1 uA.
     - startup and curves at every corner; the datasheet, sections 4 and 6.4.
   * - F19
     - low
     - With the tail drawn at L 14 um or more, the faulted regulator stops regulating at
       ff_hot, and the model bench gives no figure there, which sign-off does not count as a
       catch.
     - The fault draws the tail at L 13 um, where every corner regulates and two fail the row.
     - The fault ea_tail_long in CI.

5.2 Model faults
----------------

The figures below come from the fault checks of the same ``signoff run``, which applied each
patch to a copy of the project, rebuilt it and ran the model bench at the rows' conditions, beside
the clean figures of that run.

Under ``ea_tail_long`` (the amplifier's tail at L 13 um) the model's and the transistors' worst
PSRR at 10 kHz over the five loads fall together, by 14 to 17 dB, and two corners miss 30 dB,
as listed in the following table (dB).

=======  ==========  ===========  ==========  ===========
Corner   Clean       Clean        Faulted     Faulted
         model       transistors  model       transistors
=======  ==========  ===========  ==========  ===========
tt       47.87       47.28        31.99       31.58
ss_cold  45.13       44.61        28.67       28.36
ss_hot   45.93       45.39        29.92       29.63
ff_cold  50.32       49.68        34.48       33.97
ff_hot   54.01       52.28        40.03       38.73
=======  ==========  ===========  ==========  ===========

Under ``model_diode_fixed`` (the diode of Mf held at its operating point in the Verilog-A
source) the transistors do not change, and the model's error at 100 kHz leaves 3 dB at every
corner and load, as listed in the following table (dB).

=======  =====  ==========  ==========  ===========  ===========
Corner   Load   Clean       Faulted     Faulted      Faulted
                error       model       transistors  error
=======  =====  ==========  ==========  ===========  ===========
tt       50u    0.54        32.77       26.86        5.90
tt       5m     0.41        34.78       27.78        7.00
ss_cold  50u    0.42        29.05       24.14        4.91
ss_cold  5m     0.28        29.89       24.65        5.24
ss_hot   50u    0.49        28.05       23.90        4.15
ss_hot   5m     0.53        29.35       24.51        4.84
ff_cold  50u    0.55        37.55       29.72        7.83
ff_cold  5m     0.50        40.03       30.45        9.58
ff_hot   50u    0.94        32.37       29.01        3.36
ff_hot   5m     0.85        35.35       30.47        4.88
=======  =====  ==========  ==========  ===========  ===========

6. Findings of the fourth round
===============================

The fourth review read the released regulator as an integrator and a model user would, and then
the plan of the second output range and the enable (R32 to R44). Its findings are listed in the
following table. Unless a row names another run, the figures come from ``make datasheet`` on
commit 9707e75 (2026-12-25), whose ``signoff run signoff/carlumo.toml -j 7`` judged 56 rows and 6
planted faults on the extracted cells and gave SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 5 9 26 30 30

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run that covers it
   * - R32
     - high
     - The model's undershoot on the 50 uA to 5 mA step was 34% low at ss_hot, because its
       second-stage mirror current went below zero.
     - The mirror copies the law of its input device, fitted to a sweep of the second stage,
       which falls to nothing and never below.
     - model_undershoot: 10.6% at tt and 0.3% at ss_hot (limit 20%), from the model_step bench.
   * - R33
     - medium
     - The model drew no bias, tail, second-stage or diode current from VIN, so its quiescent
       current read 62 against 89 uA at tt.
     - Each branch's current from VIN comes from the block simulations and is scaled by EN.
     - model_iq: 0.14% at tt (limit 10%).
   * - R34
     - medium
     - The model's power-up peaked at 1.49 to 1.55 V where the transistors peaked at 1.32 to
       1.36 V.
     - The datasheet draws the model's power-up beside the transistors' and states that the
       model holds no start-up of the bias core.
     - The datasheet, section 6.6, from the model_step runs at tt and ss_hot.
   * - R35
     - high
     - 1 nF at 50 uA oscillates, and the datasheet gave no largest load capacitance.
     - The margins bench takes phase and gain margin from the crossings of the loop gain alone,
       also for a loop that fails them, and ``make datasheet`` sweeps 1 pF to 1 nF at 50 uA and
       5 mA, both ranges, every corner. The datasheet states the largest capacitance held as a
       limit of use.
     - The margins run of the datasheet, section 6.7: 220 pF at both ranges is the largest
       capacitance of the sweep held at every corner and both loads; at 330 pF and beyond a
       corner loses its margins.
   * - R36
     - medium
     - The load release and the power-up peak were held by no row, and power-up peaked 4.7% at
       ff_hot, 50 uA, and 7.3% without load.
     - Rows load_release, load_release_b and startup_peak. The peak came from the gate of Mf
       lagging its diode through RB during the ramp; Cx (0.8 pF from VF to VIN) removed it
       (note on the power-up peak from the lag of Mf's gate).
     - load_release 85.4 mV and load_release_b 83.5 mV at ss_hot (limit 250 mV); startup_peak
       1.88% at ff_hot, 100 pF, no external load (limit 3%).
   * - R37
     - medium
     - Headline figures of the datasheet named too few conditions and too few runs.
     - Each feature states its conditions and is the worst of every run that measured it: the
       output over every output row of its range, dropout over the row and the dropout curves,
       PSRR over the corners and their crossings, and quiescent current at tt beside its worst
       crossing.
     - The datasheet, section 1.
   * - R38
     - low
     - The sources digest covered spice/ and the layout script only, and runs could name a
       commit with changes.
     - The digest covers spice/, layout/, benches/, model/ and the measurement code, and a run
       of ``make datasheet`` is refused on a tree with changes.
     - pytest: the digest follows six named sources and a renamed cell, and a stamp on a
       changed tree fails.
   * - R39
     - low
     - The mismatch histogram stacked the same draws twice, and the layout view was not in the
       pin table's coordinates.
     - One histogram for each slow corner and range, labelled as the same draws; the view is
       drawn from the lower-left corner of the outline.
     - The datasheet, sections 5 and 7.
   * - R40
     - high
     - Range B at 1.5 V leaves the pass device in triode at 1.6 V.
     - Range B is 1.4 V, from a tap at 5/14 of VOUT.
     - The range B rows at every corner: pm_b 56.8 degrees and psrr_100k_b 21.9 dB at ss_hot,
       5 mA, dropout_b 69.2 mV, vout_b 1.4011 to 1.4043 V, vout_mismatch_b 1.3915 to 1.4153 V.
   * - R41
     - high
     - A tap switch driven by the pin at 0.7 VIN, PMOS pull-ups half on, an undriven RANGE, and
       leakage into VF.
     - Two inverters for each pin, low-threshold, so every gate swings rail to rail; a weak
       pull-down on EN and on RANGE; Mf is turned off at VD.
     - vout_pins_a 1.3008 to 1.3040 V and vout_pins_b 1.4011 to 1.4042 V; pm_pins_a 61.2 and
       pm_pins_b 56.8 degrees, at every corner.
   * - R42
     - high
     - A longer string raises the resistance at the tap and costs phase margin.
     - The string keeps the 13 units of one range (61 kOhm at the range A tap, 59 kOhm at the
       range B tap), with one unit split 5 to 9 at the range B tap.
     - pm 61.2 degrees (ff_cold) and pm_b 56.8 degrees (ss_hot); gain_margin 23.7 and
       gain_margin_b 24.7 dB. The stretch goal of 60 degrees is missed at range B, at ss_hot,
       5 mA, 100 pF.
   * - R43
     - medium
     - Removing the bleeder because the enable's peak holds.
     - The bleeder stays. Without it, on the schematic of commit a17b8b6 at tt, ss_hot and
       ff_hot, the pass device carried 0.33 to 0.40 of the current with no external load (at
       least half is needed) and power-up peaked 26.4% at ff_hot without load. The falling
       range change held without it (1.37 us, 1.7% past the target).
     - ``signoff sim signoff/carlumo.toml oppoint --schematic --at iload=0 --at range=0,1`` at
       every corner on commit a7562b8: the pass share is at least 0.522 (ff_hot, range A); the
       range change rows; startup_peak.
   * - R44
     - low
     - A stage left on with EN low hides under the pass device's leakage at ff_hot.
     - The off current is held at 1 uA at tt and ss_cold, and at 50 uA at every corner.
     - shutdown_iq 0.044 uA at tt; shutdown_iq_all 24.8 uA at ff_hot; the fault
       bias_enable_swap (section 6.2).

6.1 Findings of the fourth round's work
---------------------------------------

The failures met while the modes were built are listed in the following table, each with its
note.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Fix
     - Note
   * - Operating point lost at ss_hot with the pin pull-downs at L 20 um.
     - Pull-downs at L 15 um.
     - Operating point lost with the pin pull-downs at L 20.
   * - Metal-1 and metal-2 spacing at the short switches.
     - The tap switches and the pass-gate pull-up at L 0.5 um.
     - Terminal stubs of the short switches too close.
   * - Power-up peak of 6.6% at ff_hot without load.
     - Cx from VF to VIN.
     - Power-up peak from the lag of Mf's gate.
   * - VOUT at 0.25 V through a supply ramp with EN low, and a spike when EN fell.
     - Low-threshold inverters, pull-up and discharge, the last two 4 um wide.
     - Output rising through a supply ramp with EN low.
   * - VOUT at 0.1043 V through the same ramp at the crossing ff_hot_high_rc.
     - XCEI, 0.2 pF from ENI to VSS.
     - Output rising through a supply ramp with EN low, section 4.
   * - Enable peak of 3.24% at ff_hot.
     - The V1 clamp at half a bias unit.
     - Output peak after EN rises.
   * - Off current judged unsettled by the solver's noise.
     - Judged by the drift of its mean.
     - Off current judged unsettled by solver noise.
   * - One mismatch sample still starting at the end of the reg run.
     - None kept; it settles since Cx and the clamp change, cause not traced.
     - One mismatch sample still starting at the end of the run.

The undershoot of the load step rose from 168.7 mV (commit 628c765) to 200.7 mV at ss_hot, 10 pF,
because the clamp now holds V1 closer to its operating point. The limit is 250 mV.

6.2 Faults of the modes
-----------------------

The two faults of the modes patch spice/ and the layout script, and ``make gds`` remakes the
extracted cells. Their figures come from the fault checks of the same run, as listed in the
following table.

==================  ===============  ==========================  =================================
Fault               Row              Clean                       Faulted
==================  ===============  ==========================  =================================
tap_switch_swap     vout_tt_b        1.4012 to 1.4013 V          1.3011 to 1.3012 V
bias_enable_swap    shutdown_iq      0.044 uA at most            19.7 to 28.0 uA
==================  ===============  ==========================  =================================

The four faults of the earlier rounds are caught in the same run: the dead start-up fails
bias_start (70 us) and startup (100 us), the long tail fails model_psrr_range (28.68 dB at
ss_cold), and the diode of Mf held still in the model fails model_psrr_agree (10.03 dB at
ff_cold).

7. Findings of the fifth round
==============================

The fifth review ran the extraction of the released regulator at cases that no row named and read
the plan of supply rejection, safe enable edges, current limit and power-good (R45 to R58). The
findings of supply rejection, the enable edges, the pins and the model are listed in the following
table with their fix and the test or run that covers each. R46 and R58, the current limit and
power-good, are built in the next round and stay in ``signoff/pending``. Unless a row names another
run, the figures come from ``make datasheet`` on commit afd2d1f (2026-12-25), whose ``signoff run
signoff/carlumo.toml -j 7`` judged 71 rows and 7 planted faults and gave SIGNOFF FAIL. Its three failed items, model_psrr_agree and model_psrr_100k_spread
(0.0014 dB over their limit) and the fault model_diode_fixed, are now listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 26 30 30

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run that covers it
   * - R45
     - high
     - EN low for 50 to 200 ns lifted VOUT 20.5% above its target (ss_cold, no load), because Cc
       dragged Mf's gate below its diode while V1 was held at VSS.
     - HOLD ties VF to VD through a pair from EN falling until a timer, emptied by every low
       pulse and refilled from VBP once the bias runs, has run 12 to 25 us after EN returns. There
       is no filter on EN, so every pulse is a complete power-down.
     - en_glitch: 2.719 % (ff_hot, 100 pF, 0, range A) (limit 3%), pulses of 50 ns, 200 ns, 1 us, 2 us and 5 us in one
       transient at every corner, both ranges, no load and 50 uA, 10 and 100 pF.
   * - R47
     - high
     - PSRR from 1 to 10 MHz was 0 dB, and -0.4 to -1 dB from 0.5 to 15 MHz; a 1.98 to 1.6 V step
       in 1 us pulled VOUT down 113 to 221 mV.
     - carlumo_psr: a 6.5 pF sense capacitor on a flipped voltage follower held to VIN, its
       shunt device mirrored 1:1 into 4 pF to VG and 0.22 of it into 2 pF to VF (design note
       Supply rejection across the lane's band).
     - psrr_1m 11.9 dB (ss_cold, 100 pF, 50 uA, range A) (limit 10 dB), psrr_1m_b 8.479 dB (ss_hot, 100 pF, 5 mA, range B) (limit 4 dB), line_step 2.483 % (ss_cold, 10 pF, 50 uA, range A)
       (limit 5%). psrr_band is -1.515 dB against 1 dB and stays open (R55).
   * - R48
     - medium
     - EN at 0.3 VIN and RANGE at 0.7 VIN drew 1.30 uA from VIN with the regulator off, because the
       low-threshold first inverters conducted at legal levels.
     - Regular-threshold RANGE inverters and NMOS of the first EN inverter; the first EN PMOS and
       the second EN inverter stay low-threshold for the supply ramp.
     - shutdown_iq_pins 0.152 uA (tt, 5 mA) (limit 1 uA); iq_pins 112.9 uA (tt, 50 uA, range B) (limit 150 uA);
       shutdown_vout 0.0601 V (ss_hot, 5 mA) through the ramp with EN low.
   * - R49
     - medium
     - Each pull-down drew 2.8 to 6.8 uA from its pin's driver, stated nowhere.
     - Twelve NMOS of W 0.42 um and L 19 um in series with their gates on VIN for each pin (the
       kit's models end at L 20.2 um, and L 20 lost the operating point at the slow corners).
     - pin_current 0.451 uA (ff_cold) (limit 1 uA); the datasheet's pin table gives VIL, VIH and the
       current of each pin at both levels.
   * - R50
     - medium
     - The model drew 8.5 uA with EN low, started its power-up at -0.26 to -0.34 V, and settled
       13 to 18% fast after a range change with 2.4 times the excursion.
     - Rail clamps that conduct only beyond the rail; stages that follow the bias core's fitted
       current against VIN; the divider's tap as a node with its capacitance; the injector as two
       output nodes fitted from carlumo_psr alone.
     - model_off_iq 0.0353 uA (tt, 10 pF), model_powerup -6.5e-10 V (ff_hot, 10 pF), model_psrr_1m 2.236 dB (ss_cold, 100 pF, range B);
       the datasheet's model range change beside the transistors'.
   * - R51
     - low
     - The datasheet said that every figure came from the extraction.
     - The electrical table has a column of the netlist of each row, read from the run.
     - The datasheet, section 2.
   * - R52
     - low
     - The split unit of the divider and its tap switches stood beside the common-centroid row.
     - Each piece of the split unit is drawn as a pair about the middle of the row with a short
       dummy at each end, and the tap switches stand between the halves at the taps.
     - budget_ratio_b -2.384 to 2.941 mV (ss_hot, range B, 3 sigma) (limit 5 mV); LVS of carlumo_ldo; the layout notes,
       section 3.
   * - R53
     - low
     - Notes gave the crossings' phase margin as at least 60.1 degrees where the datasheet's run gave
       58.75 and 54.71 degrees, and the largest held load capacitance as 220 pF without saying
       that it is a point of the sweep's grid.
     - The notes take the datasheet's figures, and the limit of use names the grid.
     - The corner crossings' notes; the datasheet's limits of use.
   * - R54
     - high
     - The plan asked 15 dB at 1 MHz at every corner, over the bound of an ideal injection into VG.
     - The bound was run at every corner and both ranges (15.1 dB at range A, 7.3 dB at range B
       ideal), and the rows lie about 3 dB under the bound with a 20 MHz corner.
     - psrr_1m and psrr_1m_b; the design note on supply rejection, section 2.
   * - R55
     - high
     - An injector with a 10 MHz corner is 3 dB low and 45 degrees late there.
     - The follower's corner lies at 21.1 MHz at the slowest corner (row psr_corner, at least
       20 MHz). The band row is still missed on the extraction (-1.515 dB at ss_cold, 50 uA,
       10 pF, at 10 MHz): the drawn block's parasitics slow it, and ten sizings within the
       block's 20 uA traded the band against output noise (note on the band against noise).
     - psrr_band (open, in ``signoff/pending``); noise 173.5 uVrms (ss_hot, 100 pF, 5 mA, range A) (limit 175 uVrms), met on the
       extraction.
   * - R56
     - high
     - An injector's DC output current into VG could outweigh the sink XMS and keep VG off its
       floor on the load step.
     - The injector reaches VG and VF through capacitors only, so its net DC current is nil at any
       VG; its coupling still loads VG on the step, so XMS is raised to nine sixteenths of a unit.
     - psr_balance 5.38e-05 and psr_balance_mismatch 9.68e-05 (limit 0.25);
       undershoot 210.5 mV (ss_hot, 10 pF) and undershoot_b 212.0 mV (ss_hot, 10 pF, range B) (limit 250 mV); dropout 77.5 mV (ss_hot, 5 mA);
       vout_mismatch 1.294 to 1.308 V (ss_hot, 5 mA, sample 22).
   * - R57
     - medium
     - VF recovers through RB in 3.4 us at tt, not 1 us, so a hold sized from 1 us left VF low.
     - The hold lasts 12 to 25 us after EN returns, at least 1.5 times V1's return at ss_cold.
     - en_glitch at every pulse width, including 2 and 5 us.
   * - R59
     - low
     - The documents called any EN pulse width safe and the output held over process.
     - They now say at least 50 ns, and tt, ss and ff, with the circuit unchanged.
     - No row covers narrower pulses or skewed corners.

7.1 Findings of the fifth round's work
--------------------------------------

The failures met while the injector, the enable edges and the pins were built are listed in the
following table, each with its note in ``doc/failures``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Fix
     - Note
   * - An RC differentiator ahead of a pair added 2.3 mVrms of output noise.
     - The flipped voltage follower, which senses the slope at a node held to VIN.
     - Injector noise of the differentiator form.
   * - A latched state with the injector's amplifier off, through a resistor to its own bias.
     - The output node's resistor runs to VIN.
     - Second operating point of the injector.
   * - The block bench saw no load on VG, and the follower rang, lost headroom at ss_cold and
       needed the loop's fit order raised.
     - Bench, follower and fit changes, each in its note.
     - Notes on the injector's output load, servo resonance, follower headroom and the loop fit.
   * - The light-load line step left 5% with injection into VG alone, and a capacitor from VIN to
       VF cost 3 degrees.
     - A second, smaller output into VF.
     - Ripple on the feedforward gate.
   * - The injector's coupling loaded VG on the load step: 284 mV on the schematic with a
       resistor at Z, and 258.8 mV on the extraction without it.
     - No resistor at Z, and XMS at nine sixteenths of a unit.
     - Injector coupling loading VG on the load step.
   * - No sizing met the band row and the noise row together.
     - None; the band row stays open, and the noise row is met on the extraction.
     - Supply rejection over the band against output noise.
   * - The EN pulse lifted VOUT 21.4% at ss_cold on the old circuit; pulses under 50 ns still
       reach 3.2% at ff_hot, which no row covers.
     - The hold of VF.
     - Output peak after a short EN pulse.
   * - The pull-downs and the timer rang on the solver, and the pin currents with them.
     - Long snap devices and means over quiet spans.
     - Timer ringing and pin current ringing.
   * - Pull-downs at L 20 um lost the operating point at the slow corners.
     - Twelve devices at L 19 um in series.
     - Current drawn at legal pin levels.
   * - The hold pair and the timer's reset at L 0.15 um broke metal spacing.
     - L 0.5 um.
     - Terminal stubs of the short switches too close, section 3.
   * - A mismatch draw at ss_cold held the bias core at VBN 0.586 V with its start-up on.
     - The start-up inverter's pull-down at L 4 um.
     - Bias core held by its start-up in one mismatch draw.
   * - The model drew current with EN low, started below VSS, changed range too fast, took the
       injection as bare currents and could not follow the pass device's drain conductance.
     - Each repair in its note.
     - Notes on the model's rail clamps, range change, false operating point, injection currents,
       the injector's load and the pass law.

The undershoot of the load step is 210.5 mV at ss_hot (200.7 mV before the injector). The
quiescent current at the corner crossings rose to 157 uA at ss_hot_low_rc and 150.4 uA at
ff_hot_low_vin (123.9 uA at most before), from the injector and the larger sink, whose higher V1
also opens the bleeder further. The row holds at tt (111.5 uA), and no row holds the crossings.

7.2 Faults
----------

The fault ``psr_sense_on_vin`` puts the bottom plate of the injector's sense capacitor on VIN in
the schematic and the layout script, so that nothing is injected. The figures of every planted
fault in the same run are listed in the following table.

==========================  ==================  =========================  ==============================
Fault                       Row                 Clean                      Faulted
==========================  ==================  =========================  ==============================
psr_sense_on_vin            psrr_1m             11.9 dB at least           -1.08 dB (tt, 100 pF, 50 uA)
tap_switch_swap             vout_tt_b           1.402 V                    1.3014 to 1.3016 V
bias_enable_swap            shutdown_iq         0.0451 uA at most          33.7 to 46.6 uA
bias_startup_dead           bias_start          2.63 us at most            70 us (tt, 10 us ramp)
bias_startup_dead_output    startup             25.3 us at most            100 us (every case at tt)
ea_tail_long                model_psrr_range    45.2 dB at least           no figure at ff_hot, not caught
model_diode_fixed           model_psrr_agree    3.0014 dB, missed          not caught
==========================  ==================  =========================  ==============================

The tail fault leaves the faulted regulator 1.3436 V at ff_hot, 500 uA, above its window, so the
model bench gives no figure there and sign-off counts no catch; drawn at L 12 um and 11 um it does
the same (1.3405 and 1.3393 V), and at L 11 um ss_cold no longer falls below 30 dB. The diode
fault cannot be caught while model_psrr_agree misses without it. Both are listed in
``signoff/pending``. The divider's tap fault still fails LVS of carlumo_ldo.
