import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.cli import TAP_NAMES, traced_line  # noqa: E402
from measure.edges import crossings, stage_intervals  # noqa: E402
from measure.waves import read_waves  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
VDD = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_cold": 1.98, "ff_hot": 1.98}
PERIOD = 8e-9
COLOURS = dict(zip(CORNERS, ("black", "tab:blue", "tab:red", "tab:cyan", "tab:orange")))


def runs(spec, bench, corner):
    """Run folders of one bench at one corner: the nominal run, then the samples in order."""
    folders = [spec / bench / corner] + sorted((spec / bench).glob(f"{corner}_sample_*"),
                                                key=lambda path: int(path.name.rsplit("_", 1)[1]))
    return [folder for folder in folders if folder.is_dir()]


def footnote(figure, source):
    figure.text(0.01, 0.005, f"Made by doc/plots.py from {source}", fontsize=7, color="0.4")


# LOCK TRANSIENT

def lock_transient(spec, source, out):
    figure, (whole, near) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for corner in CORNERS:
        folder = spec / "lock" / corner
        waves = read_waves(folder / "waves.txt", ("resetb",) + TAP_NAMES)
        release = crossings(waves["time"], waves["resetb"], VDD[corner] / 2, "rise")[0]
        _, _, errors = traced_line(waves, VDD[corner] / 2, PERIOD, release)
        cycles = np.arange(errors.size)
        whole.plot(cycles, errors * 1e9, color=COLOURS[corner], label=corner)
        near.plot(cycles, errors * 1e12, color=COLOURS[corner], label=corner)
    whole.set_ylabel("tap 8 error (ns)")
    near.set_ylabel("tap 8 error (ps)")
    near.set_ylim(-60, 60)
    for bound in (-40, 40):
        near.axhline(bound, color="0.5", linestyle=":", linewidth=1)
    near.set_xlabel("cycle after RESETB")
    near.set_xlim(0, 200)
    whole.legend(ncol=5, fontsize=8)
    whole.set_title("Lock from reset, extracted line (lock bench)")
    footnote(figure, source)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(out / "lock_transient.png", dpi=90)


# TAP INTERVALS

def tap_intervals(spec, source, out, cycles=20):
    figure, (locked, line) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for offset, corner in zip((-0.2, 0.0, 0.2), ("tt", "ss_cold", "ss_hot")):
        for index, folder in enumerate(runs(spec, "locked", corner)):
            waves = read_waves(folder / "waves.txt", TAP_NAMES)
            _, traced, _ = traced_line(waves, VDD[corner] / 2, PERIOD)
            intervals = stage_intervals(traced)[-cycles - 1:-1].mean(axis=0)
            locked.plot(np.arange(1, 9) + offset, intervals * 1e9, ".", color=COLOURS[corner], markersize=3,
                        label=corner if index == 0 else None)
    for offset, corner in zip(np.linspace(-0.3, 0.3, len(CORNERS)), CORNERS):
        for index, folder in enumerate(runs(spec, "linearity", corner)):
            intervals = printed(folder, "tap_interval_ns")
            if intervals.size != 8:
                raise SystemExit(f"{folder}: {intervals.size} tap intervals, 8 expected")
            line.plot(np.arange(1, 9) + offset, intervals, ".", color=COLOURS[corner], markersize=3,
                      label=corner if index == 0 else None)
    for axes in (locked, line):
        for bound in (0.75, 1.25):
            axes.axhline(bound, color="0.5", linestyle=":", linewidth=1)
        axes.set_ylabel("interval (ns)")
        axes.set_ylim(0.7, 1.3)
        axes.legend(ncol=5, fontsize=8, loc="upper center")
    locked.set_title("Locked loop, every mismatch sample (locked bench)")
    line.set_title("Line trimmed to one period, every mismatch sample (linearity bench)")
    line.set_xlabel("tap interval (tap k less tap k - 1)")
    footnote(figure, source)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(out / "tap_intervals.png", dpi=90)


# DNL AND INL

def printed(folder, name):
    """Values printed as 'name = number' in a command bench's log, in order."""
    text = (folder / "command.log").read_text()
    return np.array([float(value) for value in re.findall(rf"^{name} = (\S+)$", text, re.M)])


def linearity(spec, source, out):
    figure, (dnl, inl) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for offset, corner in zip(np.linspace(-0.3, 0.3, len(CORNERS)), CORNERS):
        folders = runs(spec, "linearity", corner)
        rows = {"dnl_lsb": [], "inl_lsb": []}
        for folder in folders:
            for name in rows:
                values = printed(folder, name)
                if values.size != 8:
                    raise SystemExit(f"{folder}: {values.size} values of {name}, 8 expected")
                rows[name].append(values)
        for axes, name in ((dnl, "dnl_lsb"), (inl, "inl_lsb")):
            values = np.array(rows[name])
            codes = np.arange(8) + offset
            axes.vlines(codes, values.min(axis=0), values.max(axis=0), color=COLOURS[corner], linewidth=3,
                        label=corner)
    for axes, limit in ((dnl, 0.3), (inl, 0.5)):
        for bound in (-limit, limit):
            axes.axhline(bound, color="0.5", linestyle=":", linewidth=1)
    dnl.set_ylabel("DNL (LSB)")
    inl.set_ylabel("INL (LSB)")
    inl.set_xlabel("fine code")
    dnl.set_title("Fine-code DNL and INL, range over the samples at each corner (model)")
    inl.legend(ncol=5, fontsize=8, loc="upper center")
    footnote(figure, source)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(out / "dnl_inl.png", dpi=90)


def main():
    options = argparse.ArgumentParser(description="Datasheet plots from a sign-off run's folders.")
    options.add_argument("run", type=Path, help="the run's spec folder, for example build/signoff/dll/spec")
    options.add_argument("--source", required=True, help="words naming the run, printed under each plot")
    options.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    arguments = options.parse_args()
    lock_transient(arguments.run, arguments.source, arguments.out)
    tap_intervals(arguments.run, arguments.source, arguments.out)
    linearity(arguments.run, arguments.source, arguments.out)


if __name__ == "__main__":
    main()
