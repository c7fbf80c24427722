# ---------------------------------------------------------------------------
# make_psr.py -- writes the run files of the ripple injector's cases
# ---------------------------------------------------------------------------
# Generated files: psr_block_ok, psr_block_dead, psr_balance_ok, psr_balance_top,
# model_injection_ok, model_injection_dead, model_injection_inverted, linestep_ok and
# noise_ok, in the layout of ngspice's wrdata.

import math
import shutil

import numpy as np

from make_loop_ac import HERE, write

US = 1e-6

# ---- Injector alone ----
# 6.5 pF behind a first-order corner at 20 MHz into VG, and 3 pF into VF
CEFF = 6.5e-12
CORNER = 20e6
CVF = 3e-12


def block_runs(folder, drop):
    folder.mkdir(exist_ok=True)
    write(folder / "psr_block_op.dat", ["vin", "v(vin)", "v(xpsr.z)", "v(xpsr.x)"],
          [[1.8], [1.8], [1.8 - drop], [1.4]])
    freq = 10 ** np.arange(4, 9.0001, 1 / 40)
    omega = 2j * math.pi * freq
    gate = omega * CEFF / (1 + 1j * freq / CORNER)
    feedforward = omega * CVF
    write(folder / "psr_block_ac.dat",
          ["frequency", "i(vvg)", "i(vvg)", "i(vvf)", "i(vvf)"],
          [freq, gate.real, gate.imag, feedforward.real, feedforward.imag])


# ---- Injector in the model's block runs ----
# The sensed slope, 6.7 pF behind a corner at 19 MHz, drives a node held to VIN by 2.2 uS
# with 17 fF to VSS, which reaches VG through 4.1 pF; 1.7 pF drives a node of 2.7 uS and
# 14 fF, which reaches VF through 2 pF. 20 uA from VIN, VBN at 0.75 V.
INJECTION = (6.7e-12, 1.7e-12, 19e6, 4.1e-12, 2.2e-6, 17e-15, 2e-12, 2.7e-6, 14e-15)
INJECTION_CURRENT = 20e-6
INJECTION_VBN = 0.75


def injection_runs(folder, drop, sign):
    folder.mkdir(exist_ok=True)
    write(folder / "blocks_op.dat", ["ea1_vin", "i(vi1_in)", "v(xi1.z)", "v(i1_vbn)"],
          [[1.8], [-INJECTION_CURRENT], [1.8 - drop], [INJECTION_VBN]])
    sense_g, sense_f, corner, *outputs = INJECTION
    freq = 10 ** np.arange(4, 9.0001, 1 / 20)
    s = 2j * math.pi * freq
    sense = s / (1 + s / (2 * math.pi * corner))
    columns = [freq]
    into, admittance = [], []
    for copy, (coupling, conductance, ground) in zip((sense_g, sense_f),
                                                     (outputs[:3], outputs[3:])):
        node = conductance + s * (coupling + ground)
        into.append(sign * s * coupling * (conductance + copy * sense) / node)
        # the driving source's current, which leaves the block
        admittance.append(-s * coupling * (conductance + s * ground) / node)
    for value in into + admittance:
        columns += [value.real, value.imag]
    write(folder / "blocks_psr.dat",
          ["frequency"] + [name for name in ("i(vi1_vg)", "i(vi1_vf)", "i(vi2_vg)", "i(vi3_vf)")
                           for _ in range(2)],
          columns)


# ---- Balance sweep ----
# VIN ramps to 1.8 V in 10 us; VG climbs from 0.05 V in 15 steps of 20 us from 40 us.
# net[k] is the block's current into VG at level k and sink[k] the sink copy's.
def balance_run(folder, net, sink):
    folder.mkdir(exist_ok=True)
    t = np.arange(0, 360 * US + 1e-12, 0.25 * US)
    vin = np.minimum(t / (10 * US), 1) * 1.8
    level = (t - 40 * US) / (20 * US)
    # each level holds 19 us and climbs to the next in the first 1 us of its slot
    rise = np.clip((level - np.floor(level)) * 20, 0, 1)
    step = np.where(t < 40 * US, 0, np.clip(np.floor(level) + rise, 0, 15))
    vg = 0.05 + step * 1.45 / 15
    through = -np.interp(step, np.arange(16), net)
    copy = np.interp(step, np.arange(16), sink)
    write(folder / "psr_balance.dat", ["time", "v(vin)", "v(vg)", "i(vblock)", "i(vsink)"],
          [t, vin, vg, through, copy])


def main():
    block_runs(HERE / "psr_block_ok", 0.35)
    block_runs(HERE / "psr_block_dead", 0.01)
    injection_runs(HERE / "model_injection_ok", 0.75, 1)
    injection_runs(HERE / "model_injection_dead", 0.01, 1)
    injection_runs(HERE / "model_injection_inverted", 0.75, -1)

    sink = np.minimum(1.0 + np.arange(16) * 0.2, 2.0) * US
    low = np.full(16, 0.1 * US)
    low[0] = 0.3 * US
    balance_run(HERE / "psr_balance_ok", low, sink)
    top = np.full(16, -0.1 * US)
    top[15] = -0.8 * US
    balance_run(HERE / "psr_balance_top", top, sink)

    # the line step and the noise run are the curves case's, under their own names
    for case, names in (("linestep_ok", {"curves_line.dat": "linestep.dat"}),
                        ("noise_ok", {"curves_noise_op.dat": "noise_op.dat",
                                      "curves_noise.dat": "noise.dat",
                                      "curves_noise_total.txt": "noise_total.txt",
                                      "cells.spice": "cells.spice"})):
        (HERE / case).mkdir(exist_ok=True)
        for source, target in names.items():
            shutil.copy(HERE / "curves_ok" / source, HERE / case / target)


if __name__ == "__main__":
    main()
