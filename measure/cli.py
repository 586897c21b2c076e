import argparse
import math
import os
import sys

import numpy as np

from .edges import crossings, phase_errors, tap_fronts, trace
from .figures import MisplacedStop
from .waves import WaveformError, read_waves

TAP_NAMES = tuple(f"tap{k}" for k in range(9))


class BenchError(Exception):
    """A waveform that does not hold what the measurement needs."""


def parser(description):
    options = argparse.ArgumentParser(description=description)
    options.add_argument("--waves", help="waveform file (default $SIGNOFF_DIR/waves.txt)")
    options.add_argument("--vdd", type=float, help="supply in volts (default $SIGNOFF_VDD)")
    options.add_argument("--period", type=float, default=8e-9, help="REF period in seconds (default 8e-9)")
    return options


def add_reset_option(options):
    options.add_argument("--reset-release", type=float,
                         help="time RESETB rises in seconds (default: first rise of the resetb column)")


def waves_path(options):
    if options.waves:
        return options.waves
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise BenchError("no waveform: give --waves or set SIGNOFF_DIR")
    return os.path.join(directory, "waves.txt")


def supply(options):
    if options.vdd is not None:
        vdd = options.vdd
    else:
        text = os.environ.get("SIGNOFF_VDD")
        if not text:
            raise BenchError("no supply: give --vdd or set SIGNOFF_VDD")
        try:
            vdd = float(text)
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise BenchError(f"supply must be a positive voltage, not {vdd}")
    return vdd


def load(options, names):
    vdd = supply(options)
    waves = read_waves(waves_path(options), names)
    return waves, vdd


def release_time(options, waves, level):
    if options.reset_release is not None:
        return options.reset_release
    if "resetb" not in waves:
        raise BenchError("no resetb column and no --reset-release")
    rises = crossings(waves["time"], waves["resetb"], level, "rise")
    if rises.size == 0:
        raise BenchError("RESETB never rises")
    return float(rises[0])


def require_span(waves, until, what):
    end = waves["time"][-1]
    if end < until:
        raise BenchError(f"waveform ends at {end * 1e9:.3f} ns, {what} needs {until * 1e9:.3f} ns")


def traced_line(waves, level, period, after=-np.inf):
    """Fronts, traced rows from the first tap-0 edge after `after`, and their phase errors."""
    fronts = tap_fronts(waves, level)
    starts = fronts[0][fronts[0] > after]
    traced = trace(fronts, starts, period, waves["time"][-1])
    return fronts, traced, phase_errors(traced)


def number(value):
    if value is None:
        return "nan"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return "nan" if math.isnan(value) else f"{value:.6g}"


def run(measure, options):
    """Print the figures of measure(options), or report a failed input and return 1."""
    try:
        figures = measure(options)
    except (WaveformError, BenchError, MisplacedStop) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {number(value)}")
    return 0
