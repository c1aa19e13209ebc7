"""Figures read from ngspice runs and the box-method drift."""

import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class MeasureError(ValueError):
    pass


def parse_figures(text):
    """Return {name: value} for every 'name = number' line of an ngspice log."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasureError(f"unreadable value in line: {line.strip()}") from None
    return figures


def figure(figures, name):
    if name not in figures:
        raise MeasureError(f"figure {name} missing from the run")
    value = figures[name]
    if not math.isfinite(value):
        raise MeasureError(f"figure {name} is not finite")
    return value


def read_columns(path):
    """Read a two-column wrdata file (x, y) into two lists."""
    xs, ys = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected two columns")
            try:
                x, y = float(fields[0]), float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            xs.append(x)
            ys.append(y)
    if not xs:
        raise MeasureError(f"{path}: no data")
    return xs, ys


def interpolate(xs, ys, x):
    pairs = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise MeasureError(f"{x} lies outside the sweep")


def box_drift_ppm(temps, volts, low=-40.0, high=125.0, nominal_temp=27.0):
    """Box-method drift in ppm/C: (Vmax - Vmin) / (V(27 C) * (high - low))."""
    if len(temps) != len(volts) or len(temps) < 3:
        raise MeasureError("the sweep needs matching temperature and voltage lists of 3 or more points")
    if min(temps) > low + 1e-9 or max(temps) < high - 1e-9:
        raise MeasureError(f"the sweep covers {min(temps)} to {max(temps)} C, not {low} to {high} C")
    if not all(math.isfinite(v) for v in volts):
        raise MeasureError("the sweep has a value that is not finite")
    inside = [v for t, v in zip(temps, volts) if low - 1e-9 <= t <= high + 1e-9]
    nominal = interpolate(temps, volts, nominal_temp)
    if nominal <= 0:
        raise MeasureError("the output at the nominal temperature is not positive")
    return (max(inside) - min(inside)) / (nominal * (high - low)) * 1e6
