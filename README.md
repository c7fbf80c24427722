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
stage has recovered after EN returns, so that a pulse on EN of any width is safe. RANGE selects the
tap of the feedback divider.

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
of any width is a complete power-down followed by an enable.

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
commit 9707e75 (2026-12-25), whose verdict was SIGNOFF PASS with 56 of 56 rows and 6 of 6 planted
faults. It simulates carlumo_core and carlumo_bias as Magic extracted them (capacitance only). The
corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.6 V, -20 and 95 C) and ff_cold and ff_hot
(1.98 V, -20 and 95 C). A row without a range runs at range A. The schematic was run only for
single benches while the modes were designed; the datasheet gives the corner crossings of the
same commit beside each row.

The locked rows of the specification, at range A, are listed in the following table.

| Row                    | What                                                    | Limit             | Worst              | Where                     | Status |
|------------------------|---------------------------------------------------------|-------------------|--------------------|---------------------------|--------|
| vout_tt                | output at tt, 50 uA and 5 mA                            | 1.261 to 1.339 V  | 1.3011 to 1.3012 V | tt                        | met    |
| vout                   | output over input, temperature, load and process        | 1.261 to 1.339 V  | 1.3008 to 1.3041 V | ff_hot, 50 uA, 1.6 V      | met    |
| vout_mismatch          | output in 30 mismatch samples, 1.6 V, 5 mA, ss          | 1.261 to 1.339 V  | 1.2921 to 1.3136 V | ss_cold, sample 20 (high) | met    |
| pm                     | phase margin, 50 uA and 5 mA, CL 10 and 100 pF          | at least 45 deg   | 61.2 deg           | ff_cold, 50 uA, 100 pF    | met    |
| pm_stretch             | phase margin, stretch goal                              | at least 60 deg   | 61.2 deg           | ff_cold, 50 uA, 100 pF    | met    |
| dropout                | dropout at 5 mA, ss, 95 C                               | at most 200 mV    | 78.5 mV            | ss_hot, 5 mA              | met    |
| psrr_10k               | PSRR at 10 kHz, 5 mA, 100 pF                            | at least 30 dB    | 44.8 dB            | ss_cold                   | met    |
| psrr_100k              | PSRR at 100 kHz, stretch goal                           | at least 20 dB    | 25.3 dB            | ss_hot                    | met    |
| undershoot             | undershoot, 50 uA to 5 mA in 1 us, 10 pF                | at most 250 mV    | 200.7 mV           | ss_hot                    | met    |
| load_settle            | settling to 1% after that step                          | at most 5 us      | 2.08 us            | ss_hot                    | met    |
| startup                | output within 1% after a 10 us ramp                     | at most 50 us     | 16.6 us            | ss_cold, 5 mA, 100 pF     | met    |
| bias_start             | bias within 1% after a 10 us or 1 ms ramp               | at most 40 us     | 2.26 us            | ss_cold, 10 us ramp       | met    |
| iq                     | quiescent current at 50 uA, tt                          | at most 150 uA    | 90.1 uA            | tt                        | met    |
| model_psrr_agree       | model PSRR at 100 kHz against the transistors           | at most 3 dB      | 1.00 dB            | ff_hot, 50 uA             | met    |
| model_psrr_range       | worst model PSRR at 10 kHz over five loads              | at least 30 dB    | 45.1 dB            | ss_cold                   | met    |

Every locked row is repeated at range B (1.4 V) as a project row, as listed in the following table.

| Row                    | What                                                    | Limit             | Worst              | Where                     | Status |
|------------------------|---------------------------------------------------------|-------------------|--------------------|---------------------------|--------|
| vout_tt_b              | output at tt, 50 uA and 5 mA                            | 1.358 to 1.442 V  | 1.4012 to 1.4013 V | tt                        | met    |
| vout_b                 | output over input, temperature, load and process        | 1.358 to 1.442 V  | 1.4011 to 1.4043 V | ff_hot, 50 uA, 1.6 V      | met    |
| vout_mismatch_b        | output in 30 mismatch samples, 1.6 V, 5 mA, ss          | 1.358 to 1.442 V  | 1.3915 to 1.4153 V | ss_cold, sample 20 (high) | met    |
| pm_b                   | phase margin, 50 uA and 5 mA, CL 10 and 100 pF          | at least 45 deg   | 56.8 deg           | ss_hot, 5 mA, 100 pF      | met    |
| pm_stretch_b           | phase margin, stretch goal                              | at least 60 deg   | 56.8 deg           | ss_hot, 5 mA, 100 pF      | missed (goal) |
| gain_margin_b          | gain margin, same cases                                 | at least 10 dB    | 24.7 dB            | ff_cold, 50 uA, 100 pF    | met    |
| dropout_b              | dropout at 5 mA, ss, 95 C                               | at most 200 mV    | 69.2 mV            | ss_hot, 5 mA              | met    |
| psrr_10k_b             | PSRR at 10 kHz, 5 mA, 100 pF                            | at least 30 dB    | 44.5 dB            | ss_cold                   | met    |
| psrr_100k_b            | PSRR at 100 kHz, stretch goal                           | at least 20 dB    | 21.9 dB            | ss_hot                    | met    |
| undershoot_b           | undershoot, 50 uA to 5 mA in 1 us, 10 pF                | at most 250 mV    | 201.3 mV           | ss_hot                    | met    |
| load_settle_b          | settling to 1% after that step                          | at most 5 us      | 2.21 us            | ss_hot                    | met    |
| startup_b              | output within 1% after a 10 us ramp                     | at most 50 us     | 17.2 us            | ss_cold, 5 mA, 100 pF     | met    |
| iq_b                   | quiescent current at 50 uA, tt                          | at most 150 uA    | 90.8 uA            | tt                        | met    |

The rows of the pins, the modes and the transients that no locked row holds are listed in the
following table, each at every corner unless it says otherwise.

| Row                    | What                                                    | Limit             | Worst              | Where                     | Status |
|------------------------|---------------------------------------------------------|-------------------|--------------------|---------------------------|--------|
| gain_margin            | gain margin, the cases of pm                            | at least 10 dB    | 23.7 dB            | ff_cold, 50 uA, 100 pF    | met    |
| vout_pins_a            | output, RANGE at 0.3 VIN, EN at 0.7 VIN, 50 uA and 5 mA | 1.261 to 1.339 V  | 1.3008 to 1.3040 V | ff_hot, 50 uA             | met    |
| vout_pins_b            | output, RANGE and EN at 0.7 VIN, 50 uA and 5 mA         | 1.358 to 1.442 V  | 1.4011 to 1.4042 V | ff_hot, 50 uA             | met    |
| pm_pins_a              | phase margin at the pin levels of vout_pins_a           | at least 45 deg   | 61.2 deg           | ff_cold, 50 uA, 100 pF    | met    |
| pm_pins_b              | phase margin at the pin levels of vout_pins_b           | at least 45 deg   | 56.8 deg           | ss_hot, 5 mA, 100 pF      | met    |
| range_settle           | within 1% of the new target after RANGE changes, both ways, 0, 50 uA, 5 mA, 10 and 100 pF | at most 20 us | 0.946 us | ss_cold, rising, no load, 10 pF | met |
| range_excursion        | excursion past the new target after it is first reached | at most 3%        | 0.84%              | ff_hot, rising, no load, 100 pF | met |
| load_release           | peak after the 5 mA to 50 uA release, 10 pF             | at most 250 mV    | 85.4 mV            | ss_hot                    | met    |
| load_release_b         | the same at range B                                     | at most 250 mV    | 83.5 mV            | ss_hot                    | met    |
| startup_peak           | power-up peak above the target, EN tied to VIN, both ranges, 0 and 50 uA | at most 3% | 1.88% | ff_hot, range A, no load, 100 pF | met |
| shutdown_iq            | VIN current with EN at 0 V, tt and ss_cold              | at most 1 uA      | 0.044 uA           | tt                        | met    |
| shutdown_iq_all        | VIN current with EN at 0 V                              | at most 50 uA     | 24.8 uA            | ff_hot                    | met    |
| shutdown_vout          | VOUT through a 10 us supply ramp with EN at 0 V         | at most 0.1 V     | 0.059 V            | ss_hot                    | met    |
| disable_discharge      | VOUT below 0.1 V after EN falls, no load, 100 pF, both ranges | at most 20 us | 1.51 us          | ss_hot, range B           | met    |
| disable_peak           | highest VOUT after EN falls, 0 and 5 mA, 10 and 100 pF  | at most 1.339 V   | 1.3042 V           | ff_hot, no load, 10 pF    | met    |
| disable_peak_b         | the same at range B                                     | at most 1.442 V   | 1.4044 V           | ff_hot, no load, 10 pF    | met    |
| enable_settle          | within 1% of the target after EN rises, both ranges, 50 uA and 5 mA, 10 and 100 pF | at most 50 us | 13.0 us | ss_cold, range B, 5 mA, 100 pF | met |
| enable_peak            | peak above the target after EN rises, 0 and 50 uA       | at most 3%        | 2.05%              | ff_hot, range A, no load, 100 pF | met |

The rows of the model and of the output-error budget are listed in the following table.

| Row                    | What                                                    | Limit             | Worst              | Where                     | Status |
|------------------------|---------------------------------------------------------|-------------------|--------------------|---------------------------|--------|
| model_psrr_10k_spread  | largest model error at 10 kHz, 50 uA, 500 uA, 5 mA      | at most 3 dB      | 2.06 dB            | ff_hot                    | met    |
| model_psrr_100k_spread | largest model error at 100 kHz, same loads              | at most 3 dB      | 1.00 dB            | ff_hot                    | met    |
| model_psrr_10k_spread_b | the same at 10 kHz, range B                            | at most 3 dB      | 2.09 dB            | ff_hot                    | met    |
| model_psrr_100k_spread_b | the same at 100 kHz, range B                          | at most 3 dB      | 2.20 dB            | ss_hot                    | met    |
| model_iq               | model quiescent current against the transistors, 50 uA  | at most 10%       | 0.14%              | tt                        | met    |
| model_undershoot       | model undershoot against the transistors, 1 us, 10 pF   | at most 20%       | 10.6%              | tt (0.29% at ss_hot)      | met    |
| model_extracted        | extracted capacitors on the model's transistor side     | at least 1        | 404                | every corner              | met    |
| budget_offset          | first-stage offset term, 3 sigma about the mean         | -18 to 18 mV      | -11.4 to 15.1 mV   | ss_cold                   | met    |
| budget_ratio           | divider ratio term, 3 sigma about the mean              | -5 to 5 mV        | -2.8 to 3.4 mV     | ss_hot                    | met    |
| budget_ratio_b         | the same at range B                                     | -5 to 5 mV        | -3.1 to 3.6 mV     | ss_hot                    | met    |
| budget_load            | load term, every sample                                 | -8 to 8 mV        | 0.19 mV            | ss_hot, sample 2          | met    |
| budget_ea_offset       | offset term of the amplifier alone (schematic)          | -18 to 18 mV      | -12.3 to 14.9 mV   | ss_cold                   | met    |
| budget_div_ratio       | ratio term of the divider alone (schematic)             | -5 to 5 mV        | -2.5 to 2.8 mV     | ss_hot                    | met    |
| budget_div_ratio_b     | the same at range B (schematic)                         | -5 to 5 mV        | -2.7 to 3.1 mV     | ss_hot                    | met    |

The model rows compare the Verilog-A model (`model/carlumo_ldo_model.va`, compiled by `make
model`) with the extracted regulator. Its card is fitted at each corner to the blocks simulated
alone as schematics at the regulator's operating point with 500 uA at range A, so sign-off labels
these rows "on the schematic"; the transistor side runs the extracted core, which model_extracted
holds. The planted faults are all caught in that run: the start-up device that never conducts
fails bias_start and startup, the amplifier's tail drawn at L 13 um fails model_psrr_range in the
model and the transistors alike, the diode of Mf held still in the model fails model_psrr_agree,
the tap switches' gates swapped fail vout_tt_b (1.3011 V at range B), and the bias core's enable
devices on the other inverter of EN fail shutdown_iq (28.0 uA). The divider taps taken one unit
off in the layout script fail LVS of carlumo_ldo. Their figures are in `doc/design_review.rst`,
sections 5.2 and 6.2, and the error budget in `doc/error_budget.rst`.

The stretch goal of 60 degrees of phase margin is missed at range B, where the pass device has
less headroom (56.8 degrees at ss_hot, 5 mA, 100 pF). A stretch row gates nothing, and the miss is
listed in `signoff/pending` under a key of the project's own. The largest load capacitance at
which every corner keeps 45 degrees and 10 dB is 220 pF at both ranges, from the margins run of
`make datasheet` on the same commit (datasheet, section 6.7). At 330 pF and 50 uA the phase margin
falls to 35.5 degrees at ff_hot, and at 1 nF and 50 uA the gain margin is negative at every corner
but ss_cold at range B (-3.9 to +0.1 dB).

`signoff/pending`, which CI prints, lists every row still open and every part of the
specification not built yet, with its reason. The review findings and the test or run that covers
each are in `doc/design_review.rst`, and the older runs at the crossings of the corners in
`doc/corner_crossings.rst`.

## 3. Layout

`layout/carlumo_layout.py` draws three cells with devices from the kit's generators in Magic, and
`make gds` writes them under `build/gds`. Each drawn cell has a sign-off configuration of its own,
which runs DRC in KLayout and Magic's full rules, LVS in netgen and extraction, as listed in the
following table. The carlumo_ldo and carlumo_bias figures come from `signoff run` of each
configuration on commit 5384410 (2026-12-25), whose circuit and layout are those of dbb9d6c, and
the carlumo_core row from the run of section 2.

| Cell         | Size             | Configuration               | Row                              | Verdict       |
|--------------|------------------|-----------------------------|----------------------------------|---------------|
| carlumo_ldo  | 220 x 377 um (83027 um2) | `signoff/carlumo_ldo.toml`  | vout 1.3008 to 1.3040 V and vout_b 1.4011 to 1.4042 V at every corner | SIGNOFF PASS |
| carlumo_bias | 5078 um2         | `signoff/carlumo_bias.toml` | bias start-up, met               | SIGNOFF PASS  |
| carlumo_core | inside carlumo_ldo | `signoff/carlumo.toml` (extraction) | every row of both ranges and the enable | SIGNOFF PASS |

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
| `doc/`               | datasheet with its plots, design review, layout, corner crossings, error budget, the layout view and notes on design failures |
