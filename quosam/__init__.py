from .checks import MeasurementError
from .noise import (db_mv, input_referred, integrate_density, power_law_threshold,
                    settled_slope, slope)
from .spice import read_figures, read_wrdata
from .thresholds import (bound_db, code_checks, crossing, decision_errors, error_db,
                         nominal_thresholds, windows, worst)

__all__ = [
    "MeasurementError",
    "bound_db",
    "code_checks",
    "crossing",
    "db_mv",
    "decision_errors",
    "error_db",
    "input_referred",
    "integrate_density",
    "nominal_thresholds",
    "power_law_threshold",
    "read_figures",
    "read_wrdata",
    "settled_slope",
    "slope",
    "windows",
    "worst",
]
