import sys

from . import cli
from .edges import crossings
from .figures import tap8_shift


def parse(argv):
    options = cli.parser("Supply step: largest movement of tap 8 against REF and of the line delay.")
    options.add_argument("--step-time", type=float, required=True, help="time the supply step starts in seconds")
    options.add_argument("--before", type=int, default=10, help="cycles averaged before the step (default 10)")
    return options.parse_args(argv)


def measure(options):
    waves, vdd = cli.load(options, ("ref", *cli.TAP_NAMES))
    level = vdd / 2
    t = waves["time"]
    if options.step_time < t[0] + (options.before + 2) * options.period:
        raise cli.BenchError(f"the step comes before {options.before} cycles have run")
    cli.require_span(waves, options.step_time + 2 * options.period, "a cycle after the step")
    ref_rises = crossings(t, waves["ref"], level, "rise")
    if ref_rises.size == 0:
        raise cli.BenchError("REF never rises")
    _, traced, _ = cli.traced_line(waves, level, options.period)

    # A line too broken to give enough cycles around the step has no figure.
    try:
        tap8, line = tap8_shift(traced, ref_rises, options.step_time, options.before)
    except ValueError:
        tap8 = line = float("nan")
    return [("tap8_shift_ps", tap8 * 1e12), ("line_shift_ps", line * 1e12)]


def main(argv=None):
    return cli.run(measure, parse(argv))


if __name__ == "__main__":
    sys.exit(main())
