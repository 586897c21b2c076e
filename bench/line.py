import os
import pathlib
import re
import subprocess
import sys

import numpy as np

BENCH = pathlib.Path(__file__).resolve().parent
ROOT = BENCH.parent
sys.path.insert(0, str(ROOT))

from measure.edges import crossings, tap_fronts, trace  # noqa: E402
from measure.waves import WaveformError, read_waves  # noqa: E402

PERIOD = 8e-9
TAPS = [f"tap{k}" for k in range(9)]
OUTSIDE_CELLS = ("dll_refbuf", "dll_latch", "dll_pfd", "dll_cp")   # in dll_core, not in the line's configuration

# The line and what hangs on it, shared with the linearity bench.
CIRCUIT = """.param vctrl_set = {start}

* SUPPLY
vdd VDD 0 {{vdd}}

* REFERENCE, 125 MHz, 50 Ohm, 100 ps edges
vref ref_src 0 pulse(0 {{vdd}} 0.5n 100p 100p 3.9n 8n)
rref ref_src REF 50
xrefbuf REF clkin VDD 0 dll_refbuf
cwclk clkin 0 4f

* LINE AND ITS BIAS LOADS
* The pump hangs on vbp and vbn with both switches open, as between pulses.
vctrl vctrl 0 {{vctrl_set}}
xline clkin vctrl tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vbp vbn VDD 0 dll_vcdl
xcp VDD 0 vbp vbn vctrl VDD 0 dll_cp
cwvbp vbp 0 5f
cwvbn vbn 0 5f

* DETECTOR ON TAPS 0 AND 8, DISARMED
xpfd tap0 tap8 0 up_b dn slip ref_buf fb_buf clk_ctrl VDD 0 dll_pfd

* TAP LOADS
* one phase latch with its clock tied low, the bus (a 5 x 5 um MIM, 53 fF at tt) and the estimated
* route to them outside the line
.include {root}/bench/tap_load.spice
{loads}

.save {saves}
* trtol 2 and KLU, as in the loop benches (design notes)
.options trtol=2 klu
"""
LOADS = "\n".join(f"xload{k} tap{k} VDD 0 tap_load" for k in range(9))


class BenchError(Exception):
    """A simulation that failed or gave no figure."""


# NGSPICE SESSION

class Spice:
    """One ngspice in pipe mode, so a search can alter the circuit between runs without parsing it again."""

    MARK = "@@linearity@@"

    def __init__(self, work, name, deck):
        self.work, self.name = work, name
        (work / f"{name}.sp").write_text(deck)
        self.output = []
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=work, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self("set num_threads=1")

    def __call__(self, *commands):
        self.process.stdin.write("\n".join(commands + (f"echo {self.MARK}",)) + "\n")
        self.process.stdin.flush()
        text = []
        for output in self.process.stdout:
            if output.strip() == self.MARK:
                break
            text.append(output)
        else:
            self.fail("ngspice ended early")
        self.output += text
        for output in text:
            if re.match(r"\s*(error|fatal)", output, re.IGNORECASE) or "aborted" in output \
                    or "too small" in output:
                self.fail(f"ngspice: {output.strip()}")
        return "".join(text)

    def values(self, *names):
        """Numbers that ngspice prints for the given vector names."""
        text = self("print " + " ".join(names))
        found = dict(re.findall(r"^(\S+) = (\S+)$", text, re.MULTILINE))
        try:
            return [float(found[name]) for name in names]
        except (KeyError, ValueError):
            self.fail(f"ngspice printed no value for {' '.join(names)}")

    def fail(self, message):
        self.close(check=False)
        raise BenchError(f"{message}, see {self.work / (self.name + '.log')}")

    def close(self, check=True):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.output.append(self.process.stdout.read())
            self.process.wait()
        (self.work / f"{self.name}.log").write_text("".join(self.output))
        if check and self.process.returncode != 0:
            raise BenchError(f"ngspice exited with {self.process.returncode}, see {self.work / (self.name + '.log')}")


def read(path, names):
    try:
        return read_waves(path, names)
    except WaveformError as error:
        raise BenchError(str(error)) from None


# LINE TRIMMED TO ONE PERIOD

LINE_TITLE = "line: dll_vcdl with its dll_core tap loads, trimmed to one period with its bias settled\n"

BIAS_HOLD = """
* BIAS HOLD
* From a still start each stage's first two edges kick vbp and vbn by 10 to
* 20 mV, which the bias diodes take some 25 ns to recover. At tt and 0.73 V
* the line read 8.00 ns on REF's second edge and 9.03 ns after 120 ns.
* Both nodes are held at their operating point while every stage makes its
* first two edges, then through 4 kOhm for one more period, which lets
* their ripple build as in a running line while their mean stays put, and
* are let go just before REF's fourth edge. That traversal's intervals came
* within 2.2 ps of the settled line's in a 120 ns run at tt.
vhold_p hold_p 0 {vdd/2}
vhold_n hold_n 0 {vdd/2}
shold_p hold_p vbp hold 0 bias_hold
shold_n hold_n vbn hold 0 bias_hold
rsoft_p hold_p soft_p 4k
rsoft_n hold_n soft_n 4k
ssoft_p soft_p vbp soft 0 bias_hold
ssoft_n soft_n vbn soft 0 bias_hold
vhold hold 0 pwl(0 1 15.00n 1 15.01n 0)
vsoft soft 0 pwl(0 1 24.40n 1 24.41n 0)
.model bias_hold sw vt=0.5 vh=0.1 ron=1 roff=1e15
.end
"""
HOLD = ("[ 0 1 15.00n 1 15.01n 0 ]", "[ 0 1 24.40n 1 24.41n 0 ]")
OPEN = "[ 0 0 1 0 ]"
LINE_CHECK = 36e-9           # REF's fourth traversal, paused here until the trim is done
LINE_STOP = 40.5e-9          # and its back edges
TRAVERSAL = 3                # REF edges from 0: the traversal after one free period
TRIM_RUNS = 8
TRIM_TOLERANCE = 1e-12
CURRENT_ZERO = 0.33          # V, where 1/delay of the settled line extrapolates to zero at tt and ss_cold
LINE_SAVES = ["REF"] + TAPS + ["vbp", "vbn"]


def line_deck(vdd, cells=()):
    """The line deck; cells lists blocks that the configuration's netlist does not hold."""
    circuit = CIRCUIT.format(root=ROOT, start=vdd, loads=LOADS, saves=" ".join(f"v({name})" for name in LINE_SAVES))
    includes = "".join(f".include {ROOT}/cells/{cell}.spice\n" for cell in cells)
    return (LINE_TITLE + f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            + includes + circuit + BIAS_HOLD)


def traversal(waves, vdd):
    """REF's rising crossing for REF edge TRAVERSAL, and the front and back crossings of every tap after it.

    A tap that the run ends before, and every tap after it, reads nan.
    """
    level = vdd / 2
    t = waves["time"]
    ref = crossings(t, waves["ref"], level, "rise")
    if ref.size <= TRAVERSAL:
        raise BenchError(f"the line run holds {ref.size} REF edges")
    fronts = tap_fronts(waves, level)
    starts = fronts[0][fronts[0] > ref[TRAVERSAL]][:1]
    if starts.size == 0:
        raise BenchError("tap 0 has no front after REF's fourth edge")
    front = trace(fronts, starts, 2.5e-9, np.inf)[0]
    back = np.full(9, np.nan)
    for k in range(9):
        edges = crossings(t, waves[f"tap{k}"], level, "fall" if k % 2 == 0 else "rise")
        later = edges[edges > front[k]]
        if later.size:
            back[k] = later[0]
    return ref[TRAVERSAL], front, back


def write_line(spice, work, until):
    spice("set wr_singlescale", "set wr_vecnames", "wrdata line.txt " + " ".join(f"v({name})" for name in LINE_SAVES))
    waves = read(work / "line.txt", [name.lower() for name in LINE_SAVES])
    if waves["time"][-1] < until * 0.999:
        raise BenchError(f"the line run ended at {waves['time'][-1] * 1e9:.2f} ns, {until * 1e9:.2f} ns were needed")
    return waves


def trim_line(work, vdd, cells=()):
    """Trim vctrl until tap 8's front lands one period after tap 0's, the bias running as in a locked line.

    Each run holds the bias at its operating point for that vctrl, as
    BIAS_HOLD describes, and times REF's fourth traversal. vctrl takes
    secant steps in 1/delay, which is close to linear in the stage
    current, once two runs have traced the whole line, and steps along a
    straight 1/delay through CURRENT_ZERO before that.
    """
    spice = Spice(work, "line", line_deck(vdd, cells))
    vctrl = 0.55 * vdd
    points = []
    low, high = 0.0, vdd
    try:
        for run in range(TRIM_RUNS):
            spice("delete all", "destroy all", f"alter vctrl dc = {vctrl:.9f}", f"alter @vhold[pwl] = {OPEN}",
                  f"alter @vsoft[pwl] = {OPEN}", "op")
            bias = spice.values("v(vbp)", "v(vbn)")
            spice(f"alter vhold_p dc = {bias[0]:.9f}", f"alter vhold_n dc = {bias[1]:.9f}",
                  f"alter @vhold[pwl] = {HOLD[0]}", f"alter @vsoft[pwl] = {HOLD[1]}",
                  f"stop when time > {LINE_CHECK}", f"tran 100p {LINE_STOP}")
            waves = write_line(spice, work, LINE_CHECK)
            ref, front, back = traversal(waves, vdd)
            traced = int(np.count_nonzero(~np.isnan(front))) - 1
            if traced < 2:
                raise BenchError(f"line run {run}: tap 0's front reached {traced} taps by {LINE_CHECK * 1e9:.1f} ns")
            # delay from the traced stages when the run ends mid-line
            delay = (front[traced] - front[0]) * 8 / traced
            print(f"line run {run}: vctrl {vctrl:.6f} V, delay {delay * 1e9:.5f} ns over {traced} stages",
                  file=sys.stderr)
            if traced == 8 and abs(delay - PERIOD) < TRIM_TOLERANCE:
                spice("delete all", "resume")
                waves = write_line(spice, work, LINE_STOP)
                return vctrl, traversal(waves, vdd), waves

            # NEXT VCTRL
            if delay > PERIOD:
                low = max(low, vctrl)
            else:
                high = min(high, vctrl)
            points.append((vctrl, 1.0 / delay - 1.0 / PERIOD, traced == 8))
            (v0, y0, whole0), (v1, y1, whole1) = ([(np.nan, np.nan, False)] + points)[-2:]
            if whole0 and whole1 and v1 != v0 and (y1 - y0) / (v1 - v0) > 0:
                target = v1 - y1 * (v1 - v0) / (y1 - y0)
            else:
                target = CURRENT_ZERO + (vctrl - CURRENT_ZERO) * delay / PERIOD
            vctrl = target if low < target < high else (low + high) / 2
        raise BenchError(f"the line trim did not land within {TRIM_TOLERANCE * 1e12:.0f} ps in {TRIM_RUNS} runs")
    finally:
        spice.close()


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        vctrl, (_, front, _), _ = trim_line(work, vdd, OUTSIDE_CELLS)
    except BenchError as error:
        sys.exit(f"line: {error}")
    for interval in np.diff(front):
        print(f"tap_interval_ns = {interval * 1e9:.4f}")
    print(f"line_delay_ns = {(front[8] - front[0]) * 1e9:.4f}")
    print(f"vctrl_v = {vctrl:.4f}")


if __name__ == "__main__":
    main()
