import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, width):
    """The numbers of a wrdata file as a 2-D array of width columns, at least two rows, all finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} can't be read: {error}") from None
    if table.shape[1] != width or table.shape[0] < 2:
        raise MeasureError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, expected {width} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return table


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file as {name: array}; time comes from the first pair."""
    table = read_table(path, 2 * len(columns))
    found = {"time": table[:, 0]}
    for index, name in enumerate(columns):
        found[name] = table[:, 2 * index + 1]
    if np.any(np.diff(found["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return found


def read_complex(path, columns):
    """Complex columns of an ngspice wrdata file of an .ac run, as {name: array}; the frequency is under 'frequency'."""
    table = read_table(path, 3 * len(columns))
    found = {"frequency": table[:, 0]}
    for index, name in enumerate(columns):
        found[name] = table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2]
    return found


def window(time, value, start, stop):
    """The samples inside [start, stop], with the end points interpolated."""
    if not start < stop:
        raise MeasureError(f"the window {start:g} to {stop:g} s is empty")
    slack = 1e-6 * (stop - start)  # a run's last time point can fall short of its stop time by rounding
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"the window {start:g} to {stop:g} s reaches outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return times, values


def phasor(time, value, frequency, start, stop):
    """Complex amplitude (peak) of the component at frequency over the window, by the trapezoid rule on the samples."""
    times, values = window(time, value, start, stop)
    if frequency <= 0:
        raise MeasureError("the frequency must be positive")
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"the window holds {cycles:.4f} periods; it must hold a whole number")
    kernel = np.exp(-2j * math.pi * frequency * times)
    return 2 * np.trapezoid(values * kernel, times) / (stop - start)


def amplitude(time, value, frequency, start, stop):
    return abs(phasor(time, value, frequency, start, stop))


def mean(time, value, start, stop):
    times, values = window(time, value, start, stop)
    return np.trapezoid(values, times) / (stop - start)


def db(ratio):
    if not ratio > 0:
        raise MeasureError(f"a gain of {ratio:g} has no value in dB")
    return 20 * math.log10(ratio)


def agree(name, first, second, tolerance, window="its window"):
    """Fails unless a figure's values over the two halves of its window agree within tolerance."""
    if not abs(first - second) <= tolerance:
        raise MeasureError(f"{name} has not settled: {first:.6g} and {second:.6g} over the halves of "
                           f"{window}, {tolerance:g} allowed")


def settled(name, figure, start, stop, tolerance):
    """figure(start, stop) over the whole window, once its values over the two halves agree within tolerance."""
    middle = (start + stop) / 2
    agree(name, figure(start, middle), figure(middle, stop), tolerance, f"{1e9 * start:g} to {1e9 * stop:g} ns")
    return figure(start, stop)
