import math


def emit(name, value, digits=6):
    """Print a figure as 'name = number'; a figure that is not a finite number stops the bench."""
    value = float(value)
    if not math.isfinite(value):
        raise SystemExit(f"{name}: not a finite figure ({value})")
    print(f"{name} = {value:.{digits}g}")


class Figures(dict):
    """Figures collected by name, printed as they come when echo is set; a figure that is
    not a finite number raises, as emit does."""

    def __init__(self, echo=False):
        super().__init__()
        self.echo = echo

    def __call__(self, name, value, digits=6):
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"{name}: not a finite figure ({value})")
        if name in self:
            raise ValueError(f"{name}: given twice")
        self[name] = value
        if self.echo:
            print(f"{name} = {value:.{digits}g}")
