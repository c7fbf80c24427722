# ---------------------------------------------------------------------------
# make_loop_ac.py -- writes the loop_ac.dat files of the loop cases
# ---------------------------------------------------------------------------
# Generated files: loop_ok/loop_ac.dat and loop_dead/loop_ac.dat, in the layout of
# ngspice's wrdata. T = 1000 / ((1 + s/p1)(1 + s/p2)(1 + s/p3)) with poles at 1 kHz,
# 2 MHz and 20 MHz, and the loop bench's T = -v(vfbo) / v(vfbi).

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
POLES = (1e3, 2e6, 20e6)
DRIVE = 0.5


def main():
    freq = np.logspace(0, 9, 91)
    gain = 1000 / np.prod([1 + 1j * freq / pole for pole in POLES], axis=0)
    fed_back = -gain * DRIVE

    names = ["frequency", "v(vfbo)", "v(vfbo)", "v(vfbi)", "v(vfbi)"]
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(freq, fed_back.real, fed_back.imag, np.full(freq.size, DRIVE), np.zeros(freq.size)):
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    text = "\n".join(lines) + "\n"
    for case in ("loop_ok", "loop_dead"):
        (HERE / case / "loop_ac.dat").write_text(text)


if __name__ == "__main__":
    main()
