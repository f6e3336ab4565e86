# ------------------------------------------------------------------------------
# table.py  reader of the tables that the benches write
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def column_key(name):
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1]
    return key


def column_label(key):
    return key if key == "time" else f"v({key})"


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path} does not exist") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def _read_lines(path):
    text = read_text(path)
    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    return lines


def _parse_row(path, number, words, width):
    if len(words) != width:
        raise MeasureError(f"{path} line {number}: {len(words)} fields "
                           f"where {width} are expected")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"{path} line {number}: not a row of numbers") from None
    if not all(np.isfinite(values)):
        raise MeasureError(f"{path} line {number}: value is not finite")
    return values


# ------------------------------------------------------------------------------
# Sample tables
# ------------------------------------------------------------------------------
# Header names are matched without case and without the v() wrapper, because
# wrdata writes each vector name as it was typed in the deck.

def read_table(path, required):
    lines = _read_lines(path)

    header_number, header = lines[0]
    if any(_is_number(word) for word in header):
        raise MeasureError(f"{path} line {header_number}: no header of vector "
                           f"names (wrdata needs wr_vecnames)")
    keys = [column_key(word) for word in header]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise MeasureError(f"{path}: column {column_label(repeated[0])} "
                           f"appears more than once")
    missing = [key for key in required if key not in keys]
    if missing:
        raise MeasureError(f"{path} lacks column {column_label(missing[0])}")

    rows = [_parse_row(path, number, words, len(keys))
            for number, words in lines[1:]]
    if not rows:
        raise MeasureError(f"{path} has a header but no data rows")

    data = np.array(rows, dtype=float)
    return {key: data[:, index] for index, key in enumerate(keys)}


def check_grid(time, period):
    if len(time) < 3:
        raise MeasureError(f"only {len(time)} rows, too few to judge")
    spacing = np.diff(time)
    wrong = np.flatnonzero(np.abs(spacing - period) > 1e-3 * period)
    if wrong.size:
        index = wrong[0]
        raise MeasureError(f"rows at {time[index]:.6g} s and {time[index + 1]:.6g} s "
                           f"are not one clock period ({period:.6g} s) apart")


# ------------------------------------------------------------------------------
# Two-column value files
# ------------------------------------------------------------------------------
# Lines starting with '#' are comments, so a deck can label what it wrote.

def read_pairs(path):
    lines = [(number, words) for number, words in _read_lines(path)
             if not words[0].startswith("#")]
    if not lines:
        raise MeasureError(f"{path} has no data rows")
    return np.array([_parse_row(path, number, words, 2) for number, words in lines])
