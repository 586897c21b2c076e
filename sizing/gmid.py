#!/usr/bin/env python3
import argparse
import math

import numpy as np

import pdk

WIDTH = 4.0
LENGTHS = (0.15, 0.5, 1.0, 2.0, 4.0)
VGS_STEP = 0.005
VDS_DELTA = 0.01
TABLE_STEP = 0.02
GMID_MIN = 3.0
ID_FLOOR = 1e-3  # uA/um, rows below this are leakage rather than bias points
GMID_TARGETS = (8.0, 10.0)
DEVICES = ("nfet", "pfet")
COLUMNS = ("l_um", "vgs_v", "id_per_w_ua_um", "gm_id_per_v", "gm_gds", "vth_v",
           "cgg_per_w_ff_um", "ft_ghz")
CAP_PARAMS = ("cgg", "cgso", "cgdo", "cgbo")


def device_name(kind, index):
    return f"{kind[0]}{index}"


def probe(kind, index, param):
    model = pdk.NFET if kind == "nfet" else pdk.PFET
    return f"@m.x{device_name(kind, index)}.m{model}[{param}]"


def vds_points(corner):
    center = corner.vdd / 2
    return (center - VDS_DELTA, center, center + VDS_DELTA)


# DECK
def write_deck(corner, run_dir):
    vdd = corner.vdd
    lines = [
        f"* gm/ID sweep, corner {corner.name}",
        pdk.model_line(corner),
        f".temp {corner.temp:g}",
        ".option reltol=1e-6 abstol=1e-15 vntol=1e-9",
        "",
        f"vdd vdd 0 {vdd:g}",
        f"vg g 0 0",
        f"vd d 0 {vdd / 2:g}",
        "egp gp vdd g 0 -1",
        "edp dp vdd d 0 -1",
    ]

    # The drain ammeters keep each device current separate while every
    # device shares the swept gate and drain nodes.
    for index, length in enumerate(LENGTHS):
        n = device_name("nfet", index)
        p = device_name("pfet", index)
        lines.append(f"vm{n} d d{n} 0")
        lines.append(pdk.mos(n, f"d{n}", "g", "0", "0", pdk.NFET, WIDTH, length))
        lines.append(f"vm{p} d{p} dp 0")
        lines.append(pdk.mos(p, f"d{p}", "gp", "vdd", "vdd", pdk.PFET, WIDTH, length))

    vectors = ["v(g)", "v(d)"]
    for kind in DEVICES:
        for index in range(len(LENGTHS)):
            vectors.append(f"i(vm{device_name(kind, index)})")
            vectors += [probe(kind, index, p) for p in ("vth",) + CAP_PARAMS]

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save all " + " ".join(v for v in vectors if v.startswith("@"))]
    for step, vds in enumerate(vds_points(corner)):
        lines += [f"alter vd dc={vds:.6f}",
                  f"dc vg 0 {vdd + VGS_STEP / 2:.6f} {VGS_STEP:g}",
                  f"wrdata sweep{step}.dat " + " ".join(vectors)]
    lines += [".endc", ".end", ""]

    deck = run_dir / f"gmid_{corner.name}.sp"
    deck.write_text("\n".join(lines))
    return deck


def load_sweeps(corner, run_dir):
    sweeps = []
    for step in range(len(vds_points(corner))):
        path = run_dir / f"sweep{step}.dat"
        if not path.exists():
            raise pdk.SimulationError(f"{path} missing")
        data = np.genfromtxt(path, names=True, deletechars="")
        if data.size < corner.vdd / VGS_STEP:
            raise pdk.SimulationError(f"{path} holds only {data.size} points")
        sweeps.append(data)
    return sweeps


# EXTRACTION
def column(data, name):
    for key in data.dtype.names:
        if key.lower() == name.lower():
            return np.asarray(data[key], dtype=float)
    raise pdk.SimulationError(f"vector {name} not written")


def extract(corner, sweeps, kind, index):
    below, center, above = sweeps
    vgs = column(center, "v(g)")
    ammeter = f"i(vm{device_name(kind, index)})"
    current = column(center, ammeter)
    current_below = column(below, ammeter)
    current_above = column(above, ammeter)
    if not all(np.all(np.isfinite(c)) for c in (current, current_below, current_above)):
        raise pdk.SimulationError(f"{corner.name} {kind}{index}: non-finite current")

    # Extrinsic gm and gds are taken from the terminal current, so the
    # diffusion series resistance of the model is included. The log
    # derivative keeps the weak-inversion gm/ID exact on a coarse grid.
    positive = np.where(current > 0, current, np.nan)
    gm_id = np.gradient(np.log(positive), vgs)
    gm = gm_id * current
    gds = (current_above - current_below) / (2 * VDS_DELTA)

    # The model cgg is the intrinsic part only, so the overlap terms are added
    # to give the capacitance seen at the gate terminal.
    cgg = sum(column(center, probe(kind, index, p)) for p in CAP_PARAMS)
    vth = np.abs(column(center, probe(kind, index, "vth")))

    return {
        "vgs_v": vgs,
        "id_per_w_ua_um": current / WIDTH * 1e6,
        "gm_id_per_v": gm_id,
        "gm_gds": gm / gds,
        "vth_v": vth,
        "cgg_per_w_ff_um": cgg / WIDTH * 1e15,
        "ft_ghz": gm / (2 * math.pi * cgg) * 1e-9,
    }


def at_gmid(curve, target):
    # The pfet models show a hump in gm/ID in moderate inversion, so the
    # crossing taken is the one at the highest VGS.
    gm_id = curve["gm_id_per_v"]
    density = curve["id_per_w_ua_um"]
    above = (gm_id[:-1] >= target) & (gm_id[1:] < target) & (density[:-1] >= ID_FLOOR)
    if not above.any():
        return math.nan, math.nan
    i = np.flatnonzero(above)[-1]
    fraction = (gm_id[i] - target) / (gm_id[i] - gm_id[i + 1])
    log_density = np.log(density[i]) + fraction * np.log(density[i + 1] / density[i])
    vgs = curve["vgs_v"][i] + fraction * (curve["vgs_v"][i + 1] - curve["vgs_v"][i])
    return math.exp(log_density), vgs


# TABLES
def write_table(corner, kind, curves):
    path = pdk.TABLES / f"gmid_{kind}_{corner.name}.csv"
    with open(path, "w") as out:
        out.write(pdk.header_line("gmid.py"))
        out.write(",".join(COLUMNS) + "\n")
        for length, curve in zip(LENGTHS, curves):
            vgs = curve["vgs_v"]
            on_grid = np.abs(vgs / TABLE_STEP - np.round(vgs / TABLE_STEP)) < 1e-3
            keep = (on_grid & (curve["gm_id_per_v"] >= GMID_MIN)
                    & (curve["id_per_w_ua_um"] >= ID_FLOOR))
            for i in np.flatnonzero(keep):
                out.write(f"{length:g},{vgs[i]:.3f},{curve['id_per_w_ua_um'][i]:.5g},"
                          f"{curve['gm_id_per_v'][i]:.4g},{curve['gm_gds'][i]:.4g},"
                          f"{curve['vth_v'][i]:.4f},{curve['cgg_per_w_ff_um'][i]:.4g},"
                          f"{curve['ft_ghz'][i]:.4g}\n")
    return path


def print_summary(corners, results):
    print("Current density (uA/um) / VGS (V) at fixed gm/ID, W = 4 um, VDS = VDD/2")
    for kind in DEVICES:
        for target in GMID_TARGETS:
            print(f"\n{kind}  gm/ID = {target:g} /V")
            print("  L (um)  " + "".join(f"{c.name:>16}" for c in corners))
            for index, length in enumerate(LENGTHS):
                cells = []
                for corner in corners:
                    density, vgs = at_gmid(results[corner.name][kind][index], target)
                    cells.append(f"{density:8.3g} /{vgs:6.3f}")
                print(f"  {length:6g}  " + "".join(f"{c:>16}" for c in cells))


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables for the 1.8 V devices")
    parser.add_argument("--corner", choices=sorted(pdk.CORNERS), action="append",
                        help="corner to run (repeatable, default all)")
    args = parser.parse_args()
    corners = [pdk.CORNERS[n] for n in (args.corner or pdk.CORNERS)]

    pdk.TABLES.mkdir(parents=True, exist_ok=True)
    decks = []
    for corner in corners:
        run_dir = pdk.RUNS / f"gmid_{corner.name}"
        run_dir.mkdir(parents=True, exist_ok=True)
        for stale in run_dir.glob("*"):
            stale.unlink()
        decks.append(write_deck(corner, run_dir))

    failures = pdk.run_decks(decks)
    results = {}
    for corner, deck in zip(corners, decks):
        try:
            sweeps = load_sweeps(corner, deck.parent)
            results[corner.name] = {
                kind: [extract(corner, sweeps, kind, i) for i in range(len(LENGTHS))]
                for kind in DEVICES
            }
        except pdk.SimulationError as exc:
            failures.append(str(exc))
    if failures:
        pdk.fail(failures)

    for corner in corners:
        for kind in DEVICES:
            write_table(corner, kind, results[corner.name][kind])
    print_summary(corners, results)


if __name__ == "__main__":
    main()
