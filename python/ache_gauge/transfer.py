# ------------------------------------------------------------------------------
# transfer.py  ideal transfer and decoding of the registered outputs
# ------------------------------------------------------------------------------

import numpy as np

LSB             = 0.020
THRESHOLDS      = np.round(1.02 + LSB * np.arange(15), 9)
CODE_CENTRES    = np.round(1.01 + LSB * np.arange(16), 9)
CODE_COLUMNS    = ("code0", "code1", "code2", "code3")
MONITOR_COLUMNS = ("time", "vpin") + CODE_COLUMNS + ("brownout",)


# A rail exactly at a threshold counts it, so 1.30 V reads 15.
def ideal_code(rail):
    return np.searchsorted(THRESHOLDS, np.asarray(rail, dtype=float), side="right")


def logic_high(level, rail):
    return np.asarray(level) > 0.5 * np.asarray(rail)


def registered_outputs(table):
    rail = table["vpin"]
    code = np.zeros(len(rail), dtype=int)
    for weight, key in enumerate(CODE_COLUMNS):
        code += logic_high(table[key], rail).astype(int) << weight
    flag = logic_high(table["brownout"], rail)
    return code, flag


def flag_right(code, flag, bo_code):
    return flag == (np.asarray(code) < bo_code)
