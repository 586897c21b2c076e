"""Spread of the locked loop's static phase error over a recorded draw of mismatch samples.

Reads the run folders that `signoff sim ... locked --samples N` leaves
(SPEC/locked/CORNER_sample_K/post.log), from one spec folder or from
several that hold other corners, and prints, for each corner, the
signed phase error's mean and sigma with the sigma's 90% confidence
interval (chi-square, N - 1 degrees of freedom), the worst sample, and the
same for the first 16 samples, which are CI's draw.
"""
import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

from scipy.stats import chi2

CI_SAMPLES = 16
FOLDER = re.compile(r"(?P<corner>.+)_sample_(?P<sample>\d+)$")
FIGURE = re.compile(r"^phase_error_signed_ps = (\S+)$", re.M)


class SpreadError(Exception):
    pass


def read_samples(specs):
    """{corner: {sample: signed phase error in ps}} from the locked bench's run folders."""
    found = defaultdict(dict)
    folders = []
    for spec in specs:
        runs = spec / "locked"
        if not runs.is_dir():
            raise SpreadError(f"{runs}: no locked runs")
        folders += sorted(runs.iterdir())
    for folder in folders:
        match = FOLDER.match(folder.name)
        if not match:
            continue
        log = folder / "post.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise SpreadError(f"{log}: {error}") from None
        values = FIGURE.findall(text)
        if len(values) != 1:
            raise SpreadError(f"{log}: {len(values)} values of phase_error_signed_ps, one is needed")
        try:
            value = float(values[0])
        except ValueError:
            raise SpreadError(f"{log}: phase_error_signed_ps = {values[0]} is not a number") from None
        if not math.isfinite(value):
            raise SpreadError(f"{log}: phase_error_signed_ps = {values[0]}")
        corner, sample = match["corner"], int(match["sample"])
        if sample in found[corner]:
            raise SpreadError(f"{folder}: {corner} sample {sample} is in two spec folders")
        found[corner][sample] = value
    if not found:
        raise SpreadError("no sample folders in " + ", ".join(str(spec) for spec in specs))
    return found


def sigma_interval(sigma, count, level=0.90):
    """Two-sided confidence interval of a sample sigma from count normal samples."""
    dof = count - 1
    tail = (1 - level) / 2
    return sigma * math.sqrt(dof / chi2.ppf(1 - tail, dof)), sigma * math.sqrt(dof / chi2.ppf(tail, dof))


def summary(values):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    low, high = sigma_interval(sigma, count)
    worst = max(values, key=abs)
    return count, mean, sigma, low, high, worst


def main(argv=None):
    options = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    options.add_argument("spec", type=Path, nargs="+", help="spec folders of signoff sim runs (OUT/spec)")
    args = options.parse_args(argv)
    try:
        found = read_samples(args.spec)
        print("| Corner | Samples | Mean (ps) | Sigma (ps) | 90% interval of sigma (ps) | Worst (ps) |")
        print("|---|---|---|---|---|---|")
        for corner, samples in sorted(found.items()):
            ordered = [samples[key] for key in sorted(samples)]
            if len(ordered) < 2:
                raise SpreadError(f"{corner}: {len(ordered)} sample, two or more are needed")
            if sorted(samples) != list(range(1, len(ordered) + 1)):
                raise SpreadError(f"{corner}: samples {sorted(samples)} are not 1 to {len(ordered)}")
            draws = [(len(ordered), ordered)]
            if len(ordered) > CI_SAMPLES:
                draws.append((CI_SAMPLES, ordered[:CI_SAMPLES]))
            for _, values in draws:
                count, mean, sigma, low, high, worst = summary(values)
                print(f"| {corner} | {count} | {mean:+.2f} | {sigma:.2f} | {low:.2f} to {high:.2f} | {worst:+.2f} |")
    except SpreadError as error:
        sys.exit(f"spread: {error}")


if __name__ == "__main__":
    main()
