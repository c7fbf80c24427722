# Carlumo

Carlumo is a capacitor-less low-dropout regulator on SKY130. It takes the 1.8 V rail (1.6 to 1.98 V)
and holds 1.3 V (range A, for the clock-and-data-recovery slice) or 1.4 V (range B, for the
transimpedance amplifier) at 50 uA to 5 mA, with the load's own 10 to 100 pF of on-chip decoupling
as the only output capacitance. Stability without an external capacitor comes from nested Miller
compensation with a feedforward PMOS (NMCF): the outer Miller capacitor runs from VOUT to the
first-stage output V1, the inner one from VOUT to the pass gate VG, and the feedforward device Mf
drives VOUT from V1. Every bias current comes from one self-biased beta multiplier with its own
start-up. Above the loop's crossover a ripple injector drives into VG and into the gate of Mf a
current equal to the supply's slope times the capacitance that each gate sees towards VOUT, so
that both gates follow VIN and ripple from 1 to 10 MHz is rejected. EN turns the regulator off,
with the bias stopped and VOUT discharged, and ties the gate of Mf to its diode until the first
stage has recovered after EN returns, so that an EN low pulse of 50 ns to 5 us (row en_glitch) is
safe. RANGE selects the tap of the feedback divider.

This release is drawn and extracted, with a Verilog-A model and a datasheet. Every block is a
hand-written SPICE subcircuit on the kit under `$PDK_ROOT`, and one gdstk script draws the whole
regulator from the kit's own device generators. Every row of both ranges and of the enable is
judged on the extracted layout, except the rows of single blocks named as schematic in section 2.
The datasheet is [`doc/datasheet.md`](doc/datasheet.md). The
regulator has no clocked logic, only the static inverters of its two control pins, so there is no
OpenROAD flow.

## 1. Block diagram

The signal path is shown below. VREF enters through 10 kOhm from the system.

```
 VIN ─────┬────────────────┬──────────────────┬────────────────────┬──────────┐
          │                │                  │                    │          │
     ┌────┴────┐     ┌─────┴──────┐ V1  ┌─────┴──────┐  VG   ┌─────┴─────┐ ┌──┴──┐
     │  bias   │ VBP │ ea         ├──┬─►│ gm2        ├──┬───►│ pass      │ │ Mf  │◄─ V1 through
     │  beta   ├────►│ PMOS pair, │  │  │ NMOS CS,   │  │    │ pfet_01v8 │ │PMOS │   Cc, biased
     │  mult.  │ VBN │ NMOS       │  │  │ PMOS       │  │    └─────┬─────┘ └──┬──┘   from VBN
     └────┬────┘────►│ mirror     │  │  │ mirror     │  │          │          │
          │          └──┬──────┬──┘  │  └────────────┘  │          ├──────────┴───► VOUT
          │        VREF │  VFB │     └────── Cm1 ───────┼──────────┤          (CL, load)
          │             │      │                        └── Cm2 ───┤
          │             │      │    ┌──────────────────────┐       │
          │             │      └────┤ div: taps 5/13 and   ├───────┘
          │             │     switch│ 5/14, minimum-load   │
          │             │           │ sink, discharge      │
 VSS ─────┴─────────────┴───────────┴──────────────────────┘

 VIN ──► psr: sense capacitor on a flipped voltage follower, mirror ──► 4 pF to VG, 2 pF to Mf's gate
 EN ────► ctl: pull-down, two inverters ──► ENB, ENI: bias stop, V1 and CLAMP hold,
                                             VG and VD pull-ups, discharge
            └─ hold timer ──► HOLD, HOLDB: Mf's gate tied to its diode after EN returns
 RANGE ─► ctl: pull-down, two inverters ──► RNGB, RNGI: tap switches
```

The pins are listed in the following table.

| Pin   | Kind   | Range          | Function                                                        |
|-------|--------|----------------|-----------------------------------------------------------------|
| VIN   | supply | 1.6 to 1.98 V  | input rail, source and bulk of the PMOS                         |
| VOUT  | output | 1.3 or 1.4 V   | 50 uA to 5 mA into 10 to 100 pF                                 |
| VREF  | input  | 0.5 V          | reference, driven through 10 kOhm, valid before EN rises        |
| VSS   | ground | 0 V            | ground and substrate                                            |
| EN    | input  | 0 V or VIN     | high regulates, low turns the regulator off; pull-down of a fraction of a uA |
| RANGE | input  | 0 V or VIN     | low selects range A (1.3 V), high range B (1.4 V); pull-down of a fraction of a uA |

EN and RANGE are static CMOS inputs from the 1.8 V domain, low at most 0.3 VIN and high at least
0.7 VIN. RANGE may change while the regulator runs. Each pin's pull-down holds it low when it is
undriven and draws less than 1 uA from its driver at any level (row pin_current). VOUT is held at
VSS by the discharge device while EN is low, so no other source may drive it then. A low pulse on EN
of at least 50 ns is a complete power-down followed by an enable. A narrower pulse is not, and with
no external load it was seen to lift VOUT more than 3 % above its target.

The blocks are listed in the following table, one file each under `spice/`.

| Cell          | Ports                       | Contents                                                        |
|---------------|-----------------------------|-----------------------------------------------------------------|
| carlumo_ldo   | VIN VOUT VREF VSS EN RANGE  | top level, carlumo_core with the feedback node closed           |
| carlumo_core  | VIN VOUT VREF VSS VFBO VFBI EN RANGE | every block, feedback node split for the loop bench    |
| carlumo_ctl   | VIN VSS EN RANGE ENB ENI RNGB RNGI VBP HOLD HOLDB | pull-downs of twelve NMOS at L 19 um in series, two inverters for each pin (regular threshold where a legal level reaches the gate), hold timer of 0.72 pF refilled from VBP and emptied by ENB |
| carlumo_bias  | VIN VSS VBP VBN ENB ENI     | beta multiplier with a res_high_po resistor, start-up inverter, the devices that stop both |
| carlumo_ea    | VIN VSS VREF VFB V1 VBP     | lvt PMOS pair (48 um a side), NMOS mirror load (12 by 4 um), PMOS tail |
| carlumo_gm2   | VIN VSS V1 VG VBN VBP ENB ENI | NMOS common source at half a bias unit, PMOS mirror, NMOS sink of nine sixteenths of a unit, V1 clamp, V1 and CLAMP holds, VG pull-up |
| carlumo_pass  | VIN VG VOUT                 | pfet_01v8 pass device, W 400 um, L 0.15 um                      |
| carlumo_comp  | VIN VSS V1 VG VOUT VBN ENI HOLD HOLDB VF | Cm1 6.7 pF, Cm2 5 pF (cap_mim_m3_1), Mf with its gate VF coupled to V1 through 1.8 pF, to VIN through 0.8 pF and biased from its own diode through 1.2 MOhm, the hold pair across RB, bleeder XMB from VOUT with its gate on V1, VD pull-up |
| carlumo_psr   | VIN VSS VG VF VBN           | ripple injector: 6.5 pF sense capacitor on a flipped voltage follower, 1:1 mirror into 4 pF to VG and 0.22 of it into 2 pF to VF, sinks fed from a filtered VBN |
| carlumo_div   | VOUT VFB VSS VBN ENB RNGB RNGI | 12 res_high_po units 1.41 um wide and one split at the range B tap, two NMOS tap switches, 0.45 pF from VFB to VOUT, minimum-load sink of eight bias units, discharge device |

The loop's blocks keep their ports in their first places. The enable reaches nodes inside them
(KICK in the bias, CLAMP in the second stage, VD and VF in the feedforward and the taps of the
divider), so the control signals and VF are added after them. The design of the injector is
described in `doc/supply_rejection.rst`.

## 2. Results

The tables below hold every row of `signoff/carlumo.toml`, the locked rows of the specification
and the project's own, with the worst value over the row's corners, loads, ranges and mismatch
samples. The figures come from the `signoff run signoff/carlumo.toml -j 7` of `make datasheet` on
commit afd2d1f (2026-12-25), which judged 71 rows and 7 planted faults. Its verdict was SIGNOFF
FAIL: model_psrr_agree and model_psrr_100k_spread missed their 3 dB by 0.0014 dB, and the fault
model_diode_fixed could therefore catch nothing. These three items were then listed in
`signoff/pending` with psrr_band and the tail fault, so a run of the next commit ends in SIGNOFF
OPEN. Because the sign-off failed, `make datasheet` stopped after it, and the recipe's other runs
(crossings, curves, margins, budget) were made with its own commands on a082341, whose sources
are those of afd2d1f. It simulates carlumo_core and carlumo_bias as Magic extracted them (capacitance only), and
the rows of single blocks (psr_corner, psr_balance and the budget rows of the amplifier and the
divider alone) on their schematics. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.6 V,
-20 and 95 C) and ff_cold and ff_hot (1.98 V, -20 and 95 C). The skewed corners sf and fs are
outside every row. At fs and 95 C the first stage's input pair leaves saturation, the output rises
towards the top of its window, and some mismatch samples were seen to leave it. A row without a
range runs at range A. The datasheet gives the corner crossings of the same sources beside each row.

The locked rows of the specification, at range A, are listed in the following table.

| Row                    | What                                                    | Limit             | Worst              | Where                     | Status |
|------------------------|---------------------------------------------------------|-------------------|--------------------|---------------------------|--------|
| vout_tt                | output at tt, 50 uA and 5 mA                            | 1.261 to 1.339 V  | 1.301 to 1.302 V   | tt, 50 uA                 | met |
| vout                   | output over input, temperature and load at tt, ss and ff | 1.261 to 1.339 V  | 1.301 to 1.306 V   | ff_hot, 50 uA, 1.6 V      | met |
| vout_mismatch          | output in 30 mismatch samples, 1.6 V, 5 mA, ss          | 1.261 to 1.339 V  | 1.294 to 1.308 V   | ss_hot, 5 mA, sample 22   | met |
| pm                     | phase margin, 50 uA and 5 mA, CL 10 and 100 pF          | at least 45 deg   | 62.4 deg           | ff_cold, 100 pF, 50 uA    | met |
| pm_stretch             | phase margin, stretch goal                              | at least 60 deg   | 62.4 deg           | ff_cold, 100 pF, 50 uA    | met (goal) |
| dropout                | dropout at 5 mA, ss, 95 C                               | at most 200 mV    | 77.5 mV            | ss_hot, 5 mA              | met |
| psrr_10k               | PSRR at 10 kHz, 5 mA, 100 pF                            | at least 30 dB    | 45.1 dB            | ss_cold, 100 pF, 5 mA     | met |
| psrr_100k              | PSRR at 100 kHz, stretch goal                           | at least 20 dB    | 32.5 dB            | ss_cold, 100 pF, 5 mA     | met (goal) |
| undershoot             | undershoot, 50 uA to 5 mA in 1 us, 10 pF                | at most 250 mV    | 210.5 mV           | ss_hot, 10 pF             | met |
| load_settle            | settling to 1% after that step                          | at most 5 us      | 2.25 us            | ss_hot, 10 pF             | met |
| startup                | output within 1% after a 10 us ramp                     | at most 50 us     | 25.1 us            | ss_cold, 100 pF, 5 mA     | met |
| bias_start             | bias within 1% after a 10 us or 1 ms ramp               | at most 40 us     | 2.626 us           | ss_cold, 10u              | met |
| iq                     | quiescent current at 50 uA, tt                          | at most 150 uA    | 111.5 uA           | tt, 50 uA                 | met |
| model_psrr_agree       | model PSRR at 100 kHz against the transistors           | at most 3 dB      | 3.0014 dB          | ff_hot, 100 pF, 5 mA      | missed |
| model_psrr_range       | worst model PSRR at 10 kHz over five loads              | at least 30 dB    | 45.2 dB            | ss_cold, 100 pF           | met |

Every locked row is repeated at range B (1.4 V) as a project row, as listed in the following table.

| Row                    | What                                                    | Limit             | Worst              | Where                     | Status |
|------------------------|---------------------------------------------------------|-------------------|--------------------|---------------------------|--------|
| vout_tt_b              | output at tt, 50 uA and 5 mA                            | 1.358 to 1.442 V  | 1.402 to 1.402 V   | tt, 50 uA, range B        | met |
| vout_b                 | output over input, temperature and load at tt, ss and ff | 1.358 to 1.442 V  | 1.401 to 1.406 V   | ff_hot, 50 uA, range B, 1.6 V | met |
| vout_mismatch_b        | output in 30 mismatch samples, 1.6 V, 5 mA, ss          | 1.358 to 1.442 V  | 1.394 to 1.409 V   | ss_hot, 5 mA, range B, sample 22 | met |
| pm_b                   | phase margin, 50 uA and 5 mA, CL 10 and 100 pF          | at least 45 deg   | 59.9 deg           | ss_hot, 100 pF, 5 mA, range B | met |
| pm_stretch_b           | phase margin, stretch goal                              | at least 60 deg   | 59.9 deg           | ss_hot, 100 pF, 5 mA, range B | missed (goal) |
| gain_margin_b          | gain margin, same cases                                 | at least 10 dB    | 23.9 dB            | ff_cold, 100 pF, 50 uA, range B | met |
| dropout_b              | dropout at 5 mA, ss, 95 C                               | at most 200 mV    | 68.3 mV            | ss_hot, 5 mA, range B     | met |
| psrr_10k_b             | PSRR at 10 kHz, 5 mA, 100 pF                            | at least 30 dB    | 45.1 dB            | ss_cold, 100 pF, 5 mA, range B | met |
| psrr_100k_b            | PSRR at 100 kHz, stretch goal                           | at least 20 dB    | 29.3 dB            | ss_hot, 100 pF, 5 mA, range B | met (goal) |
| undershoot_b           | undershoot, 50 uA to 5 mA in 1 us, 10 pF                | at most 250 mV    | 212.0 mV           | ss_hot, 10 pF, range B    | met |
| load_settle_b          | settling to 1% after that step                          | at most 5 us      | 2.403 us           | ss_hot, 10 pF, range B    | met |
| startup_b              | output within 1% after a 10 us ramp                     | at most 50 us     | 25.3 us            | ss_cold, 100 pF, 5 mA, range B | met |
| iq_b                   | quiescent current at 50 uA, tt                          | at most 150 uA    | 112.1 uA           | tt, 50 uA, range B        | met |

The rows of the pins, the modes and the transients that no locked row holds are listed in the
following table, each at every corner unless it says otherwise.

| Row                    | What                                                    | Limit             | Worst              | Where                     | Status |
|------------------------|---------------------------------------------------------|-------------------|--------------------|---------------------------|--------|
| gain_margin            | gain margin, the cases of pm                            | at least 10 dB    | 23.0 dB            | ff_cold, 100 pF, 50 uA    | met |
| vout_pins_a            | output, RANGE at 0.3 VIN, EN at 0.7 VIN, 50 uA and 5 mA | 1.261 to 1.339 V  | 1.301 to 1.306 V   | ff_hot, 50 uA, range A    | met |
| vout_pins_b            | output, RANGE and EN at 0.7 VIN, 50 uA and 5 mA         | 1.358 to 1.442 V  | 1.401 to 1.406 V   | ff_hot, 50 uA, range B    | met |
| pm_pins_a              | phase margin at the pin levels of vout_pins_a           | at least 45 deg   | 62.4 deg           | ff_cold, 100 pF, 50 uA, range A | met |
| pm_pins_b              | phase margin at the pin levels of vout_pins_b           | at least 45 deg   | 59.9 deg           | ss_hot, 100 pF, 5 mA, range B | met |
| range_settle           | within 1% of the new target after RANGE changes, both ways, 0, 50 uA, 5 mA, 10 and 100 pF | at most 20 us     | 0.9 us             | ss_hot, 10 pF, 5 mA, range B | met |
| range_excursion        | excursion past the new target after it is first reached | at most 3%        | 0.955 %            | ff_hot, 100 pF, 0, range B | met |
| load_release           | peak after the 5 mA to 50 uA release, 10 pF             | at most 250 mV    | 88.9 mV            | ss_hot, 10 pF             | met |
| load_release_b         | the same at range B                                     | at most 250 mV    | 87.5 mV            | ss_hot, 10 pF, range B    | met |
| startup_peak           | power-up peak above the target, EN tied to VIN, both ranges, 0 and 50 uA | at most 3%        | 2.563 %            | ff_hot, 100 pF, 0, range A | met |
| shutdown_iq            | VIN current with EN at 0 V, tt and ss_cold              | at most 1 uA      | 0.0451 uA          | tt, 5 mA                  | met |
| shutdown_iq_all        | VIN current with EN at 0 V                              | at most 50 uA     | 24.8 uA            | ff_hot, 5 mA              | met |
| shutdown_vout          | VOUT through a 10 us supply ramp with EN at 0 V         | at most 0.1 V     | 0.0601 V           | ss_hot, 5 mA              | met |
| disable_discharge      | VOUT below 0.1 V after EN falls, no load, 100 pF, both ranges | at most 20 us     | 0.35 us            | ss_hot, 100 pF, 0, range B | met |
| disable_peak           | highest VOUT after EN falls, 0 and 5 mA, 10 and 100 pF  | at most 1.339 V   | 1.306 V            | ff_hot, 10 pF, 0          | met |
| disable_peak_b         | the same at range B                                     | at most 1.442 V   | 1.407 V            | ff_hot, 10 pF, 0, range B | met |
| enable_settle          | within 1% of the target after EN rises, both ranges, 50 uA and 5 mA, 10 and 100 pF | at most 50 us     | 19.8 us            | ss_cold, 10 pF, 5 mA, range B | met |
| enable_peak            | peak above the target after EN rises, 0 and 50 uA       | at most 3%        | 2.584 %            | ff_hot, 100 pF, 0, range A | met |

The rows of supply rejection, the enable edges and the pins are project rows at every corner and
both ranges unless they say otherwise, as listed in the following table.

| Row                    | What                                                    | Limit             | Worst              | Where                     | Status |
|------------------------|---------------------------------------------------------|-------------------|--------------------|---------------------------|--------|
| psrr_1m                | PSRR at 1 MHz, range A, 50 uA and 5 mA, 10 and 100 pF   | at least 10 dB    | 11.9 dB            | ss_cold, 100 pF, 50 uA, range A | met |
| psrr_1m_b              | the same at range B                                     | at least 4 dB     | 8.479 dB           | ss_hot, 100 pF, 5 mA, range B | met |
| psrr_band              | worst PSRR from 100 kHz to 10 MHz, both ranges, same cases | at least 1 dB     | -1.515 dB          | ss_cold, 10 pF, 50 uA, range A | missed |
| psrr_1m_goal           | the cases of psrr_1m and psrr_1m_b, goal                | at least 20 dB    | 8.479 dB           | ss_hot, 100 pF, 5 mA, range B | missed (goal) |
| psrr_band_goal         | the cases of psrr_band, goal                            | at least 6 dB     | -1.515 dB          | ss_cold, 10 pF, 50 uA, range A | missed (goal) |
| psr_corner             | corner of the injector's current into a held VG (block alone) | at least 20 MHz   | 21.1 MHz           | ss_cold                   | met |
| psr_balance            | injector's net DC current into VG over the sink's, VG 0.05 V to VIN less 0.3 V (block alone) | at most 0.25      | 5.38e-05           | ss_cold                   | met |
| psr_balance_mismatch   | the same in 30 mismatch samples, 1.6 V, ss              | at most 0.25      | 9.68e-05           | ss_cold, sample 27        | met |
| line_step              | distance from the target through 1.98 to 1.6 V and back in 1 us, 50 uA and 5 mA, 10 pF | at most 5%        | 2.483 %            | ss_cold, 10 pF, 50 uA, range A | met |
| line_step_goal         | the same, goal                                          | at most 2%        | 2.483 %            | ss_cold, 10 pF, 50 uA, range A | missed (goal) |
| noise                  | output noise, 10 Hz to 1 MHz, 5 mA, 100 pF, tt and ss_hot | at most 175 uVrms | 173.5 uVrms        | ss_hot, 100 pF, 5 mA, range A | met |
| en_glitch              | peak above the target after EN low for 50 ns to 5 us, no load and 50 uA, 10 and 100 pF | at most 3%        | 2.719 %            | ff_hot, 100 pF, 0, range A | met |
| shutdown_iq_pins       | VIN current, EN at 0.3 VIN, RANGE at 0.3 and 0.7 VIN, tt and ss_cold | at most 1 uA      | 0.152 uA           | tt, 5 mA                  | met |
| pin_current            | current into EN and into RANGE at 0.3 VIN and at VIN    | at most 1 uA      | 0.451 uA           | ff_cold                   | met |
| iq_pins                | quiescent current at 50 uA, EN and RANGE at 0.7 VIN, tt | at most 150 uA    | 112.9 uA           | tt, 50 uA, range B        | met |

The rows of the model and of the output-error budget are listed in the following table.

| Row                    | What                                                    | Limit             | Worst              | Where                     | Status |
|------------------------|---------------------------------------------------------|-------------------|--------------------|---------------------------|--------|
| model_psrr_10k_spread  | largest model error at 10 kHz, 50 uA, 500 uA, 5 mA      | at most 3 dB      | 1.633 dB           | ff_hot, 100 pF            | met |
| model_psrr_100k_spread | largest model error at 100 kHz, same loads              | at most 3 dB      | 3.0014 dB          | ff_hot, 100 pF            | missed |
| model_psrr_10k_spread_b | the same at 10 kHz, range B                             | at most 3 dB      | 1.158 dB           | ff_hot, 100 pF, range B   | met |
| model_psrr_100k_spread_b | the same at 100 kHz, range B                            | at most 3 dB      | 1.965 dB           | ss_hot, 100 pF, range B   | met |
| model_iq               | model quiescent current against the transistors, 50 uA  | at most 10%       | 1.264 %            | tt, 10 pF                 | met |
| model_undershoot       | model undershoot against the transistors, 1 us, 10 pF   | at most 20%       | 9.535 %            | ss_hot, 10 pF             | met |
| model_psrr_1m          | largest model error at 1 MHz, 50 uA, 500 uA, 5 mA, both ranges | at most 3 dB      | 2.236 dB           | ss_cold, 100 pF, range B  | met |
| model_off_iq           | model VIN current with EN low against the transistors, tt | at most 0.5 uA    | 0.0353 uA          | tt, 10 pF                 | met |
| model_powerup          | lowest model VOUT through the power-up of model_step    | at least -50 mV   | -6.5e-10 V         | ff_hot, 10 pF             | met |
| model_extracted        | extracted capacitors on the model's transistor side     | at least 1        | 859.0              | tt, 100 pF                | met |
| budget_offset          | first-stage offset term, 3 sigma about the mean         | -18 to 18 mV      | -9.437 to 11.3 mV  | ss_hot, 3 sigma           | met |
| budget_ratio           | divider ratio term, 3 sigma about the mean              | -5 to 5 mV        | -1.92 to 2.481 mV  | ss_hot, 3 sigma           | met |
| budget_ratio_b         | the same at range B                                     | -5 to 5 mV        | -2.384 to 2.941 mV | ss_hot, range B, 3 sigma  | met |
| budget_load            | load term, every sample                                 | -8 to 8 mV        | 0.0906 to 0.208 mV | ss_hot, sample 16         | met |
| budget_ea_offset       | offset term of the amplifier alone (schematic)          | -18 to 18 mV      | -12.1 to 15.1 mV   | ss_cold, 3 sigma          | met |
| budget_div_ratio       | ratio term of the divider alone (schematic)             | -5 to 5 mV        | -2.529 to 2.841 mV | ss_hot, 3 sigma           | met |
| budget_div_ratio_b     | the same at range B (schematic)                         | -5 to 5 mV        | -2.729 to 3.107 mV | ss_hot, range B, 3 sigma  | met |

The model rows compare the Verilog-A model (`model/carlumo_ldo_model.va`, compiled by `make
model`) with the extracted regulator. Its card is fitted at each corner to the blocks simulated
alone as schematics at the regulator's operating point with 500 uA at range A, the injector
among them, and it adds the couplings between the core's named nets from the extraction, so
sign-off labels these rows "on the schematic"; the transistor side runs the extracted core, which
model_extracted holds. The model agrees within 2.3 dB everywhere but at ff_hot and 5 mA, where its
PSRR at 100 kHz stays 3.0 dB above the transistors' (`signoff/pending`).

The planted faults of that run: the injector's sense capacitor on VIN fails psrr_1m (-1.08 dB at
tt), the start-up device that never conducts fails bias_start and startup, the tap switches'
gates swapped fail vout_tt_b (1.3014 V at range B), and the bias core's enable devices on the
other inverter of EN fail shutdown_iq (46.6 uA). The amplifier's tail drawn at L 13 um now leaves
the faulted regulator above its window at ff_hot, so the model bench gives no figure there and
the fault is not caught, and the diode of Mf held still in the model cannot be caught while
model_psrr_agree misses without it. Both misses are listed in `signoff/pending`. The divider taps
taken one unit off in the layout script fail LVS of carlumo_ldo. Their figures are in
`doc/design_review.rst`, sections 6.2 and 7.2, and the error budget in `doc/error_budget.rst`.

The injector meets PSRR at 1 MHz at both ranges, but from 100 kHz to 10 MHz the extracted
regulator still passes ripple at 10 MHz with 10 pF (psrr_band, -1.52 dB at ss_cold, 50 uA), because
the drawn block is slower than its schematic; the attempts are in the note on supply rejection
over the band against output noise. The stretch goal of 60 degrees of phase margin is now missed at
range B by 0.06 degrees (59.9 degrees at ss_hot, 5 mA, 100 pF). The largest load capacitance held
is given in the datasheet's limits of use, from the margins run of `make datasheet` on the same
sources.

`signoff/pending`, which CI prints, lists every row still open and every part of the
specification not built yet, with its reason. The review findings and the test or run that covers
each are in `doc/design_review.rst`, and the older runs at the crossings of the corners in
`doc/corner_crossings.rst`.

## 3. Layout

`layout/carlumo_layout.py` draws three cells with devices from the kit's generators in Magic, and
`make gds` writes them under `build/gds`. Each drawn cell has a sign-off configuration of its own,
which runs DRC in KLayout and Magic's full rules, LVS in netgen and extraction, as listed in the
following table. The carlumo_ldo and carlumo_bias figures come from `signoff run
signoff/carlumo_ldo.toml -j 2` and `signoff run signoff/carlumo_bias.toml -j 2` on commit b4ee536
(2026-12-25), whose circuit and layout are those of afd2d1f, and the carlumo_core row from the run
of section 2.

| Cell         | Size             | Configuration               | Row                              | Verdict       |
|--------------|------------------|-----------------------------|----------------------------------|---------------|
| carlumo_ldo  | 244 x 492 um (119780 um2) | `signoff/carlumo_ldo.toml`  | vout 1.3011 to 1.3059 V and vout_b 1.4015 to 1.4063 V at every corner | SIGNOFF PASS |
| carlumo_bias | 5078 um2         | `signoff/carlumo_bias.toml` | bias start-up, met               | SIGNOFF PASS  |
| carlumo_core | inside carlumo_ldo | `signoff/carlumo.toml` (extraction) | every row of section 2          | see section 2 |

The ripple injector is drawn above the pass device, beside its gate strap, with its sense
capacitor over its resistors. The split unit of the divider is drawn as a pair of each piece about
the middle of the divider's row with short dummies, and the tap switches stand between its halves.
The pull-down stacks of the pins, the hold timer and the hold pair of Mf's gate are rows of the
amplifier column.

EN and RANGE are pins on metal 4 on the bottom edge, beside VREF and VSS; VIN and VOUT are on
metal 5 over the pass device.

The floorplan, guard rings and the resistance of the load-current paths are described in
`doc/layout.rst`. The view below is `doc/carlumo_ldo.png`, made by `make png`.

![carlumo_ldo](doc/carlumo_ldo.png)

## 4. Set-up

Two commands do all the set-up on a fresh machine, from the project's root:

```
make sim     # the regulator at the typical corner: its table of results through signoff sim
make test    # pytest, then signoff run on every configuration in signoff/
```

Both build the Python venv in `build/venv` from `requirements.txt`. `make test` also builds the
gm/ID tables in `build/gmid` (also `make gmid`) and the layout in `build/gds` (also `make gds`).
`make test` runs each sign-off on every core of the machine (`SIGNOFF_JOBS`). `.ci/run` installs
what is missing and calls `make test`.

`make model` compiles the Verilog-A model into `build/model` with OpenVAF, and `make test`
builds it too.

Some records are kept outside CI. `make datasheet` runs the whole sign-off, the corner
crossings, the `curves` bench at the five corners and both ranges, the `margins` sweep of load
capacitance and the error budget, and writes `doc/datasheet.md` with its plots in
`doc/datasheet/`. It refuses to start on a tree with uncommitted changes, records each run's
command, commit and date, and a digest of `spice/`, `layout/`, `benches/`, `model/` and the
measurement code, which a test holds against the sources.
`make budget` prints the output-error budget of the last sign-off run (`doc/error_budget.rst`).
`make ablation` runs the loop bench with and without the feedforward device Mf, and `make
crossings` runs the shortest bench of each block at the corner crossings of
`signoff/crossings/carlumo_crossings.toml`. `make png` renews the layout view with KLayout's
module under `$PYTHON_EXE`.

## 5. Tools

The project needs the following tools on PATH, with the sky130A kit under `$PDK_ROOT`:

| Tool     | Use                                                                   |
|----------|-----------------------------------------------------------------------|
| ngspice  | every simulation, and the sweeps behind the gm/ID tables              |
| signoff  | the project's sign-off: benches at every corner, limits, planted faults |
| Magic    | the kit's device generators, DRC and extraction of the layout          |
| netgen   | LVS of the layout                                                     |
| KLayout  | DRC and the PNG view of the layout                                    |
| OpenVAF  | compiles the Verilog-A model for ngspice                              |
| Python 3 | layout script (gdstk), gm/ID tables and bench measurements (numpy, scipy, matplotlib, pytest) |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

## 6. Files

The project is laid out as follows.

| Path                 | Contents                                                        |
|----------------------|-----------------------------------------------------------------|
| `spice/`             | the hand-written subcircuits                                    |
| `layout/`            | the layout script and the PNG view script                       |
| `model/`             | the Verilog-A model of the regulator                            |
| `benches/`           | one ngspice testbench per locked figure group, and the shared rail, reference and load |
| `carlumo/`           | gm/ID table generator, waveform measurements, bench post-processing, the model's card fit, the error budget and the datasheet generator |
| `signoff/`           | sign-off configuration, locked limits and the pending list; `crossings/` holds the configuration of the corner crossings, which CI does not run |
| `tests/`             | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/`               | datasheet with its plots, design review, layout, corner crossings, error budget, the design note on supply rejection, the layout view and notes on design failures |
