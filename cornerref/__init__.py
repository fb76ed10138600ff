from .rawfile import RawError, read_points, read_raw
from .measure import (
    box_line_pct_per_v,
    box_tc_ppm,
    count_rising,
    crossings,
    edge_times,
    excursion,
    fit_tau,
    band_excursion,
    final_from_operating_point,
    peak_average,
    settle_time,
    window_mean,
    worst,
)
from .figures import Figures, emit
from .search import CODES, code_for, count_window, read_thresholds
from .bench import BenchError, MeasurementError, corner, require_transistors, run_folder
from .operating import OperatingPointError, held_operating_points, held_responses

__all__ = [
    "RawError",
    "read_raw",
    "read_points",
    "box_line_pct_per_v",
    "box_tc_ppm",
    "count_rising",
    "crossings",
    "edge_times",
    "excursion",
    "fit_tau",
    "band_excursion",
    "final_from_operating_point",
    "peak_average",
    "settle_time",
    "window_mean",
    "worst",
    "emit",
    "Figures",
    "BenchError",
    "MeasurementError",
    "corner",
    "require_transistors",
    "run_folder",
    "OperatingPointError",
    "held_operating_points",
    "held_responses",
    "CODES",
    "code_for",
    "count_window",
    "read_thresholds",
]
