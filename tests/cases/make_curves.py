# ---------------------------------------------------------------------------
# make_curves.py -- writes the run files of the curves case
# ---------------------------------------------------------------------------
# Generated files: every file in curves_ok, in the layout of ngspice's wrdata and print
# and with the vector and device names of the curves bench on an extracted core.

import math

import numpy as np

from make_loop_ac import HERE, write

US = 1e-6
MS = 1e-3
RAIL = 0.005                # V, 5 mA through the 1 Ohm rail

# ---- Line step ----
# (time in us, source in V, VOUT in V); the dip, overshoot and return are straight lines
LINE = [
    (0,     0.0,  0.0),
    (10,    1.98, 1.300),
    (40,    1.98, 1.300),
    (60,    1.98, 1.300),
    (61,    1.6,  1.150),
    (63,    1.6,  1.320),
    (65,    1.6,  1.299),
    (80,    1.6,  1.299),
    (100,   1.6,  1.299),
    (101,   1.98, 1.339),
    (101.5, 1.98, 1.280),
    (103,   1.98, 1.3005),
    (120,   1.98, 1.3005),
    (140,   1.98, 1.3005),
]

# ---- Power-up without load ----
POWERUP = {
    "10p":  [(0, 0.0, 0.0), (10, 1.98, 1.50), (30, 1.98, 1.300), (200, 1.98, 1.300)],
    "100p": [(0, 0.0, 0.0), (10, 1.98, 1.40), (12, 1.98, 1.45), (32, 1.98, 1.302),
             (200, 1.98, 1.302)],
}

# ---- Dropout curve ----
# VOUT falls 0.5 mV for each volt that the input falls, down to the knee, and is the
# input less 100 mV below it.
SWEEP_TOP    = 1.98
SWEEP_BOTTOM = 1.2
SWEEP_START  = 60 * US
SWEEP_END    = 13.06 * MS
VOUT_TOP     = 1.3005
LINE_SLOPE   = -0.5e-3      # V of VOUT per V of input
HEADROOM     = 0.1          # V, input less VOUT below the knee

# ---- Output noise ----
# White noise of 100 nV per root hertz with its 1/f corner at 10 kHz, and the share of
# each device in the power
WHITE   = 100e-9
CORNER  = 10e3
SHARES = {
    "m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8": 0.83,
    "r.xdut.xcore.x4.x0.rbody":                 0.04,
    "r.xdut.xcore.x4.x0.rhead":                 0.01,
    "r.xdut.xcore.x7.x0.rbody":                 0.05,
    "r.xdut.xcore.x8.x0.rbody":                 0.0,
    "r.xdut.xcore.x9.x0.rbody":                 0.01,
    "r.xdut.xcore.x12.x0.rbody":                0.02,
    "rref":                                     0.04,
}

CELLS = """* The cells of bench curves
* carlumo_core, extracted by Magic
.subckt carlumo_core VIN VOUT VREF VSS VFBO VFBI
X1 VOUT vg VIN VIN sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X4 VOUT net_1 VSS sky130_fd_pr__res_high_po_1p41 l=85
X7 net_1 VFBO VSS sky130_fd_pr__res_high_po_1p41 l=85
X8 VFBO VSS VSS sky130_fd_pr__res_high_po_1p41 l=85
X9 VIN xbias_src VSS sky130_fd_pr__res_high_po_1p41 l=25.13
X12 xcomp_vd xcomp_vf VSS sky130_fd_pr__res_high_po_0p35 l=50
C0 VOUT VSS 1.2f
.ends carlumo_core
"""


def breakpoints(folder, name, points, vin=False):
    t = [point[0] * US for point in points]
    source = [point[1] for point in points]
    vout = [point[2] for point in points]
    if vin:
        write(folder / name, ["time", "v(vsrc)", "v(vin)", "v(vout)"],
              [t, source, [value - RAIL for value in source], vout])
    else:
        write(folder / name, ["time", "v(vsrc)", "v(vout)"], [t, source, vout])


def dropout_curve(folder):
    def vout(source):
        return min(VOUT_TOP + LINE_SLOPE * (SWEEP_TOP - source), source - RAIL - HEADROOM)

    knee = (VOUT_TOP + LINE_SLOPE * SWEEP_TOP + RAIL + HEADROOM) / (1 + LINE_SLOPE)
    rate = (SWEEP_TOP - SWEEP_BOTTOM) / (SWEEP_END - SWEEP_START)
    points = [(0.0, 0.0), (10 * US, SWEEP_TOP), (SWEEP_START, SWEEP_TOP),
              (SWEEP_START + (SWEEP_TOP - knee) / rate, knee),
              (SWEEP_END, SWEEP_BOTTOM), (SWEEP_END + 10 * US, SWEEP_BOTTOM)]
    t = [point[0] for point in points]
    source = [point[1] for point in points]
    output = [0.0] + [vout(value) for value in source[1:]]
    write(folder / "curves_dropout.dat", ["time", "v(vsrc)", "v(vin)", "v(vout)"],
          [t, source, [value - RAIL for value in source], output])


def noise(folder):
    freq = np.logspace(1, 6, 101)
    density = WHITE * np.sqrt(1 + CORNER / freq)
    write(folder / "curves_noise.dat", ["frequency", "onoise_spectrum"], [freq, density])
    write(folder / "curves_noise_op.dat", ["vout", "v(vout)"], [[1.3], [1.3]])

    power = WHITE ** 2 * ((freq[-1] - freq[0]) + CORNER * math.log(freq[-1] / freq[0]))
    lines = [f"onoise_total = {math.sqrt(power):.10e}", "inoise_total = 1.0000000000e-02"]
    for device, share in SHARES.items():
        value = math.sqrt(share * power)
        if device.startswith("m."):
            lines.append(f"onoise_total.{device} = {value:.10e}")
            lines.append(f"onoise_total.{device}.1overf = {value * 0.8:.10e}")
            lines.append(f"onoise_total.{device}.id = {value * 0.6:.10e}")
        else:
            lines.append(f"onoise_total_{device} = {value:.10e}")
            lines.append(f"onoise_total_{device}_1overf = {0.0:.10e}")
            lines.append(f"onoise_total_{device}_thermal = {value:.10e}")
    (folder / "curves_noise_total.txt").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text(CELLS)


def main():
    folder = HERE / "curves_ok"
    folder.mkdir(exist_ok=True)
    breakpoints(folder, "curves_line.dat", LINE, vin=True)
    for load, points in POWERUP.items():
        breakpoints(folder, f"curves_powerup_{load}.dat", points)
    dropout_curve(folder)
    noise(folder)


if __name__ == "__main__":
    main()
