import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import cli
from measure.edges import crossings, phase_errors, trace
from measure.figures import lock_cycles, loop_gain, mean_error, ref_delays, window_mean
from measure.waves import WaveformError, read_waves

PERIOD = 8e-9
STAGES = 9
COLUMNS = [f"s{k}_{edge}" for k in range(STAGES) for edge in ("rise", "fall")]

# REFERENCE AND CONTROL
# REF rises through mid-rail 50 ps after each pulse start. dll_core has no
# RESETB, so it is taken to rise at RELEASE. The controller then waits two
# synchroniser cycles and eight cycles of vctrl_rst, and arms on its tenth
# clock edge after the release.
REF_START = 2e-9
REF_EDGE = 100e-12
RELEASE = 4e-9
ARM_EDGE = 2 + 8
ARM_AFTER_REF = 2.5e-9
MODEL_CYCLES = 150
CORE_MARGIN = 1.25        # a later transistor lock is more than 20% off anyway
LOCKED_CYCLES = 20

# LINE RAMP
# vctrl holds VDD, then falls at about the rate of the loop's own
# acquisition to RAMP_LOW, below the locked vctrl of every corner, pausing
# at each anchor. Read along the fall, the line lags its bias, and the
# settling at the anchors tells that lag from a shift of the table. Above
# RAMP_KNEE the delay hardly moves, and the loop falls faster there too.
RAMP_HOLD = 56e-9
RAMP_FAST = 20e6          # V/s, down to RAMP_KNEE
RAMP_KNEE = 1.3
RAMP_RATE = 7e6           # V/s, below it
RAMP_LOW = 0.4
ANCHORS = (1.0, 0.8)
ANCHOR_HOLD = 48e-9
LOW_HOLD = 16e-9
NARROWEST = 3e-9          # pulse at a tap below which the line is losing it
SETTLE_SKIP = 40e-9       # still start of the line, slowest at ss
LAG_SCALE = (0.3, 3.0)
TABLE_STEP = 0.02
SMOOTHING = 0.03          # kernel width in V


class BenchError(Exception):
    """A simulation or a result that the bench cannot use."""


# FIGURES

def lock_time_error_pct(model_cycles, transistor_cycles):
    """100 |N_model - N_transistor| / N_transistor, nan when either did not lock."""
    if model_cycles is None or transistor_cycles is None:
        return math.nan
    if transistor_cycles <= 0:
        raise ValueError(f"transistor lock cycle must be positive, not {transistor_cycles}")
    return 100.0 * abs(model_cycles - transistor_cycles) / transistor_cycles


def arm_time(period=PERIOD):
    """When vctrl_rst falls and arm_req rises: after the controller's tenth clock edge."""
    first = REF_START + REF_EDGE / 2 + period * math.ceil((RELEASE - REF_START) / period)
    return first + (ARM_EDGE - 1) * period + ARM_AFTER_REF


# LINE TABLE

def pwl_value(points, t):
    """Piecewise-linear source value at times t."""
    times, values = zip(*points)
    return np.interp(t, times, values)


def stage_samples(waves, level, period=PERIOD, skip=SETTLE_SKIP, narrowest=NARROWEST):
    """Input edge time and delay of every stage edge, by column.

    Each REF edge is traced through tap 0 to tap 8 with the tracer of the
    measure package, rising and falling REF edges apart. A slow line widens
    one polarity of its pulses stage by stage and narrows the other until it
    loses them, and the stage delays drift well before that. So once a pulse
    at any tap is narrower than narrowest, every edge from one period before
    it on is dropped. A front taken by two traced edges at one stage, or a
    stage delay above half a period, drops that edge too.
    """
    t = waves["time"]
    end = t[-1]
    chains = []
    failing = np.inf
    for ref_rising in (True, False):
        ref = crossings(t, waves["ref"], level, "rise" if ref_rising else "fall")
        fronts, backs = [], []
        for k in range(STAGES):
            rising = (k % 2 == 0) == ref_rising
            fronts.append(crossings(t, waves[f"tap{k}"], level, "rise" if rising else "fall"))
            backs.append(crossings(t, waves[f"tap{k}"], level, "fall" if rising else "rise"))
        traced = trace(fronts, fronts[0][fronts[0] > skip], period / 2, end)
        if traced.size == 0:
            continue
        for k in range(STAGES):
            index = np.searchsorted(backs[k], np.nan_to_num(traced[:, k], nan=np.inf), side="right")
            found = index < backs[k].size
            width = np.full(traced.shape[0], np.nan)
            width[found] = backs[k][index[found]] - traced[found, k]
            narrow = (width < narrowest) | (width > period - narrowest)
            if narrow.any():
                failing = min(failing, traced[np.argmax(narrow), 0])
        chains.append((ref_rising, ref, traced))

    samples = {column: ([], []) for column in COLUMNS}
    for ref_rising, ref, traced in chains:
        inputs = np.column_stack((traced[:, 0] - ref_delays(ref, traced[:, 0]), traced[:, :-1]))
        delays = np.column_stack((traced[:, 0] - inputs[:, 0], np.diff(traced, axis=1)))
        for k in range(STAGES):
            rising = (k % 2 == 0) == ref_rising
            good = np.isfinite(delays[:, k]) & (delays[:, k] > 0) & (delays[:, k] < period / 2)
            _, index, counts = np.unique(traced[:, k], return_index=True, return_counts=True)
            repeated = np.isin(traced[:, k], traced[index[counts > 1], k])
            good &= ~repeated & np.isfinite(inputs[:, k]) & (inputs[:, k] < failing - period)
            column = samples[f"s{k}_{'rise' if rising else 'fall'}"]
            column[0].extend(inputs[good, k])
            column[1].extend(delays[good, k])
    return {column: (np.array(times), np.array(delays)) for column, (times, delays) in samples.items()}


def lag(t, u, tau):
    """u through a first-order lag that starts settled, u taken linear between samples.

    tau is a time constant in s, or a function giving it at the lag's present
    output.
    """
    out = np.empty_like(u)
    out[0] = u[0]
    step = np.diff(t)
    slope = np.diff(u) / step
    for i in range(step.size):
        constant = tau(out[i]) if callable(tau) else tau
        decay = math.exp(-step[i] / constant)
        out[i + 1] = u[i + 1] - slope[i] * constant + (out[i] - u[i] + slope[i] * constant) * decay
    return out


def bias_states(points, tau_p, tau_n, end, step=20e-12):
    """Time grid and the equivalent vctrl of vbp and of vbn behind a PWL vctrl."""
    t = np.arange(0.0, end + step, step)
    vc = pwl_value(points, t)
    bias_p = lag(t, vc, tau_p)
    return t, bias_p, lag(t, bias_p, tau_n)


def inside(times, intervals):
    """Whether each time lies in one of the (start, stop) intervals."""
    times = np.asarray(times, dtype=float)
    found = np.zeros(times.size, dtype=bool)
    for start, stop in intervals:
        found |= (times > start) & (times < stop)
    return found


def lag_mismatch(samples, columns, grid, bias_p, bias_n, holds):
    """Speed mismatch between the edges read while vctrl holds and those read while it falls.

    For each column the speeds (1/delay) of edges inside the holds (each hold
    from one period after its start) are compared with those of the edges
    outside every hold at the same bias, rising stage outputs at the bias of
    vbp and falling ones at that of vbn, where the fall reached. Returns the
    rms difference over every compared edge, relative to the speed, or inf
    with fewer than four.
    """
    squares = []
    for column in columns:
        times, delays = samples[column]
        if times.size == 0:
            continue
        middle = times + delays / 2
        level = np.interp(middle, grid, bias_p if column.endswith("rise") else bias_n)
        speed = 1.0 / delays
        held = inside(middle, [(start + PERIOD, stop) for start, stop in holds])
        falling = ~inside(middle, holds)
        if np.count_nonzero(falling) < 4 or np.count_nonzero(held) < 2:
            continue
        order = np.argsort(level[falling])
        fall_level, fall_speed = level[falling][order], speed[falling][order]
        near = (level[held] > fall_level[0]) & (level[held] < fall_level[-1])
        if not near.any():
            continue
        expected = np.interp(level[held][near], fall_level, fall_speed)
        squares.extend(((speed[held][near] - expected) / expected) ** 2)
    if len(squares) < 4:
        return math.inf
    return math.sqrt(np.mean(squares))


def lag_functions(lag_grid, lag_p, lag_n, scale):
    """Time constants of vbp and vbn against bias, the small-signal shape times scale."""
    return (lambda level: scale * float(np.interp(level, lag_grid, lag_p)),
            lambda level: scale * float(np.interp(level, lag_grid, lag_n)))


def anchor_mismatch(samples, grid, bias_p, bias_n, anchor):
    """rms relative difference between the settled delays at one vctrl and the ramp's table there.

    anchor is (vctrl, {column: delay}).
    """
    level, settled = anchor
    squares = []
    for column, delay in settled.items():
        times, delays = samples[column]
        middle = times + delays / 2
        bias = np.interp(middle, grid, bias_p if column.endswith("rise") else bias_n)
        speed = smooth_speed(bias, 1.0 / delays, np.array([level]))[0]
        if not math.isfinite(speed):
            return math.inf
        squares.append((speed * delay - 1.0) ** 2)
    return math.sqrt(np.mean(squares))


def fit_lag_scale(samples, points, end, holds, lag_grid, lag_p, lag_n, anchor=None, bounds=LAG_SCALE):
    """Factor on the small-signal time constants that makes the holds agree with the fall.

    The bias nodes charge faster or slower while the line switches than in
    the small-signal analysis of the still line, by one factor for both.
    With an anchor, the settled delays there count as much as the holds.
    """
    from scipy.optimize import minimize_scalar

    def cost(scale):
        tau_p, tau_n = lag_functions(lag_grid, lag_p, lag_n, scale)
        grid, bias_p, bias_n = bias_states(points, tau_p, tau_n, end, step=50e-12)
        total = lag_mismatch(samples, COLUMNS, grid, bias_p, bias_n, holds) ** 2
        if anchor is not None:
            total += anchor_mismatch(samples, grid, bias_p, bias_n, anchor) ** 2
        return math.sqrt(total)

    found = minimize_scalar(cost, bounds=bounds, method="bounded", options={"xatol": 0.005})
    if not (bounds[0] * 1.01 < found.x < bounds[1] * 0.99) or not math.isfinite(found.fun):
        raise BenchError(f"the bias lag factor did not settle inside {bounds[0]:g} to {bounds[1]:g} "
                         f"(found {found.x:.3f})")
    return found.x, found.fun


def smooth_speed(level, speed, grid, width=SMOOTHING):
    """Speed on grid by local linear regression with a Gaussian kernel.

    Where the ramp left samples further apart than width, the kernel widens
    to the third nearest sample. nan where no sample lies within 0.1 V.
    """
    values = np.full(grid.size, np.nan)
    for i, point in enumerate(grid):
        distance = np.sort(np.abs(level - point))
        if distance.size < 3 or distance[0] > 0.1:
            continue
        local = max(width, distance[2])
        weight = np.exp(-0.5 * ((level - point) / local) ** 2)
        offset = level - point
        a = np.array([[weight.sum(), (weight * offset).sum()],
                      [(weight * offset).sum(), (weight * offset ** 2).sum()]])
        b = np.array([(weight * speed).sum(), (weight * speed * offset).sum()])
        if abs(np.linalg.det(a)) < 1e-30 * max(1.0, a[0, 0] ** 2):
            values[i] = b[0] / a[0, 0]
        else:
            values[i] = np.linalg.solve(a, b)[0]
    return values


def line_table(samples, points, end, tau_p, tau_n, vdd, step=TABLE_STEP):
    """Delay of every column on a common vctrl grid, from the ramp at the fitted lags.

    The grid runs from the lowest bias that every column reached to VDD.
    """
    grid_t, bias_p, bias_n = bias_states(points, tau_p, tau_n, end)
    levels = {}
    for column in COLUMNS:
        times, delays = samples[column]
        if times.size < 8:
            raise BenchError(f"stage edge {column}: only {times.size} traced edges on the ramp")
        bias = bias_p if column.endswith("rise") else bias_n
        levels[column] = (np.interp(times + delays / 2, grid_t, bias), 1.0 / delays)
    low = max(level.min() for level, _ in levels.values())
    grid = np.round(np.arange(math.ceil(low / step) * step, vdd - step / 2, step), 6)
    grid = np.append(grid, vdd)
    table = np.empty((grid.size, len(COLUMNS)))
    for index, column in enumerate(COLUMNS):
        speed = smooth_speed(*levels[column], grid)
        if np.isnan(speed).any() or (speed <= 0).any():
            raise BenchError(f"stage edge {column}: the ramp leaves gaps in the table")
        # A stage only slows as vctrl falls. Near VDD, where the delay hardly
        # moves, the line's still start and the quick first fall can read
        # a few tens of ps the other way, so the delay is held from above.
        table[:, index] = np.maximum.accumulate((1.0 / speed)[::-1])[::-1]
    return grid, table


def line_delay(grid, table, vctrl, rising_first=True):
    """Tap 0 to tap 8 delay of a rising tap-0 edge at a settled vctrl, interpolated in 1/delay."""
    total = 0.0
    for k in range(1, STAGES):
        rising = (k % 2 == 0) == rising_first
        column = COLUMNS.index(f"s{k}_{'rise' if rising else 'fall'}")
        total += 1.0 / np.interp(vctrl, grid, 1.0 / table[:, column])
    return total


def locking_vctrl(grid, table, period=PERIOD):
    """The vctrl at which tap 8 comes one period after tap 0, by bisection on the table."""
    low, high = grid[0], grid[-1]
    if not line_delay(grid, table, low) > period > line_delay(grid, table, high):
        raise BenchError(f"the line table does not span one period: {line_delay(grid, table, high) * 1e9:.3f} "
                         f"to {line_delay(grid, table, low) * 1e9:.3f} ns")
    for _ in range(60):
        middle = (low + high) / 2
        if line_delay(grid, table, middle) > period:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def ramp_profile(vdd):
    """PWL points of vctrl for the line's ramp, and the (start, stop) of each anchor hold."""
    points = [(0.0, vdd), (RAMP_HOLD, vdd)]
    if vdd > RAMP_KNEE:
        points.append((RAMP_HOLD + (vdd - RAMP_KNEE) / RAMP_FAST, RAMP_KNEE))
    holds = []
    for level in list(ANCHORS) + [RAMP_LOW]:
        time, last = points[-1]
        points.append((time + (last - level) / RAMP_RATE, level))
        hold = ANCHOR_HOLD if level != RAMP_LOW else LOW_HOLD
        if level != RAMP_LOW:
            holds.append((points[-1][0], points[-1][0] + hold))
        points.append((points[-1][0] + hold, level))
    return points, holds


# SMALL-SIGNAL LAGS

def small_signal_lags(vctrl, phase_p, phase_n, gain_p, frequency):
    """Time constants of vbp behind vctrl and of vbn behind vbp from the phases at one frequency.

    vbp falls as vctrl rises, so its phase is pi less its pole's; vbn adds
    its own pole. Where the mirror has lost its gain near VDD the phase no
    longer tells a pole, so below half the largest gain the nearest good
    values are held.
    """
    omega = 2 * math.pi * frequency
    pole_p = np.mod(math.pi - np.asarray(phase_p, dtype=float), 2 * math.pi)
    pole_n = -np.asarray(phase_n, dtype=float) - pole_p
    tau_p = np.tan(pole_p) / omega
    tau_n = np.tan(pole_n) / omega
    good = (np.asarray(gain_p) >= 0.5 * np.max(gain_p)) & (np.asarray(gain_p) > 0)
    good &= (pole_p > 0) & (pole_p < math.pi / 2) & (pole_n > 0) & (pole_n < math.pi / 2)
    if np.count_nonzero(good) < 2:
        raise BenchError("the bias mirror's ac response gives no pole")
    index = np.flatnonzero(good)
    tau_p = np.interp(vctrl, np.asarray(vctrl)[index], tau_p[index])
    tau_n = np.interp(vctrl, np.asarray(vctrl)[index], tau_n[index])
    return tau_p, tau_n


# CHARGE TABLE

def nearest(edges, times, window):
    """For each time, the edge within window of it (nan if none)."""
    edges = np.asarray(edges, dtype=float)
    found = np.full(len(times), np.nan)
    if edges.size == 0:
        return found
    for i, time in enumerate(times):
        index = np.argmin(np.abs(edges - time))
        if abs(edges[index] - time) <= window:
            found[i] = edges[index]
    return found


def sampler_threshold(skews, late):
    """Threshold in s early of alignment: between the latest skew read early and the earliest read late.

    The decisions must split cleanly by skew, and both must occur.
    """
    skews = np.asarray(skews, dtype=float)
    late = np.asarray(late, dtype=bool)
    if late.all() or not late.any():
        raise BenchError("the sampler read only one way over the skews of the pump run")
    early_top = skews[~late].max()
    late_bottom = skews[late].min()
    if early_top >= late_bottom:
        raise BenchError(f"the sampler read late at {late_bottom * 1e12:.1f} ps and early at "
                         f"{early_top * 1e12:.1f} ps")
    return -(early_top + late_bottom) / 2


def charge_table(skews, charges, merge=1e-12):
    """Skews and charges sorted by skew, points closer than merge averaged."""
    order = np.argsort(skews)
    skews = np.asarray(skews, dtype=float)[order]
    charges = np.asarray(charges, dtype=float)[order]
    merged_skews, merged_charges = [], []
    start = 0
    for i in range(1, skews.size + 1):
        if i == skews.size or skews[i] - skews[start] > merge:
            merged_skews.append(skews[start:i].mean())
            merged_charges.append(charges[start:i].mean())
            start = i
    return np.array(merged_skews), np.array(merged_charges)


# TABLE FILE

def table_text(scalars, line, lags, pump, charge, corner):
    """Text of the model's table file (format: model/dll_model_tables.sv)."""
    out = [f"# Loop tables from the block simulations of model_lock at corner {corner}", ""]
    for name, value in scalars:
        out.append(f"{name} {value:.6g}")
    grid, delays = line
    out += ["", "table line_delay_ns", "vctrl_v " + " ".join(COLUMNS)]
    out += [f"{v:.4f} " + " ".join(f"{d * 1e9:.5f}" for d in row) for v, row in zip(grid, delays)]
    out += ["end", "", "table bias_lag_ns", "vctrl_v p_ns n_ns"]
    out += [f"{v:.4f} {p * 1e9:.4f} {n * 1e9:.4f}" for v, p, n in zip(*lags)]
    out += ["end", "", "table pump_current_ua", "bias_v output_v up_ua dn_ua"]
    out += [f"{b:.4f} {o:.4f} {u * 1e6:.5f} {d * 1e6:.5f}" for b, o, u, d in pump]
    out += ["end", "", "table pump_charge_ps", "skew_ps charge_ps"]
    out += [f"{s * 1e12:.3f} {q * 1e12:.3f}" for s, q in zip(*charge)]
    out += ["end", ""]
    return "\n".join(out)


# MODEL RUN

def read_model_edges(path):
    """Tap fronts (rising on even taps, falling on odd), slip edges and the final vctrl of the model's record."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read the model's record ({error})") from error
    fronts = [[] for _ in range(STAGES)]
    slips = []
    final = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        match = re.fullmatch(r"tap(\d)", fields[0])
        try:
            if match and len(fields) == 3 and fields[1] in ("0", "1"):
                k = int(match.group(1))
                if (fields[1] == "1") == (k % 2 == 0):
                    fronts[k].append(float(fields[2]) * 1e-9)
            elif fields[0] == "slip" and len(fields) == 3 and fields[1] in ("0", "1"):
                if fields[1] == "1":
                    slips.append(float(fields[2]) * 1e-9)
            elif fields[0] == "vctrl" and len(fields) == 3:
                final = float(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise BenchError(f"{path}:{number}: not a model record line: '{line}'") from None
    if final is None:
        raise BenchError(f"{path}: the model's record has no final vctrl, so the run did not finish")
    if any(len(edges) == 0 for edges in fronts):
        raise BenchError(f"{path}: a tap never moved in the model")
    return [np.array(edges) for edges in fronts], np.array(slips), final


def loop_figures(fronts, release, end, period=PERIOD):
    """Lock cycle, K and the phase errors of each cycle from the first tap-0 edge after release."""
    starts = fronts[0][fronts[0] > release]
    traced = trace(fronts, starts, period, end)
    errors = phase_errors(traced)
    return lock_cycles(errors), loop_gain(errors), errors


# NGSPICE

def run_ngspice(work, name, deck):
    """Run one deck in work, and fail on any error that ngspice reports."""
    (work / f"{name}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (work / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*error", line, re.IGNORECASE) or "aborted" in line or "Timestep too small" in line]
    if run.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed (exit {run.returncode}), see {work / (name + '.log')}")
    return log


def pwl(points):
    return " ".join(f"{t * 1e9:.5f}n {v:.6g}" for t, v in points)


# DECKS
HEAD = """.include {header}
.include {netlist}
.include {root}/top/dll_ctrl_cells.spice
.include {root}/bench/tap_load.spice
.include {root}/bench/pump_blocks.spice

* SUPPLY
vdd VDD 0 {vdd}
"""

BIAS_DECK = """model_lock bias: pump currents, bias mirror poles and the capacitance on vctrl
""" + HEAD + """
* LINE AT REST WITH THE CORE'S PUMP AND FILTER ON VCTRL
vc vc 0 dc {vdd} ac 1
vref ref 0 0
xline ref vc tap0 tap4 tap8 vbp vbn VDD 0 pump_line
xcp VDD 0 vbp vbn vc VDD 0 dll_cp
xfilter vc 0 VDD 0 dll_filter
cwire vc 0 10f

* PUMP COPIES, ONE SOURCE OF EACH ON FOR GOOD, OUTPUT HELD AT VQ
vq vq 0 dc {vdd}
xcp_up 0 0 vbp vbn vq_up VDD 0 dll_cp
vup vq_up vq 0
xcp_dn VDD VDD vbp vbn vq_dn VDD 0 dll_cp
vdn vq_dn vq 0

* RESET SWITCH ON, 0.1 V BELOW VDD
vrst_on rst_on 0 {vdd}
vrst_node rst_node 0 {{{vdd} - 0.1}}
xfilter_on rst_node rst_on VDD 0 dll_filter

.control
set num_threads=1
op
let reset_current = i(vrst_node)
echo "RESET $&reset_current"
foreach level {levels}
  alter vc dc = $level
  ac lin 1 {frequency} {frequency}
  let phase_p = ph(v(vbp))
  let phase_n = ph(v(vbn))
  let gain_p = mag(v(vbp))
  let farad = imag(i(vc)) / (-2 * pi * {frequency})
  echo "AC $level $&phase_p $&phase_n $&gain_p $&farad"
end
foreach level {pump_levels}
  alter vc dc = $level
  dc vq {low} {vdd} {step}
  let index = 0
  while index < length(v(vq))
    let out = v(vq)[index]
    let up = i(vup)[index]
    let dn = -i(vdn)[index]
    echo "PUMP $level $&out $&up $&dn"
    let index = index + 1
  end
end
.endc
.end
"""

RAMP_DECK = """model_lock line: delays of every stage and edge along a vctrl ramp
""" + HEAD + """
* LINE AS IN DLL_CORE, DETECTOR DISARMED
vc vc 0 pwl({vc})
vref ref_src 0 pulse(0 {vdd} {ref_start} {edge} {edge} {high} {period})
rref ref_src ref 50
xline ref vc tap0 tap4 tap8 vbp vbn VDD 0 pump_line
xdet tap0 tap8 0 up_b dn vbp vbn vc VDD 0 pump_detector

.save v(ref) v(tap0) v(xline.tap1) v(xline.tap2) v(xline.tap3) v(tap4) v(xline.tap5) v(xline.tap6)
+ v(xline.tap7) v(tap8)
.options trtol=2 klu
.tran 100p {tstop}

.control
set num_threads=1
run
let tap1 = v(xline.tap1)
let tap2 = v(xline.tap2)
let tap3 = v(xline.tap3)
let tap5 = v(xline.tap5)
let tap6 = v(xline.tap6)
let tap7 = v(xline.tap7)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(ref) v(tap0) tap1 tap2 tap3 v(tap4) tap5 tap6 tap7 v(tap8)
.endc
.end
"""

PUMP_DECK = """model_lock pump: charge of each cycle against the skew that REF sets, at the locking vctrl
""" + HEAD + """
* LINE AT THE LOCKING VCTRL
* Each REF period sets the skew of the tap-8 edge on the next tap-0 edge.
vc vc 0 {vctrl}
vref ref_src 0 pwl({ref})
rref ref_src ref 50
xline ref vc tap0 tap4 tap8 vbp vbn VDD 0 pump_line
varm arm_src 0 pwl({arm})
xdet tap0 tap8 arm_src up_b dn vbp vbn vq VDD 0 pump_detector

* CHARGE METER
* The pump works into an ideal 0.2 pF, held at vctrl except over one cycle
* at a time, from the middle of one tap-0 period to the middle of the next.
cmeter vq 0 0.2p
smeter vq vc hold 0 meter
.model meter sw vt=0.5 vh=0.1 ron=1 roff=1e15
vhold hold 0 pwl({hold})

* PUMP CURRENTS
xcp_up 0 0 vbp vbn vc_up VDD 0 dll_cp
vup vc_up vc 0
xcp_dn VDD VDD vbp vbn vc_dn VDD 0 dll_cp
vdn vc_dn vc 0

.save v(ref) v(tap0) v(xline.tap1) v(xline.tap2) v(xline.tap3) v(tap4) v(xline.tap5) v(xline.tap6)
+ v(xline.tap7) v(tap8) v(vq) v(up_b) v(dn) v(xdet.ref_buf) v(xdet.clk_ctrl) v(xdet.late)
+ v(xdet.xpfd.up) v(xdet.xpfd.dnq) i(vup) i(vdn)
.options trtol=2 klu
.tran 100p {tstop}

.control
set num_threads=1
run
let tap1 = v(xline.tap1)
let tap2 = v(xline.tap2)
let tap3 = v(xline.tap3)
let tap5 = v(xline.tap5)
let tap6 = v(xline.tap6)
let tap7 = v(xline.tap7)
let ref_buf = v(xdet.ref_buf)
let clk_ctrl = v(xdet.clk_ctrl)
let late = v(xdet.late)
let up = v(xdet.xpfd.up)
let dnq = v(xdet.xpfd.dnq)
let iup = i(vup)
let idn = -i(vdn)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(ref) v(tap0) tap1 tap2 tap3 v(tap4) tap5 tap6 tap7 v(tap8) v(vq) v(up_b) v(dn) ref_buf clk_ctrl late up dnq iup idn
.endc
.end
"""

CORE_DECK = """model_lock core: dll_core from reset, vctrl_rst and arm_req timed as the controller drives them
.include {header}
.include {netlist}
.include {root}/top/dll_ctrl_cells.spice
.include {root}/top/dll_core.spice

* SUPPLY
vdd VDD 0 {vdd}

* REFERENCE, 125 MHz, 50 Ohm, 100 ps edges
vref ref_src 0 pulse(0 {vdd} {ref_start} {edge} {edge} {high} {period})
rref ref_src REF 50

* CONTROL THROUGH KIT BUFFERS
* vctrl_rst is high from the start, so the filter starts at VDD.
vrst_src rst_src 0 pwl(0 {vdd} {arm} {vdd} {arm_end} 0)
varm_src arm_src 0 pwl(0 0 {arm} 0 {arm_end} {vdd})
xrstbuf rst_src 0 0 VDD VDD vctrl_rst sky130_fd_sc_hd__buf_2
xarmbuf arm_src 0 0 VDD VDD arm_req sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
vstop STOP 0 0
xdut REF STOP TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 CODE0 CODE1 CODE2
+ clk_ctrl late slip vctrl_rst arm_req VDD 0 dll_core

* CONTROLLER CLOCK PINS, LOADS OF LATE AND SLIP
xclkload clk_ctrl 0 dll_ctrl_clock_load
xlate_load late 0 0 VDD VDD late_in sky130_fd_sc_hd__inv_1
xslip_load slip 0 0 VDD VDD slip_in sky130_fd_sc_hd__inv_1

* TAP BUSES, EACH A 5 x 5 um MIM: 53 fF AT tt, 61 AT ss, 45 AT ff
xbus1 TAP1 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbus2 TAP2 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbus3 TAP3 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbus4 TAP4 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbus5 TAP5 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbus6 TAP6 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbus7 TAP7 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbus8 TAP8 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.save v(xdut.tap0) v(TAP1) v(TAP2) v(TAP3) v(TAP4) v(TAP5) v(TAP6) v(TAP7) v(TAP8) v(xdut.vctrl) v(slip)
.options trtol=2 klu
.tran 100p {tstop}

.control
set num_threads=1
run
let tap0 = v(xdut.tap0)
let vctrl = v(xdut.vctrl)
set wr_singlescale
set wr_vecnames
wrdata core.txt tap0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 vctrl slip
.endc
.end
"""

MODEL_SOURCES = ["model/dll_model_tables.sv", "model/dll_model_bias.sv", "model/dll_model_line.sv",
                 "model/dll_model_detector.sv", "model/dll_model_pump.sv", "model/dll_model_filter.sv",
                 "model/dll_model_sampler.sv", "model/dll_model_loop.sv", "bench/model_lock_tb.sv"]

# PUMP RUN
# Skews of tap 8 on tap 0, finest near alignment, where the charge moves
# several ps a ps, and through the sampler's threshold.
PUMP_SKEWS = [-400e-12, -160e-12, -140e-12, -120e-12, -105e-12, -90e-12, -75e-12, -60e-12, -45e-12, -30e-12,
              -15e-12, 0.0, 15e-12, 30e-12, 45e-12, 60e-12, 80e-12, 100e-12, 120e-12, 400e-12]
PUMP_SETTLE = 4           # REF periods before the first metered cycle
PUMP_PRE = 12             # REF periods of the run that finds the line's delay
METER = 0.2e-12
ALIGNED = 20e-12          # compares this close to alignment give the detector's timing


def reference_edges(periods, start=REF_START):
    """Rising starts of REF for a list of periods, and the PWL of REF at 50% duty."""
    rises = start + np.concatenate(([0.0], np.cumsum(periods)))
    points = [(0.0, 0.0)]
    for rise, period in zip(rises, list(periods) + [PERIOD]):
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + REF_EDGE, 1.0), (fall, 1.0), (fall + REF_EDGE, 0.0)]
    return rises, points


def meter_windows(rises, first, s0):
    """Open and read times of the meter for the compares from index first on.

    Compare i pairs tap 8's edge i with tap 0's edge i + 1. Its window runs
    from the middle of tap-0 period i to just before the middle of the next.
    """
    middles = (rises[:-1] + rises[1:]) / 2 + s0
    opens = middles[first:-1]
    reads = middles[first + 1:] - 0.35e-9
    points = [(0.0, 1.0)]
    for opening, read in zip(opens, reads):
        points += [(opening, 1.0), (opening + 50e-12, 0.0), (read + 50e-12, 0.0), (read + 100e-12, 1.0)]
    return opens, reads, points


class Bench:
    """One corner and sample of model_lock, in SIGNOFF_DIR."""

    def __init__(self):
        self.work = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.fill = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                         vdd=self.vdd)
        self.level = self.vdd / 2

    def deck(self, template, **values):
        return template.format(**self.fill, **values)

    # BIAS, PUMP CURRENTS, CAPACITANCE
    def bias(self):
        levels = np.round(np.arange(0.3, self.vdd + 1e-9, 0.05), 4)
        if levels[-1] < self.vdd - 1e-6:
            levels = np.append(levels, self.vdd)
        pump_levels = [level for level in levels if round(level * 10, 6) % 1 == 0]
        if pump_levels[-1] != levels[-1]:
            pump_levels.append(levels[-1])
        frequency = 2e6
        log = run_ngspice(self.work, "bias", self.deck(BIAS_DECK, levels=" ".join(f"{v:g}" for v in levels),
                                                       pump_levels=" ".join(f"{v:g}" for v in pump_levels),
                                                       frequency=f"{frequency:g}", low=0.3, step=0.1))
        ac = np.array([[float(x) for x in line.split()[1:]] for line in log.splitlines() if line.startswith("AC ")])
        pump = np.array([[float(x) for x in line.split()[1:]] for line in log.splitlines()
                         if line.startswith("PUMP ")])
        reset = [float(line.split()[1]) for line in log.splitlines() if line.startswith("RESET ")]
        if ac.shape != (levels.size, 5) or pump.size == 0 or len(reset) != 1:
            raise BenchError("bias: the log lacks its AC, PUMP or RESET lines")
        self.lag_grid = ac[:, 0]
        self.lag_p, self.lag_n = small_signal_lags(ac[:, 0], ac[:, 1], ac[:, 2], ac[:, 3], frequency)
        self.capacitance = ac[:, 4]
        self.pump = pump
        self.reset_ohm = 0.1 / abs(reset[0])

    # LINE
    def ramp(self):
        points, holds = ramp_profile(self.vdd)
        end = points[-1][0]
        run_ngspice(self.work, "ramp", self.deck(RAMP_DECK, vc=pwl(points), ref_start=f"{REF_START:g}",
                                                 edge=f"{REF_EDGE:g}", high=f"{PERIOD / 2 - REF_EDGE:g}",
                                                 period=f"{PERIOD:g}", tstop=f"{end:g}"))
        waves = read_waves(self.work / "ramp.txt", ("ref",) + cli.TAP_NAMES)
        self.ramp_data = (stage_samples(waves, self.level), points, end, holds)
        self.fit_line()
        self.locking = locking_vctrl(*self.line)

    def fit_line(self, anchor=None):
        samples, points, end, holds = self.ramp_data
        self.lag_scale, self.lag_fit = fit_lag_scale(samples, points, end, holds, self.lag_grid, self.lag_p,
                                                     self.lag_n, anchor)
        tau_p, tau_n = lag_functions(self.lag_grid, self.lag_p, self.lag_n, self.lag_scale)
        self.line = line_table(samples, points, end, tau_p, tau_n, self.vdd)

    # DETECTOR, PUMP AND SAMPLER
    # A first run at a steady REF finds the line's delay cycle by cycle from
    # its still start. The second repeats it and sets each later REF period
    # from that delay, so that each compare meets its skew although the
    # table's delay may be a few percent off.
    def pump_run(self, name, periods, metered):
        rises, ref = reference_edges(periods)
        ref = [(t, v * self.vdd) for t, v in ref]
        s0 = 1.0 / np.interp(self.locking, self.line[0], 1.0 / self.line[1][:, COLUMNS.index("s0_rise")])
        if metered:
            opens, reads, hold = meter_windows(rises, PUMP_SETTLE, s0)
        else:
            opens, reads, hold = [], [], [(0.0, 1.0)]
        arm = rises[1] + 3e-9
        end = rises[-1] + PERIOD / 2 + 1e-9
        run_ngspice(self.work, name, self.deck(PUMP_DECK, vctrl=f"{self.locking:.6f}", ref=pwl(ref),
                                               arm=pwl([(0, 0), (arm, 0), (arm + 100e-12, self.vdd)]),
                                               hold=pwl(hold), tstop=f"{end:g}", name=name))
        names = ("ref",) + cli.TAP_NAMES + ("vq", "up_b", "dn", "ref_buf", "clk_ctrl", "late", "up", "dnq",
                                            "iup", "idn")
        return read_waves(self.work / f"{name}.txt", names), rises, opens, reads

    def charge(self):
        waves, rises, _, _ = self.pump_run("pump_delay", [PERIOD] * PUMP_PRE, metered=False)
        _, traced, _ = cli.traced_line(waves, self.level, PERIOD)
        owner = np.searchsorted(crossings(waves["time"], waves["ref"], self.level, "rise"), traced[:, 0],
                                side="right") - 1
        delays = np.full(PUMP_PRE, np.nan)
        for row, edge in enumerate(owner):
            if 0 <= edge < PUMP_PRE:
                delays[edge] = traced[row, 8] - traced[row, 0]
        known = delays[PUMP_SETTLE:]
        if np.isnan(known).any():
            raise BenchError("pump: the line lost a tap-8 edge at the locking vctrl")
        settled = known[-3:].mean()

        # SETTLED LINE AS AN ANCHOR
        # The last four periods of this run give every stage's settled delay
        # at the locking vctrl, which the table then passes through.
        samples = stage_samples(waves, self.level, skip=rises[PUMP_PRE - 4] - PERIOD / 2)
        self.anchor = (self.locking, {column: float(np.mean(delays_of)) for column, (_, delays_of)
                                      in samples.items() if delays_of.size})
        if len(self.anchor[1]) != len(COLUMNS):
            raise BenchError("pump: a stage edge is missing from the settled line")
        self.fit_line(self.anchor)
        self.locked_table = locking_vctrl(*self.line)

        # one period more, so the last metered cycle has its tap-0 edge
        periods = [PERIOD] * PUMP_SETTLE
        for index, skew in enumerate(PUMP_SKEWS, PUMP_SETTLE):
            periods.append((delays[index] if index < PUMP_PRE else settled) - skew)
        waves, rises, opens, reads = self.pump_run("pump", periods + [PERIOD], metered=True)
        self.measure_pump(waves, rises, opens, reads)

    def measure_pump(self, waves, rises, opens, reads):
        t, level = waves["time"], self.level
        fronts, traced, errors = cli.traced_line(waves, level, PERIOD)
        t0 = traced[:, 0]

        # COMPARES
        # Compare i pairs tap 8's edge i with tap 0's edge i + 1, which REF
        # edge i + 1 launched.
        owner = np.searchsorted(crossings(t, waves["ref"], level, "rise"), t0, side="right") - 1
        first = PUMP_SETTLE
        count = len(reads)
        rows = [int(np.flatnonzero(owner == i)[0]) if np.any(owner == i) else -1 for i in range(first, first + count)]
        if min(rows) < 0 or max(rows) + 1 >= t0.size:
            raise BenchError("pump: a metered cycle has no traced tap-0 edge")
        skews = errors[rows]
        if np.isnan(skews).any():
            raise BenchError("pump: a metered cycle lost its tap-8 edge")
        compare_t0 = t0[np.array(rows) + 1]

        # CURRENTS AND CHARGE
        span = (opens[0], reads[-1])
        self.up_locked = window_mean(t, waves["iup"], *span)
        self.dn_locked = window_mean(t, waves["idn"], *span)
        if not self.dn_locked > 0:
            raise BenchError(f"pump: DN current {self.dn_locked:g} A is not positive")
        vq = np.interp(reads, t, waves["vq"])
        charges = METER * (vq - self.locking) / self.dn_locked

        # SAMPLER
        late = np.interp(reads, t, waves["late"]) > level
        self.threshold = sampler_threshold(skews, late)

        # DETECTOR TIMING
        ref_buf_rise = crossings(t, waves["ref_buf"], level, "rise")
        window = 1.5e-9
        own_ref_buf = nearest(ref_buf_rise, compare_t0, window)
        up_set = nearest(crossings(t, waves["up"], level, "rise"), compare_t0, window)
        up_clear = nearest(crossings(t, waves["up"], level, "fall"), compare_t0 + 0.5e-9, window)
        dn_set = nearest(crossings(t, waves["dnq"], level, "rise"), compare_t0, window)
        dn_clear = nearest(crossings(t, waves["dnq"], level, "fall"), compare_t0 + 0.5e-9, window)
        pulse_up_on = nearest(crossings(t, waves["up_b"], level, "fall"), compare_t0, window)
        pulse_up_off = nearest(crossings(t, waves["up_b"], level, "rise"), compare_t0 + 0.5e-9, window)
        pulse_dn_on = nearest(crossings(t, waves["dn"], level, "rise"), compare_t0, window)
        pulse_dn_off = nearest(crossings(t, waves["dn"], level, "fall"), compare_t0 + 0.5e-9, window)
        aligned = np.abs(skews) <= ALIGNED
        if np.count_nonzero(aligned) < 2:
            raise BenchError("pump: fewer than two metered cycles came within "
                             f"{ALIGNED * 1e12:.0f} ps of alignment (skews {np.round(np.sort(skews) * 1e12)} ps)")
        overlap = np.minimum(pulse_up_off, pulse_dn_off) - np.maximum(pulse_up_on, pulse_dn_on)
        resets = np.maximum(up_clear, dn_clear) - np.maximum(up_set, dn_set)
        timing = {
            "overlap": np.nanmean(overlap[aligned]),
            "reset": np.nanmean(resets[aligned]),
            "flipflop": np.nanmean(up_set - own_ref_buf),
            "buffer_rise": np.nanmean(ref_delay_pairs(fronts[0], ref_buf_rise)),
            "buffer_fall": np.nanmean(ref_delay_pairs(crossings(t, waves["tap0"], level, "fall"),
                                                      crossings(t, waves["ref_buf"], level, "fall"))),
            "clock_buffer": np.nanmean(ref_delay_pairs(ref_buf_rise, crossings(t, waves["clk_ctrl"], level, "rise"))),
        }
        late_edges = np.concatenate((crossings(t, waves["late"], level, "rise"),
                                     crossings(t, waves["late"], level, "fall")))
        sampler = [edge - ref_buf_rise[ref_buf_rise < edge].max() for edge in late_edges
                   if np.any(ref_buf_rise < edge) and t0[0] < edge]
        sampler = [delay for delay in sampler if 0 < delay < PERIOD / 2]
        if not sampler:
            raise BenchError("pump: the sampler's output never changed after a tap-0 edge")
        timing["sampler"] = float(np.mean(sampler))
        for name, value in timing.items():
            if not (math.isfinite(value) and value > 0):
                raise BenchError(f"pump: the detector's {name} time did not come out ({value})")
        self.timing = timing
        self.charge_points = charge_table(skews, charges)

        # STATIC LINE AT THE LOCKING VCTRL
        self.pump_line_delay = float(np.mean((traced[rows, 8] - traced[rows, 0])[-8:]))

    # TABLES
    def write_tables(self):
        capacitance = float(np.interp(self.locking, self.lag_grid, self.capacitance))
        timing = self.timing
        scalars = [
            ("vdd_v", self.vdd),
            ("filter_pf", capacitance * 1e12),
            ("reset_kohm", self.reset_ohm / 1e3),
            ("buffer_rise_ps", timing["buffer_rise"] * 1e12),
            ("buffer_fall_ps", timing["buffer_fall"] * 1e12),
            ("clock_buffer_ps", timing["clock_buffer"] * 1e12),
            ("flipflop_ps", timing["flipflop"] * 1e12),
            ("overlap_ps", timing["overlap"] * 1e12),
            ("reset_ps", timing["reset"] * 1e12),
            ("sampler_threshold_ps", self.threshold * 1e12),
            ("sampler_ps", timing["sampler"] * 1e12),
        ]
        lags = (self.lag_grid, self.lag_scale * self.lag_p, self.lag_scale * self.lag_n)
        pump = [(bias, out, up, dn) for bias, out, up, dn in self.pump]
        path = self.work / "loop.tab"
        path.write_text(table_text(scalars, self.line, lags, pump, self.charge_points, self.corner))
        return path

    # MODEL
    def model(self, tables):
        binary = self.work / "model.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)]
                               + [str(ROOT / source) for source in MODEL_SOURCES],
                               capture_output=True, text=True)
        if build.returncode != 0:
            raise BenchError(f"model: iverilog failed:\n{build.stdout}{build.stderr}")
        stop = RELEASE + (MODEL_CYCLES + 2) * PERIOD
        record = self.work / "model_edges.txt"
        run = subprocess.run(["vvp", "-n", str(binary), f"+loop_tables={tables}", f"+period_ns={PERIOD * 1e9:g}",
                              f"+ref_start_ns={(REF_START + REF_EDGE / 2) * 1e9:g}", f"+arm_ns={arm_time() * 1e9:g}",
                              f"+stop_ns={stop * 1e9:g}", f"+edges={record}"],
                             capture_output=True, text=True)
        (self.work / "model.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
            raise BenchError(f"model: the Icarus run failed, see {self.work / 'model.log'}")
        fronts, slips, final = read_model_edges(record)
        self.model_slips = slips.size
        self.model_vctrl = final
        return loop_figures(fronts, RELEASE, stop)

    # TRANSISTORS
    def core(self, cycles):
        arm = arm_time() - REF_EDGE / 2
        stop = RELEASE + (cycles + 2) * PERIOD
        run_ngspice(self.work, "core", self.deck(CORE_DECK, ref_start=f"{REF_START:g}", edge=f"{REF_EDGE:g}",
                                                 high=f"{PERIOD / 2 - REF_EDGE:g}", period=f"{PERIOD:g}",
                                                 arm=f"{arm:g}", arm_end=f"{arm + REF_EDGE:g}", tstop=f"{stop:g}"))
        waves = read_waves(self.work / "core.txt", cli.TAP_NAMES + ("vctrl", "slip"))
        fronts, traced, errors = cli.traced_line(waves, self.level, PERIOD, RELEASE)
        self.core_slips = crossings(waves["time"], waves["slip"], self.level, "rise").size
        self.core_vctrl = float(waves["vctrl"][-1])
        return lock_cycles(errors), loop_gain(errors), errors


def ref_delay_pairs(inputs, outputs):
    """Delay from each input edge to the first output edge after it, within a quarter period."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    index = np.searchsorted(outputs, inputs, side="right")
    inside = index < outputs.size
    delays = np.full(inputs.size, np.nan)
    delays[inside] = outputs[index[inside]] - inputs[inside]
    delays[~(delays < PERIOD / 4)] = np.nan
    return delays


def main():
    bench = Bench()
    try:
        bench.bias()
        bench.ramp()
        bench.charge()
        tables = bench.write_tables()
        model_locked, model_gain, model_errors = bench.model(tables)
        cycles = (math.ceil(CORE_MARGIN * model_locked) if model_locked is not None else MODEL_CYCLES // 2)
        core_locked, core_gain, core_errors = bench.core(cycles + LOCKED_CYCLES + 1)
    except (BenchError, WaveformError, cli.BenchError) as error:
        sys.exit(f"model_lock: {error}")

    # STATIC PHASE ERROR
    # Both over the last 20 cycles of the transistor run.
    last = core_errors.size
    core_phase = mean_error(core_errors, last - LOCKED_CYCLES, last)
    model_phase = mean_error(model_errors, last - LOCKED_CYCLES, last)

    error_pct = lock_time_error_pct(model_locked, core_locked)
    if bench.model_slips or bench.core_slips:
        error_pct = math.nan
    figures = [
        ("lock_time_error_pct", error_pct),
        ("model_lock_cycles", model_locked),
        ("transistor_lock_cycles", core_locked),
        ("model_phase_error_ps", model_phase * 1e12),
        ("transistor_phase_error_ps", core_phase * 1e12),
        ("model_loop_gain", model_gain),
        ("transistor_loop_gain", core_gain),
        ("model_vctrl_v", bench.model_vctrl),
        ("transistor_vctrl_v", bench.core_vctrl),
        ("model_slips", bench.model_slips),
        ("transistor_slips", bench.core_slips),
        ("pump_vctrl_v", bench.locking),
        ("table_locking_vctrl_v", bench.locked_table),
        ("bias_lag_factor", bench.lag_scale),
        ("pump_line_delay_ns", bench.pump_line_delay * 1e9),
        ("table_line_delay_at_pump_ns", line_delay(*bench.line, bench.locking) * 1e9),
    ]
    for name, value in figures:
        print(f"{name} = {cli.number(value)}")


if __name__ == "__main__":
    main()
