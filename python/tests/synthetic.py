# ------------------------------------------------------------------------------
# synthetic.py  bench tables with planted thresholds for tests
# ------------------------------------------------------------------------------

import numpy as np

LOGIC_LOW  = 0.02
LOGIC_DROP = 0.03


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + " ".join(f"{name:<16s}" for name in names)]
    lines += [" " + "".join(f"{value:.8e}  " for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def levels(bits, rail):
    bits = np.asarray(bits, dtype=bool)
    return np.where(bits, np.asarray(rail) - LOGIC_DROP, LOGIC_LOW)


# ------------------------------------------------------------------------------
# Planted comparators
# ------------------------------------------------------------------------------
# A comparator goes high above its rising threshold and low below its falling
# one, and holds in between. Codes are counted here without the package's own
# decoder, so that a fault there cannot cancel itself in a test.

def comparator_states(rail, rising, falling=None, start=False):
    falling = rising if falling is None else falling
    state = start
    states = []
    for value in rail:
        if value > rising:
            state = True
        elif value < falling:
            state = False
        states.append(state)
    return np.array(states)


def thermometer_codes(rail, rising, falling=None):
    falling = rising if falling is None else falling
    total = np.zeros(len(rail), dtype=int)
    for up, down in zip(rising, falling):
        total += comparator_states(rail, up, down).astype(int)
    return total


def register(codes, reset_code=0):
    return np.concatenate(([reset_code], np.asarray(codes)[:-1]))


def monitor_columns(time, rail, code, flag):
    code = np.asarray(code, dtype=int)
    columns = {"time": time, "v(vpin)": rail}
    for bit in range(4):
        columns[f"v(code{bit})"] = levels((code >> bit) & 1, rail)
    columns["v(brownout)"] = levels(flag, rail)
    return columns


def nominal_thresholds():
    return [round(1.02 + 0.02 * index, 6) for index in range(15)]
