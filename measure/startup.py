import sys

from . import cli
from .figures import lock_cycles


def parse(argv):
    options = cli.parser("Start-up after a supply ramp with RESETB held low: lock time.")
    cli.add_reset_option(options)
    options.add_argument("--min-cycles", type=int, default=220,
                         help="cycles after reset the waveform must hold (default 220)")
    options.add_argument("--lock-window", type=float, default=40e-12,
                         help="largest |e| of a locked cycle in seconds (default 40e-12)")
    options.add_argument("--lock-run", type=int, default=20, help="locked cycles in a row (default 20)")
    return options.parse_args(argv)


def measure(options):
    names = cli.TAP_NAMES + (("resetb",) if options.reset_release is None else ())
    waves, vdd = cli.load(options, names)
    level = vdd / 2
    release = cli.release_time(options, waves, level)
    cli.require_span(waves, release + options.min_cycles * options.period,
                     f"{options.min_cycles} cycles after reset")
    _, _, errors = cli.traced_line(waves, level, options.period, release)
    return [("lock_cycles", lock_cycles(errors, options.lock_window, options.lock_run))]


def main(argv=None):
    return cli.run(measure, parse(argv))


if __name__ == "__main__":
    sys.exit(main())
