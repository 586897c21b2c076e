import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

BENCH = pathlib.Path(__file__).resolve().parent
ROOT = BENCH.parent
sys.path[:0] = [str(ROOT), str(BENCH)]

from line import BenchError, Spice, read, trim_line  # noqa: E402  bench/line.py, the settled line trim
from measure import linearity as fine  # noqa: E402
from measure.edges import crossings  # noqa: E402

PERIOD = 8e-9
LSB = PERIOD / 8
DELAY_MAX = 1.0e-9       # largest count and copy delay after their REF edges that the datasheet allows
STOPS = 65536
PERIODS = 4              # span of the random stops
SEED = 1
SWEEP_STEP = 10e-12


# PHASE LATCHES ON THE TRACED TAPS

LATCH_TITLE = "linearity: eight phase latches on the traced taps, clocked by the stop buffer as in dll_core\n"

LATCH_CIRCUIT = """
* SUPPLY
vdd VDD 0 {{vdd}}

* STOP, 50 Ohm, 100 ps edges
* Each latch clock of a test comes after one that sets every latch to its
* tap's level before the edge under test: first near the fronts, then near
* the backs.
vstop stop_src 0 pwl({stops})
rstop stop_src STOP 50
xstopbuf STOP stopclk VDD 0 dll_stopbuf
cw_stopclk stopclk 0 20f

* TAPS
* Each tap's front and back, as traced in the trimmed line, come from two
* sources in series. Each source plays its table from a time in ns set by
* a DC source, so the search moves fronts and backs with alter alone. A
* PWL source would make every traced point a time step breakpoint (4,200
* points a run against 740).
{taps}

* DECODER
* The latches drive the decoder as in dll_core, odd ones from qb.
xdecoder qb1 q2 qb3 q4 qb5 q6 qb7 q8 code0 code1 code2 VDD 0 dll_decoder
cw_code0 code0 0 3f
cw_code1 code1 0 3f
cw_code2 code2 0 3f

.save {saves}
.options trtol=2 klu
.end
"""

LATCH_TAP = """vfront_at{k} front_at{k} 0 dc 0
vback_at{k} back_at{k} 0 dc 0
bfront{k} front{k} 0 v = pwl(time * 1e9 - v(front_at{k}), {front})
bback{k} tap{k}_src front{k} v = pwl(time * 1e9 - v(back_at{k}), {back})
rtap{k} tap{k}_src TAP{k} 50
xlatch{k} TAP{k} stopclk q{k} qb{k} VDD 0 dll_latch"""

LATCH_STOPS = (0.3e-9, 4.8e-9, 7.8e-9, 11.8e-9)   # set, front test, set, back test
STOP_HIGH = 1.5e-9
READ_AFTER = 1.0e-9          # latch output read this long after its clock
LATCH_STOP = 13.5e-9
LATCH_STEP = "50p"           # offsets within 2 ps of those at a 10 ps step, at tt
OFFSET_RANGE = (-1.0e-9, 1.5e-9)
OFFSET_START = 0.25e-9
OFFSET_STEP = 0.05e-9        # first step out from OFFSET_START, doubled until the offset is bracketed
OFFSET_BRACKET = 3e-12
OFFSET_RUNS = 14
DECISION_SPREAD = 2e-12      # time step noise in a latch's decision
SEGMENT_LEAD = 1.9e-9        # replayed tap waveform before the front


def table(times, values):
    """A B source's pwl() table in ns, held flat a microsecond beyond its ends."""
    times = np.concatenate(([times[0] - 1e-6], times, [times[-1] + 1e-6]))
    values = np.concatenate(([values[0]], values, [values[-1]]))
    pairs = [f"{time * 1e9:.6f}, {value:.6f}" for time, value in zip(times, values)]
    return ",\n+ ".join(", ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6))


def segments(waves, k, front, back):
    """Tap k's front from SEGMENT_LEAD before it to the middle of its level, and its back from there on.

    The back segment is the tap less its value mid-level, so that the two in
    series give the tap again wherever the back is placed after the front.
    """
    t, v = waves["time"], waves[f"tap{k}"]
    middle = (front + back) / 2
    end = back + (back - middle)
    if end > t[-1]:
        raise BenchError(f"the line run ends before tap {k}'s back edge has settled")

    def piece(begin, finish):
        inside = (t > begin) & (t < finish)
        times = np.concatenate(([begin], t[inside], [finish]))
        return times, np.interp(times, t, v)

    front_times, front_values = piece(front - SEGMENT_LEAD, middle)
    back_times, back_values = piece(middle, end)
    return ((front_times - (front - SEGMENT_LEAD), front_values, SEGMENT_LEAD),
            (back_times - middle, back_values - back_values[0], back - middle))


def latch_offsets(work, vdd, waves, front, back):
    """Each latch's sampling offsets on its tap's front and back, and the stop buffer's delay.

    A sampling offset is the least time from the tap's mid-rail crossing to
    the latch clock's that reads the new level. All sixteen are searched at
    once: every run moves each latch's front near the clock of the front
    test and its back near that of the back test, and reads the latch
    READ_AFTER each clock. Before each test a clock sets the latch to its
    tap's level, because the level that the slave holds moved the back
    offsets by about 10 ps at tt.
    Each search steps out from OFFSET_START until it has a reading of each
    level, then halves the bracket until it is within OFFSET_BRACKET.
    """
    pieces = [segments(waves, k, front[k], back[k]) for k in range(1, 9)]
    taps = "\n".join(LATCH_TAP.format(k=k, front=table(*pieces[k - 1][0][:2]), back=table(*pieces[k - 1][1][:2]))
                     for k in range(1, 9))
    stops = "0 0 " + " ".join(f"{rise * 1e9:.2f}n 0 {(rise + 0.1e-9) * 1e9:.2f}n {{vdd}} "
                              f"{(rise + STOP_HIGH) * 1e9:.2f}n {{vdd}} {(rise + STOP_HIGH + 0.1e-9) * 1e9:.2f}n 0"
                              for rise in LATCH_STOPS)
    circuit = LATCH_CIRCUIT.format(stops=stops, taps=taps,
        saves=" ".join(["v(STOP)", "v(stopclk)"] + [f"v(TAP{k}) v(q{k})" for k in range(1, 9)]))
    deck = (LATCH_TITLE + f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            + circuit)
    spice = Spice(work, "latch", deck)
    names = ["stop", "stopclk"] + [f"tap{k}" for k in range(1, 9)] + [f"q{k}" for k in range(1, 9)]
    level = vdd / 2

    # Row 0 holds the fronts and row 1 the backs. early is the largest
    # offset read as the old level and late the smallest read as the new
    # one, each as measured in its run.
    early = np.full((2, 8), -np.inf)
    late = np.full((2, 8), np.inf)
    trial = np.full((2, 8), OFFSET_START)
    step = np.full((2, 8), OFFSET_STEP)
    clocks = np.array(LATCH_STOPS[1::2]) + 0.12e-9
    delays = []
    try:
        for run in range(OFFSET_RUNS):
            commands = []
            for k in range(1, 9):
                (_, _, front_lead), (_, _, back_lead) = pieces[k - 1]
                if clocks[0] - trial[0, k - 1] + (back[k] - front[k]) / 2 > clocks[1] - trial[1, k - 1] - back_lead:
                    raise BenchError(f"latch run {run}: tap {k}'s replayed front and back would overlap")
                commands.append(f"alter vfront_at{k} dc = {(clocks[0] - trial[0, k - 1] - front_lead) * 1e9:.6f}")
                commands.append(f"alter vback_at{k} dc = {(clocks[1] - trial[1, k - 1] - back_lead) * 1e9:.6f}")
            spice(*commands, f"tran 100p {LATCH_STOP} 0 {LATCH_STEP}", "set wr_singlescale", "set wr_vecnames",
                  "wrdata latch.txt " + " ".join(f"v({name})" for name in names))
            result = read(work / "latch.txt", names)
            t = result["time"]

            stop_edges = crossings(t, result["stop"], level, "rise")
            clock_edges = crossings(t, result["stopclk"], level, "rise")
            if stop_edges.size != len(LATCH_STOPS) or clock_edges.size != len(LATCH_STOPS):
                raise BenchError(f"latch run {run}: {clock_edges.size} latch clock edges, "
                                 f"{len(LATCH_STOPS)} are needed")
            clocks = clock_edges[[1, 3]]
            delays.append(clock_edges - stop_edges)

            for k in range(1, 9):
                tap, q = result[f"tap{k}"], result[f"q{k}"]
                rising = k % 2 == 0
                fronts = crossings(t, tap, level, "rise" if rising else "fall")
                backs = crossings(t, tap, level, "fall" if rising else "rise")
                if fronts.size != 1 or backs.size != 1:
                    raise BenchError(f"latch run {run}: tap {k} replay has {fronts.size} fronts and {backs.size} backs")
                for edge in (0, 1):
                    if (np.interp(clocks[edge] - 0.3e-9, t, q) > level) != (rising != (edge == 0)):
                        raise BenchError(f"latch run {run}: latch {k} did not start a test at its tap's level")
                for edge, crossing in enumerate((fronts[0], backs[0])):
                    reads_high = np.interp(clocks[edge] + READ_AFTER, t, q) > level
                    offset = clocks[edge] - crossing
                    if reads_high == (rising == (edge == 0)):
                        late[edge, k - 1] = min(late[edge, k - 1], offset)
                    else:
                        early[edge, k - 1] = max(early[edge, k - 1], offset)

            bracketed = np.isfinite(early) & np.isfinite(late)
            if np.all(bracketed & (late - early < OFFSET_BRACKET)):
                break
            trial = np.where(bracketed, (early + late) / 2,
                             np.where(np.isfinite(early), early + step, late - step))
            step = np.where(bracketed, step, 2 * step)
            if np.any((trial < OFFSET_RANGE[0]) | (trial > OFFSET_RANGE[1])):
                raise BenchError("a latch's sampling offset lies outside "
                                 f"{OFFSET_RANGE[0] * 1e9:.1f} to {OFFSET_RANGE[1] * 1e9:.1f} ns")
        else:
            raise BenchError(f"the latch offsets were not bracketed within {OFFSET_BRACKET * 1e12:.0f} ps "
                             f"in {OFFSET_RUNS} runs")
    finally:
        spice.close()

    if np.any(early - late > DECISION_SPREAD):
        raise BenchError("a latch read the new level before a clock that read the old one")
    delays = np.array(delays)
    return (early + late) / 2, float(np.mean(delays))


# MODEL

MODEL = ["model/dll_model_latch.sv", "model/dll_model_decoder.sv", "model/dll_model_join.sv",
         "bench/linearity_model.sv"]


def compile_model(work):
    target = work / "linearity_model.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(ROOT / name) for name in MODEL],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"iverilog failed: {run.stderr.strip()}")
    return target


def run_model(work, program, name, line_record, offsets, stop_delay, duty, delay, start, span=0.0):
    """Phase after REF edge 0, code and joined value of each of the model's stops.

    With a span the stops are random over it from start, and without one
    they sweep a period from start in SWEEP_STEP steps.
    """
    sweep = span == 0.0
    ref, front, back = line_record
    stops = round(PERIOD / SWEEP_STEP) if sweep else STOPS
    ns = 1e9
    values = [("period", 0, PERIOD * ns), ("duty", 0, duty), ("ref_offset", 0, (front[0] - ref) * ns),
              ("stop_delay", 0, stop_delay * ns), ("count_delay", 0, delay * ns), ("copy_delay", 0, delay * ns),
              ("start", 0, start * ns), ("span", 0, span * ns), ("step", 0, SWEEP_STEP * ns),
              ("stops", 0, stops), ("seed", 0, SEED), ("sweep", 0, int(sweep))]
    for k in range(1, 9):
        values += [("front", k, (front[k] - front[0]) * ns), ("width", k, (back[k] - front[k]) * ns),
                   ("front_offset", k, offsets[0, k - 1] * ns), ("back_offset", k, offsets[1, k - 1] * ns)]
    parameters = work / f"{name}_parameters.txt"
    parameters.write_text("".join(f"{key} {index} {value:.9g}\n" for key, index, value in values))
    output = work / f"{name}_values.txt"
    run = subprocess.run(["vvp", "-n", str(program), f"+parameters={parameters}", f"+values={output}"],
                         capture_output=True, text=True)
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError(f"the model failed, see {work / (name + '.log')}")
    try:
        table = np.loadtxt(output, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{output}: {error}") from None
    if table.shape != (stops, 4) or np.any(np.sort(table[:, 0]) != np.arange(stops)):
        raise BenchError(f"{output}: the model wrote {table.shape[0]} stops, {stops} were asked for")
    table = table[np.argsort(table[:, 0])]
    return table[:, 1] * 1e-9, table[:, 2].astype(int), table[:, 3].astype(int)


# FIGURES

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        vctrl, line_record, waves = trim_line(work, vdd)
        print(f"line trimmed after {cpu_seconds():.1f} CPU seconds", file=sys.stderr)
        ref, front, back = line_record
        if np.isnan(front).any() or np.isnan(back).any():
            raise BenchError("a tap's front or back is missing in the trimmed line run")
        offsets, stop_delay = latch_offsets(work, vdd, waves, front, back)
        print(f"latches characterised after {cpu_seconds():.1f} CPU seconds", file=sys.stderr)

        # The random stops cover PERIODS whole periods from half an LSB before
        # a code 0, and one LSB more to take in the last transition.
        starts = fine.code_starts(front[0] - ref, front[1:] - front[0], offsets[0], stop_delay)
        program = compile_model(work)
        phases, _, values = run_model(work, program, "model", line_record, offsets, stop_delay, 0.5, DELAY_MAX,
                                      starts[-1] - PERIOD - LSB / 2, PERIODS * PERIOD + LSB)
        first, times = fine.transitions(phases, values, PERIODS * fine.CODES)
        dnl, inl = fine.dnl_inl(times, LSB)

        errors = 0
        for duty in fine.DUTY:
            for delay in (0.0, DELAY_MAX):
                phases, _, joined = run_model(work, program, f"join_{round(duty * 100)}_{round(delay * 1e12)}ps",
                                              line_record, offsets, stop_delay, duty, delay, 0.0)
                errors += fine.join_errors(joined, fine.true_values(phases, starts, PERIOD))
        (count_low, count_high), (copy_low, copy_high) = fine.delay_windows(starts, PERIOD)
        offset_low, offset_high = fine.ref_offset_window(starts, front[0] - ref, PERIOD, DELAY_MAX)
    except (BenchError, fine.LinearityError) as error:
        sys.exit(f"linearity: {error}")
    print(f"model done after {cpu_seconds():.1f} CPU seconds", file=sys.stderr)

    for value in fine.worst_by_code(dnl, first):
        print(f"dnl_lsb = {value:.4f}")
    for value in fine.worst_by_code(inl, first):
        print(f"inl_lsb = {value:.4f}")
    print(f"join_errors = {errors}")
    print(f"join_margin_ns = {fine.join_margin(starts, PERIOD, DELAY_MAX) * 1e9:.4f}")
    print(f"count_delay_min_ns = {count_low * 1e9:.4f}")
    print(f"count_delay_max_ns = {count_high * 1e9:.4f}")
    print(f"copy_delay_min_ns = {copy_low * 1e9:.4f}")
    print(f"copy_delay_max_ns = {copy_high * 1e9:.4f}")
    print(f"ref_offset_min_ns = {offset_low * 1e9:.4f}")
    print(f"ref_offset_max_ns = {offset_high * 1e9:.4f}")
    print(f"ref_to_tap0_ns = {(front[0] - ref) * 1e9:.4f}")
    for a, b in zip(front, front[1:]):
        print(f"tap_interval_ns = {(b - a) * 1e9:.4f}")
    for value in offsets[0]:
        print(f"front_offset_ns = {value * 1e9:.4f}")
    for value in offsets[1]:
        print(f"back_offset_ns = {value * 1e9:.4f}")
    print(f"stop_delay_ns = {stop_delay * 1e9:.4f}")
    print(f"vctrl_v = {vctrl:.4f}")


if __name__ == "__main__":
    main()
