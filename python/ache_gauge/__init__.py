# ------------------------------------------------------------------------------
# __init__.py  measurement package of the ache-gauge benches
# ------------------------------------------------------------------------------

from .table import MeasureError, check_grid, read_pairs, read_table
from .transfer import CODE_CENTRES, LSB, THRESHOLDS, ideal_code

__all__ = [
    "CODE_CENTRES",
    "LSB",
    "MeasureError",
    "THRESHOLDS",
    "check_grid",
    "ideal_code",
    "read_pairs",
    "read_table",
]
