#!/usr/bin/env python3
import argparse
import math
from dataclasses import dataclass

import numpy as np

import pdk

EDGE = 100e-12
PULSE_DELAY = 1e-9
IB_RANGE_UA = (5.0, 200.0)
IB_POINTS = 20
TARGET_DELAY_NS = 1.0
SETTLED = 0.1  # fraction of VDD within which a node counts as at its rail
COLUMNS = ("ib_ua", "tpd_rise_ns", "tpd_fall_ns", "tpd_mean_ns", "slew_rise_ns",
           "slew_fall_ns", "vbp_v", "vbn_v", "isup_avg_ua", "tpd_mean_10mhz_ns")
VECTORS = ("v(in)", "v(a)", "v(b)", "v(c)", "i(vsupb)", "v(vbp)", "v(vbn)")


@dataclass(frozen=True)
class InputRate:
    name: str
    period: float
    stop: float
    max_step: float


# The 10 MHz pass gives the delay of isolated edges at currents where the
# stage cannot complete its swing within half of the 125 MHz period.
OPERATING = InputRate("125mhz", 8e-9, 60e-9, 20e-12)
ISOLATED = InputRate("10mhz", 100e-9, 250e-9, 50e-12)
RATES = (OPERATING, ISOLATED)


def bias_currents_ua():
    return np.geomspace(*IB_RANGE_UA, IB_POINTS)


def pulse_values(vdd, rate):
    high_time = rate.period / 2 - EDGE
    return f"0 {vdd:g} {PULSE_DELAY:g} {EDGE:g} {EDGE:g} {high_time:g} {rate.period:g}"


def data_name(index, rate):
    return f"ib{index:02d}_{rate.name}.dat"


# DECK
def stage_lines(name, source, inp, out, supply, sizes):
    mps, mpw, mnw, mns = sizes
    return [
        pdk.mos(f"ps{name}", f"np{name}", "vbp", source, supply, pdk.PFET, *mps),
        pdk.mos(f"pw{name}", out, inp, f"np{name}", supply, pdk.PFET, *mpw),
        pdk.mos(f"nw{name}", out, inp, f"nn{name}", "0", pdk.NFET, *mnw),
        pdk.mos(f"ns{name}", f"nn{name}", "vbn", "0", "0", pdk.NFET, *mns),
    ]


def write_deck(corner, run_dir, args, currents):
    vdd = corner.vdd
    sizes = ((args.mps_w, args.mps_l), (args.mpw_w, args.mpw_l),
             (args.mnw_w, args.mnw_l), (args.mns_w, args.mns_l))
    lines = [
        f"* current-starved stage delay, corner {corner.name}",
        pdk.model_line(corner),
        f".temp {corner.temp:g}",
        "",
        f"vdd vdd 0 {vdd:g}",
        f"vin in 0 pulse({pulse_values(vdd, OPERATING)})",
        "",
        "* BIAS",
        f"ibn vdd vbn {currents[0]:g}u",
        f"ibp vbp 0 {currents[0]:g}u",
        pdk.mos("rn", "vbn", "vbn", "0", "0", pdk.NFET, args.mns_w, args.mns_l),
        pdk.mos("rp", "vbp", "vbp", "vdd", "vdd", pdk.PFET, args.mps_w, args.mps_l),
        "",
        "* CHAIN",
        *stage_lines("a", "vdd", "in", "a", "vdd", sizes),
        *stage_lines("b", "vddb", "a", "b", "vddb", sizes),
        *stage_lines("c", "vdd", "b", "c", "vdd", sizes),
        "vsupb vdd vddb 0",
        f"cla a 0 {args.cload_ff:g}f",
        f"clb b 0 {args.cload_ff:g}f",
        f"clc c 0 {args.cload_ff:g}f",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for rate in RATES:
        lines.append(f"alter @vin[pulse] = [ {pulse_values(vdd, rate)} ]")
        for index, ib in enumerate(currents):
            lines += [f"alter ibn dc={ib * 1e-6:.6e}",
                      f"alter ibp dc={ib * 1e-6:.6e}",
                      f"tran {rate.max_step:g} {rate.stop:g}",
                      f"wrdata {data_name(index, rate)} " + " ".join(VECTORS),
                      "destroy all"]
    lines += [".endc", ".end", ""]

    deck = run_dir / f"stage_{corner.name}.sp"
    deck.write_text("\n".join(lines))
    return deck


# MEASUREMENT
def crossings(time, wave, level, rising):
    above = wave >= level
    if rising:
        hits = np.flatnonzero(~above[:-1] & above[1:])
    else:
        hits = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[hits], time[hits + 1]
    v0, v1 = wave[hits], wave[hits + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, start, stop):
    inside = times[(times >= start) & (times <= stop)]
    return inside[0] if inside.size else math.nan


def measure_edge(time, data, vdd, rate, output_rising):
    # The input edge of the last full period is used, so the chain has left
    # its start-up state. The edge is discarded when the input or output had
    # not reached its rail before the edge, because a partial swing gives a
    # delay that is too short rather than a missing one.
    stage_in, stage_out = data["v(a)"], data["v(b)"]
    input_edges = crossings(time, stage_in, vdd / 2, not output_rising)
    late = (input_edges > rate.stop - 1.5 * rate.period) & (input_edges < rate.stop - rate.period / 2)
    if not late.any():
        return math.nan, math.nan
    t_in = input_edges[late][-1]
    window_end = t_in + rate.period / 2

    start_level = 0.0 if output_rising else vdd
    previous = (time > t_in - rate.period / 2) & (time < t_in)
    output_settled = np.min(np.abs(stage_out[previous] - start_level)) < SETTLED * vdd
    input_settled = np.min(np.abs(stage_in[previous] - (vdd - start_level))) < SETTLED * vdd
    if not (output_settled and input_settled):
        return math.nan, math.nan

    t_mid = first_after(crossings(time, stage_out, vdd / 2, output_rising), t_in, window_end)
    low, high = (0.2 * vdd, 0.8 * vdd) if output_rising else (0.8 * vdd, 0.2 * vdd)
    t_low = first_after(crossings(time, stage_out, low, output_rising),
                        t_in - rate.period / 4, window_end)
    t_high = first_after(crossings(time, stage_out, high, output_rising), t_low, window_end)
    return (t_mid - t_in) * 1e9, (t_high - t_low) * 1e9


def load_run(path, vdd, rate):
    if not path.exists():
        raise pdk.SimulationError(f"{path} missing")
    raw = np.genfromtxt(path, names=True, deletechars="")
    names = {key.lower(): key for key in raw.dtype.names}
    missing = [v for v in VECTORS if v not in names]
    if missing:
        raise pdk.SimulationError(f"{path} lacks {missing}")
    time = np.asarray(raw[raw.dtype.names[0]], dtype=float)
    if time.size < 10 or time[-1] < rate.stop * 0.999:
        raise pdk.SimulationError(f"{path} ends at {time[-1]:.3g} s")
    data = {v: np.asarray(raw[names[v]], dtype=float) for v in VECTORS}

    # Guard against a pulse change that ngspice ignored without a message.
    spacing = np.diff(crossings(time, data["v(in)"], vdd / 2, rising=True))
    if not spacing.size or np.max(np.abs(spacing - rate.period)) > 1e-12:
        raise pdk.SimulationError(f"{path}: input period is not {rate.period:g} s")
    return time, data


def measure_run(corner, run_dir, index, ib):
    vdd = corner.vdd
    time, data = load_run(run_dir / data_name(index, OPERATING), vdd, OPERATING)
    timing = (*measure_edge(time, data, vdd, OPERATING, output_rising=True),
              *measure_edge(time, data, vdd, OPERATING, output_rising=False))

    # Both edges must start from a rail, or the stage is not swinging fully
    # and the whole row is discarded.
    if not all(math.isfinite(value) for value in timing):
        timing = (math.nan,) * 4
    tpd_rise, slew_rise, tpd_fall, slew_fall = timing

    window = time >= OPERATING.stop - OPERATING.period
    supply = np.trapezoid(data["i(vsupb)"][window], time[window]) / (time[-1] - time[window][0])
    row = {
        "ib_ua": ib,
        "tpd_rise_ns": tpd_rise,
        "tpd_fall_ns": tpd_fall,
        "tpd_mean_ns": (tpd_rise + tpd_fall) / 2,
        "slew_rise_ns": slew_rise,
        "slew_fall_ns": slew_fall,
        "vbp_v": data["v(vbp)"][0],
        "vbn_v": data["v(vbn)"][0],
        "isup_avg_ua": supply * 1e6,
    }

    time, data = load_run(run_dir / data_name(index, ISOLATED), vdd, ISOLATED)
    isolated_rise, _ = measure_edge(time, data, vdd, ISOLATED, output_rising=True)
    isolated_fall, _ = measure_edge(time, data, vdd, ISOLATED, output_rising=False)
    row["tpd_mean_10mhz_ns"] = (isolated_rise + isolated_fall) / 2
    return row


def check_rows(corner, rows):
    # Slow points at the bottom of the sweep may be discarded, but every point
    # above the slowest good one must have measured cleanly.
    problems = []
    checks = {
        "125 MHz": ("tpd_rise_ns", "tpd_fall_ns", "slew_rise_ns", "slew_fall_ns"),
        "10 MHz": ("tpd_mean_10mhz_ns",),
    }
    for label, keys in checks.items():
        good = [all(math.isfinite(r[k]) for k in keys) for r in rows]
        if not good[-1]:
            problems.append(f"{corner.name}: no {label} delay at the highest current")
        elif not all(good[good.index(True):]):
            problems.append(f"{corner.name}: {label} measurement gap inside the valid range")
    return problems


# ANALYSIS
def interpolate(x, y, at, log_y=True):
    order = np.argsort(x)
    x, y = np.log(x[order]), y[order]
    if log_y:
        return float(np.exp(np.interp(np.log(at), x, np.log(y), left=np.nan, right=np.nan)))
    return float(np.interp(np.log(at), x, y, left=np.nan, right=np.nan))


def ib_for_delay(rows, target):
    valid = [r for r in rows if math.isfinite(r["tpd_mean_ns"])]
    ib = np.array([r["ib_ua"] for r in valid])
    delay = np.array([r["tpd_mean_ns"] for r in valid])
    if ib.size < 2 or not (delay.min() <= target <= delay.max()):
        return math.nan
    return interpolate(delay, ib, target)


def value_at(rows, key, ib):
    valid = [r for r in rows if math.isfinite(r[key])]
    if len(valid) < 2 or not math.isfinite(ib):
        return math.nan
    return interpolate(np.array([r["ib_ua"] for r in valid]), np.array([r[key] for r in valid]),
                       ib, log_y=key.endswith("_ns"))


# TABLES
def write_table(corner, rows):
    path = pdk.TABLES / f"stage_delay_{corner.name}.csv"
    with open(path, "w") as out:
        out.write(pdk.header_line("stage.py"))
        out.write(",".join(COLUMNS) + "\n")
        for row in rows:
            out.write(",".join(f"{row[c]:.4g}" for c in COLUMNS) + "\n")
    return path


def print_summary(corners, results, args):
    print(f"Current-starved stage: MPS {args.mps_w:g}/{args.mps_l:g}, MNS {args.mns_w:g}/{args.mns_l:g}, "
          f"MPW {args.mpw_w:g}/{args.mpw_l:g}, MNW {args.mnw_w:g}/{args.mnw_l:g} um, "
          f"Cload {args.cload_ff:g} fF")
    print(f"Ib for a {TARGET_DELAY_NS:g} ns mean delay at 125 MHz, and the delay at a third of that Ib\n")
    print(f"{'corner':>8} {'Ib':>7} {'rise':>6} {'fall':>6} {'vbp':>6} {'vbn':>6} {'isup':>6}"
          f" {'tpd(Ib/3)':>10} {'tpd(Ib/3)':>10} {'full swing':>11}")
    print(f"{'':>8} {'(uA)':>7} {'(ns)':>6} {'(ns)':>6} {'(V)':>6} {'(V)':>6} {'(uA)':>6}"
          f" {'125 MHz':>10} {'10 MHz':>10} {'125 MHz':>11}")
    for corner in corners:
        rows = results[corner.name]
        ib = ib_for_delay(rows, TARGET_DELAY_NS)
        slowest = min((r["ib_ua"] for r in rows if math.isfinite(r["tpd_mean_ns"])),
                      default=math.nan)
        print(f"{corner.name:>8} {ib:7.1f} {value_at(rows, 'tpd_rise_ns', ib):6.3f}"
              f" {value_at(rows, 'tpd_fall_ns', ib):6.3f} {value_at(rows, 'vbp_v', ib):6.3f}"
              f" {value_at(rows, 'vbn_v', ib):6.3f} {value_at(rows, 'isup_avg_ua', ib):6.1f}"
              f" {value_at(rows, 'tpd_mean_ns', ib / 3):10.3f}"
              f" {value_at(rows, 'tpd_mean_10mhz_ns', ib / 3):10.3f} {slowest:>7.1f} uA")
    print("\nAt 125 MHz a row is written as nan unless the stage input and output reach")
    print("within 10 % of VDD of both rails in every half period.")
    low_vbp = [f"{c.name} {min(r['vbp_v'] for r in results[c.name]):.2f} V" for c in corners
               if min(r["vbp_v"] for r in results[c.name]) < 0]
    if low_vbp:
        print("The PMOS reference needs vbp below ground at the top of the sweep: " + ", ".join(low_vbp))


def main():
    parser = argparse.ArgumentParser(description="delay of one current-starved inverter stage")
    parser.add_argument("--corner", choices=sorted(pdk.CORNERS), action="append",
                        help="corner to run (repeatable, default all)")
    parser.add_argument("--cload-ff", type=float, default=75.0)
    for device, w, l in (("mps", 60, 0.5), ("mns", 18, 1), ("mpw", 8, 0.15), ("mnw", 2, 0.15)):
        parser.add_argument(f"--{device}-w", type=float, default=w, help="um")
        parser.add_argument(f"--{device}-l", type=float, default=l, help="um")
    args = parser.parse_args()
    corners = [pdk.CORNERS[n] for n in (args.corner or pdk.CORNERS)]
    currents = bias_currents_ua()

    pdk.TABLES.mkdir(parents=True, exist_ok=True)
    decks = []
    for corner in corners:
        run_dir = pdk.RUNS / f"stage_{corner.name}"
        run_dir.mkdir(parents=True, exist_ok=True)
        for stale in run_dir.glob("*"):
            stale.unlink()
        decks.append(write_deck(corner, run_dir, args, currents))

    failures = pdk.run_decks(decks)
    results = {}
    for corner, deck in zip(corners, decks):
        try:
            rows = [measure_run(corner, deck.parent, i, ib) for i, ib in enumerate(currents)]
        except pdk.SimulationError as exc:
            failures.append(str(exc))
            continue
        failures += check_rows(corner, rows)
        results[corner.name] = rows
    if failures:
        pdk.fail(failures)

    for corner in corners:
        write_table(corner, results[corner.name])
    print_summary(corners, results, args)


if __name__ == "__main__":
    main()
