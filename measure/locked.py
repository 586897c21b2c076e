import sys

import numpy as np

from . import cli
from .edges import stage_intervals
from .figures import lock_cycles, mean_error, tap_intervals


def parse(argv):
    options = cli.parser("Locked loop with a precharged filter: phase error, tap intervals and lock time.")
    options.add_argument("--cycles", type=int, default=20, help="last traced cycles averaged (default 20)")
    options.add_argument("--lock-window", type=float, default=40e-12,
                         help="largest |e| of a locked cycle in seconds (default 40e-12)")
    options.add_argument("--lock-run", type=int, default=20, help="locked cycles in a row (default 20)")
    return options.parse_args(argv)


def measure(options):
    waves, vdd = cli.load(options, cli.TAP_NAMES)
    period = options.period
    t = waves["time"]
    cli.require_span(waves, t[0] + (options.cycles + 2) * period, f"averaging {options.cycles} cycles")
    _, traced, errors = cli.traced_line(waves, vdd / 2, period)

    last = errors.size
    first = last - options.cycles
    phase = mean_error(errors, first, last)
    intervals = tap_intervals(stage_intervals(traced), first, last) if first >= 0 else np.full(8, np.nan)

    figures = [
        ("phase_error_ps", abs(phase) * 1e12),
        ("phase_error_signed_ps", phase * 1e12),
    ]
    figures += [("tap_interval_ns", value * 1e9) for value in intervals]
    figures += [(f"tap_interval_{stage}_ns", value * 1e9) for stage, value in enumerate(intervals, 1)]
    figures.append(("lock_cycles", lock_cycles(errors, options.lock_window, options.lock_run)))
    return figures


def main(argv=None):
    return cli.run(measure, parse(argv))


if __name__ == "__main__":
    sys.exit(main())
