# ---------------------------------------------------------------------------
# make_model_step.py -- writes the load-step cases of the model bench
# ---------------------------------------------------------------------------
# Generated files: loadstep.dat in model_step_low, model_step_high and
# model_step_creep, in the layout of ngspice's wrdata and with the vector names
# of the model's step decks.

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# ---- Stimulus of the step decks ----
TARGET = 1.3            # V
LIGHT  = 50e-6          # A
HEAVY  = 5e-3           # A
RISE   = (60e-6, 61e-6)
FALL   = (100e-6, 101e-6)
STOP   = 140e-6
STEP   = 50e-9

# ---- Cases: undershoot, quiescent current, drift of the idle current ----
CASES = {
    "model_step_low":   (0.100, 90e-6, 0.0),
    "model_step_high":  (0.120, 99e-6, 0.0),
    "model_step_creep": (0.100, 90e-6, 2e-6),    # A over the light-load plateau
}


def case(undershoot, idle, creep):
    t = np.arange(0, STOP + STEP / 2, STEP)
    load = np.interp(t, [0, RISE[0], RISE[1], FALL[0], FALL[1], STOP],
                     [LIGHT, LIGHT, HEAVY, HEAVY, LIGHT, LIGHT])

    # a dip that bottoms out 0.5 us after the rising edge starts and decays in 0.3 us
    after = np.clip(t - RISE[0], 0, None)
    dip = undershoot * (after / 0.5e-6) * np.exp(1 - after / 0.5e-6)
    vout = np.where(t < 10e-6, TARGET * t / 10e-6, TARGET) - np.where(t > RISE[0], dip, 0)

    quiescent = idle + creep * np.clip((t - 10e-6) / (RISE[0] - 10e-6), 0, 1)
    return t, vout, load, quiescent + load, load


def write(folder, columns):
    names = ["time", "v(vout)", "v(iset)", "iin", "iload"]
    folder.mkdir(exist_ok=True)
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .7e}" for value in row) for row in np.column_stack(columns)]
    (folder / "loadstep.dat").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    for name, values in CASES.items():
        write(HERE / name, case(*values))
