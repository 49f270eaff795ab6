# ============================================================================================
# __init__.py: angletick measurement and simulation helpers
# ============================================================================================
from angletick.measure import (MeasureError, crossings, duty, frequency, read_wrdata,
                               ref_spur_dbc, settled, static_phase_error_ps)

__all__ = ["MeasureError", "crossings", "duty", "frequency", "read_wrdata", "ref_spur_dbc",
           "settled", "static_phase_error_ps"]
