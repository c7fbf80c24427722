# Carlumo

Carlumo is a capacitor-less low-dropout regulator on SKY130. It takes the 1.8 V rail (1.6 to 1.98 V)
and holds 1.3 V at 50 uA to 5 mA for the clock-and-data-recovery slice of an optical receiver, whose
own 10 to 100 pF of on-chip decoupling is the only output capacitance. Stability without an
external capacitor comes from nested Miller compensation with a feedforward PMOS (NMCF): the outer
Miller capacitor runs from VOUT to the first-stage output V1, the inner one from VOUT to the pass
gate VG, and the feedforward device Mf drives VOUT from V1. Every bias current comes from one
self-biased beta multiplier with its own start-up.

This release is the first complete cut at transistor level. Every block is a hand-written SPICE
subcircuit on the kit under `$PDK_ROOT`, simulated with junction areas and estimated wire loads.
No layout is drawn yet.

## 1. Block diagram

The signal path is shown below. VREF enters through 10 kOhm from the system.

```
 VIN ─────┬────────────────┬──────────────────┬────────────────────┬──────────┐
          │                │                  │                    │          │
     ┌────┴────┐     ┌─────┴──────┐ V1  ┌─────┴──────┐  VG   ┌─────┴─────┐ ┌──┴──┐
     │  bias   │ VBP │ ea         ├──┬─►│ gm2        ├──┬───►│ pass      │ │ Mf  │◄─ V1 through
     │  beta   ├────►│ PMOS pair, │  │  │ NMOS CS,   │  │    │ pfet_01v8 │ │PMOS │   Cc, biased
     │  mult.  │ VBN │ NMOS       │  │  │ PMOS       │  │    └─────┬─────┘ └──┬──┘   from VBP
     └────┬────┘────►│ mirror     │  │  │ mirror     │  │          │          │
          │          └──┬──────┬──┘  │  └────────────┘  │          ├──────────┴───► VOUT
          │        VREF │  VFB │     └────── Cm1 ───────┼──────────┤          (CL, load)
          │             │      │                        └── Cm2 ───┤
          │             │      │    ┌──────────────────────┐       │
          │             │      └────┤ div: 8 over 5 units, ├───────┘
          │             │           │ minimum-load sink    │
 VSS ─────┴─────────────┴───────────┴──────────────────────┘
```

The pins are listed in the following table.

| Pin  | Kind   | Range         | Function                                   |
|------|--------|---------------|--------------------------------------------|
| VIN  | supply | 1.6 to 1.98 V | input rail, source and bulk of the PMOS    |
| VOUT | output | 1.3 V         | 50 uA to 5 mA into 10 to 100 pF            |
| VREF | input  | 0.5 V         | reference, driven through 10 kOhm          |
| VSS  | ground | 0 V           | ground and substrate                       |

The blocks are listed in the following table, one file each under `spice/`.

| Cell          | Ports                   | Contents                                                        |
|---------------|-------------------------|-----------------------------------------------------------------|
| carlumo_ldo   | VIN VOUT VREF VSS       | top level, carlumo_core with the feedback node closed           |
| carlumo_core  | VIN VOUT VREF VSS VFBO VFBI | all blocks and estimated wire loads, feedback node split for the loop bench |
| carlumo_bias  | VIN VSS VBP VBN         | beta multiplier with a res_high_po resistor, start-up inverter  |
| carlumo_ea    | VIN VSS VREF VFB V1 VBP | lvt PMOS pair, NMOS mirror load, PMOS tail                      |
| carlumo_gm2   | VIN VSS V1 VG VBN       | NMOS common source, PMOS mirror, NMOS sink                      |
| carlumo_pass  | VIN VG VOUT             | pfet_01v8 pass device, W 400 um, L 0.15 um                      |
| carlumo_comp  | VIN VSS V1 VG VOUT VBP  | Cm1 8 pF, Cm2 10 pF (cap_mim_m3_1), Mf with its gate coupled to V1 through 3 pF and biased from VBP |
| carlumo_div   | VOUT VFB VSS VBN        | 13 res_high_po units 1 um wide (8 above VFB, 5 below), 44 uA minimum-load sink |

## 2. Results

The table below holds every locked row of the specification, with the worst value over its
corners, loads and mismatch samples. All figures come from the schematic with estimated wire
loads, from the `signoff run signoff/carlumo.toml` of `.ci/run` on commit RUN_COMMIT
(RUN_DATE). The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.6 V, -20 and 95 C) and
ff_cold and ff_hot (1.98 V, -20 and 95 C).

RESULTS_TABLE

The rows still open, and every part of the specification not built yet, are listed with their
reasons in `signoff/pending`, which CI prints. The review findings and the test or run that covers
each are in `doc/design_review.rst`.

## 3. Set-up

Two commands do all the set-up on a fresh machine, from the project's root:

```
make sim     # the regulator at the typical corner: its table of results through signoff sim
make test    # pytest, then signoff run on every configuration in signoff/
```

Both build the Python venv in `build/venv` from `requirements.txt`, and `make test` also builds
the gm/ID tables in `build/gmid` (also `make gmid`). `.ci/run` installs what is missing and calls
`make test`.

## 4. Tools

The project needs the following tools on PATH, with the sky130A kit under `$PDK_ROOT`:

| Tool     | Use                                                                   |
|----------|-----------------------------------------------------------------------|
| ngspice  | every simulation, and the sweeps behind the gm/ID tables              |
| signoff  | the project's sign-off: benches at every corner, limits, planted faults |
| Magic    | DRC and extraction of the layout (once drawn)                         |
| netgen   | LVS of the layout (once drawn)                                        |
| KLayout  | DRC and PNG views of the layout (once drawn)                          |
| OpenVAF  | compiles the Verilog-A model (once written)                           |
| Python 3 | gm/ID tables and bench measurements (numpy, scipy, matplotlib, pytest) |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

## 5. Files

The project is laid out as follows.

| Path                 | Contents                                                        |
|----------------------|-----------------------------------------------------------------|
| `spice/`             | the hand-written subcircuits                                    |
| `benches/`           | one ngspice testbench per locked figure group, and the shared rail, reference and load |
| `carlumo/`           | gm/ID table generator, waveform measurements, bench post-processing |
| `signoff/`           | sign-off configuration, locked limits and the pending list      |
| `tests/`             | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/`               | design review and notes on design failures                      |
