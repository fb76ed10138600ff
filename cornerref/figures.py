import math


def emit(name, value, digits=6):
    """Print a figure as 'name = number'; a figure that is not a finite number stops the bench."""
    value = float(value)
    if not math.isfinite(value):
        raise SystemExit(f"{name}: not a finite figure ({value})")
    print(f"{name} = {value:.{digits}g}")
