import os
import pathlib
import re
import subprocess
import sys

PERIOD = 8e-9
STEPS = 12
VCTRL_RANGE = (0.4, None)         # upper end is VDD
TSTOP = 19e-9
TAP0_AFTER = 8e-9                 # the second reference edge; the first settles the line

DECK = """line: dll_vcdl with its dll_core tap loads, vctrl trimmed to one period
.include {header}
.include {netlist}
.include {root}/cells/dll_refbuf.spice
.include {root}/cells/dll_latch.spice
.include {root}/cells/dll_pfd.spice
.include {root}/cells/dll_cp.spice
.param vctrl_set = {start}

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
* one phase latch with its clock tied low, the 50 fF bus and the estimated
* route to them outside the line
.include {root}/bench/tap_load.spice
{loads}

.save {saves}
* trtol 2 and KLU, as in the loop benches (design notes)
.options trtol=2 klu

.control
set num_threads=1
set lo = {low}
set hi = {high}
repeat {steps}
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam vctrl_set = $mid
  reset
  tran 100p {tstop}
{trace}
  if ok
    set hi = $mid
  else
    set lo = $mid
  end
  echo "STEP $mid $&ok $&delay"
end
let mid = ($lo + $hi) / 2
set mid = "$&mid"
alterparam vctrl_set = $mid
reset
tran 100p {tstop}
{trace}
echo "FINAL $mid $&ok"
{report}
.endc
.end
"""


def trace(vh):
    """Edge times t0 to t8 of one rising tap-0 edge; ok when tap 8 comes within one period."""
    lines = [f"  let t{k} = -1" for k in range(9)]
    lines.append(f"  meas tran t0 when v(tap0)={vh} rise=1 td={TAP0_AFTER}")
    for k in range(1, 9):
        edge = "fall" if k % 2 else "rise"
        lines.append(f"  meas tran t{k} when v(tap{k})={vh} {edge}=1 td=$&t{k - 1}")
    chain = " and ".join(["t0 gt 0"] + [f"t{k} gt t{k - 1}" for k in range(1, 9)])
    lines.append(f"  let traced = {chain}")
    lines.append("  let delay = t8 - t0")
    lines.append(f"  let ok = traced and delay lt {PERIOD}")
    return "\n".join(lines)


def main():
    root = pathlib.Path.cwd()
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vh = vdd / 2
    loads = "\n".join(f"xload{k} tap{k} VDD 0 tap_load" for k in range(9))
    saves = " ".join(f"v(tap{k})" for k in range(9))
    report = "\n".join(f'echo "EDGE {k} $&t{k}"' for k in range(9))
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=root, start=vdd, loads=loads, saves=saves, low=VCTRL_RANGE[0], high=vdd,
                       steps=STEPS, tstop=TSTOP, trace=trace(vh), report=report)
    (work / "line.sp").write_text(deck)

    run = subprocess.run(["ngspice", "-b", "line.sp"], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (work / "line.log").write_text(log)
    # A missed tap-8 edge during the search is an expected measure failure; any other error voids the run.
    errors = [line for line in log.splitlines()
              if re.match(r"\s*error", line, re.IGNORECASE) and "measure" not in line]
    if run.returncode != 0 or errors:
        sys.exit(f"line: ngspice failed (exit {run.returncode}), see {work / 'line.log'}")

    final = re.search(r"^FINAL (\S+) (\S+)", log, re.MULTILINE)
    edges = dict((int(k), float(t)) for k, t in re.findall(r"^EDGE (\d) (\S+)", log, re.MULTILINE))
    steps = re.findall(r"^STEP ", log, re.MULTILINE)
    if not final or len(steps) != STEPS or len(edges) != 9:
        sys.exit("line: the bisection did not finish")
    times = [edges[k] for k in range(9)]
    if min(times) <= 0 or any(b <= a for a, b in zip(times, times[1:])):
        sys.exit("line: a tap edge was not found in the trimmed run")
    delay = times[8] - times[0]
    if abs(delay - PERIOD) > 0.02e-9:
        sys.exit(f"line: the trim ended at {delay * 1e9:.3f} ns, not within 20 ps of one period")

    for a, b in zip(times, times[1:]):
        print(f"tap_interval_ns = {(b - a) * 1e9:.4f}")
    print(f"line_delay_ns = {delay * 1e9:.4f}")
    print(f"vctrl_v = {float(final.group(1)):.4f}")


if __name__ == "__main__":
    main()
