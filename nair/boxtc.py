# Box-method temperature coefficient

import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def box_tc_ppm(temperatures, volts):
    temperatures = np.asarray(temperatures, dtype=float)
    volts = np.asarray(volts, dtype=float)

    # check the sweep
    if temperatures.ndim != 1 or temperatures.shape != volts.shape:
        raise MeasurementError(f"{temperatures.size} temperatures but {volts.size} voltages")
    if temperatures.size < 3:
        raise MeasurementError(f"a box needs at least 3 temperatures, got {temperatures.size}")
    if not (np.all(np.isfinite(temperatures)) and np.all(np.isfinite(volts))):
        raise MeasurementError("the sweep holds a value that is not finite")
    if np.any(np.diff(temperatures) <= 0):
        raise MeasurementError("the temperatures do not rise monotonically")
    mean = volts.mean()
    if mean <= 0:
        raise MeasurementError(f"the mean voltage is {mean:g} V, so the reference is not running")

    # span of the box over its width
    span = temperatures[-1] - temperatures[0]
    return float((volts.max() - volts.min()) / (mean * span) * 1e6)


def read_sweep(path, temperatures):
    """Read the two columns (temperature, volts) that ngspice's wrdata writes for one vector.

    The temperatures must be exactly those asked for, because a failed analysis can leave
    another sweep's rows behind.
    """
    path = Path(path)
    text = path.read_text()
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasurementError(f"{path}:{number}: expected 2 columns, got {len(words)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if not rows:
        raise MeasurementError(f"{path} holds no data")

    found, volts = np.array(rows).T
    check_temperatures(path, found, temperatures)
    if not np.all(np.isfinite(volts)):
        raise MeasurementError(f"{path} holds a voltage that is not finite")
    return found, volts


def check_temperatures(path, found, temperatures):
    """Refuse a sweep whose temperatures are not exactly those asked for."""
    found = np.asarray(found, dtype=float)
    expected = np.asarray(temperatures, dtype=float)
    if found.size != expected.size or not np.allclose(found, expected, rtol=0, atol=1e-6):
        raise MeasurementError(f"{path} holds temperatures {found.tolist()}, not {expected.tolist()}")


def temperature_grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    if count < 1 or not math.isclose(start + (count - 1) * step, stop, abs_tol=1e-9):
        raise MeasurementError(f"{start:g} to {stop:g} C is not a whole number of {step:g} C steps")
    return start + step * np.arange(count)


def value_at(temperatures, volts, temperature):
    temperatures = np.asarray(temperatures, dtype=float)
    found = np.flatnonzero(np.abs(temperatures - temperature) < 1e-6)
    if found.size != 1:
        raise MeasurementError(f"the sweep has no single point at {temperature:g} C")
    value = float(np.asarray(volts, dtype=float)[found[0]])
    if not math.isfinite(value):
        raise MeasurementError(f"VREF at {temperature:g} C is {value}")
    return value
