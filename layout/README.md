# Layout of dll_vcdl

`dll_vcdl.py` draws the whole delay line with plain gdstk into `build/layout/dll_vcdl.gds` (`make layout`). Every W, L, finger count and resistor length is a parameter at the top of the script. `junctions.py` sums the junctions of `build/extracted/dll_vcdl.spice` per schematic device, after `signoff extract signoff/vcdl.toml dll_vcdl`. `plot.py` renders the picture in `doc/dll_vcdl_layout.png`:

    klayout -zz -rd gds=build/layout/dll_vcdl.gds -rd png=doc/dll_vcdl_layout.png -r layout/plot.py

## Floorplan

The cell is 159.7 um by 39.8 um (6,357 um^2). The ten stages stand side by side in tap order, all in one orientation, followed by the end dummies and the mirror column at the right end. The PMOS devices share one n-well row above the NMOS row. The VDD rail and n-tap run along the top, the VSS rail and p-tap below the NMOS row, and a second p-tap rail closes the bottom.

Each stage column holds, from left to right:

- the starver strips, six fingers each with sources on both ends (so the internal node sees three drain regions) and a rail-tied dummy gate at either end,
- the switch strips, whose gates share one poly bar in the channel between the rows,
- the output spine in met1, which joins both switches and starts the tap line,
- the tap's dummy inverter input (taps 1 to 7 and s9), one poly gate through both rows.

The tap lines run in met1 along the channel from each spine to the next stage's gate bar. The vbp bus runs over the PMOS gate bars at the top and the vbn bus over the NMOS gate bars at the bottom. Rail-tied dummy strips close both rows right of S9.

The mirror column starts with five met2 tracks (ng, the floor gate resistor's VDD end, vbp, vbn and VSS), then holds the floor pfet, the copy of the vbp diode into the vbn branch and the vbp diode. Each diode is one starver finger (10/0.5) with a rail-tied dummy on its right, and the vbn diode, one NMOS starver finger (3/1), lies under the vbp diode. The straps from the devices run left to the tracks. Only the VDD, ng and vbp tracks continue past the VSS rail into the bias row, and none of them crosses a tap line. The VDD track separates the ng and vbp tracks.

Below the VSS rail lie the resistors, eight straight res_high_po segments of 1 um by 60 um joined by met1 at their heads (degeneration one segment, floor gate five, floor source two), and the V-to-I and floor nfets in one row under the mirror column with a rail-tied dummy at each end. The resistor block ends just left of the tracks, so the nvs, ng and nfs straps from its right heads are short. The degeneration resistor's far head goes straight up to the VSS rail, and the floor gate resistor's VDD end runs in met1 along the gap below its last segment to the VDD track. The degeneration resistor is one segment, so its extracted model equals the schematic's. The floor resistors have one head resistance per segment in the extracted netlist, about 1% above the schematic.

Every tap line has the same route. Magic gives taps 1 to 7 4.09 fF of wiring each, 2.14 fF of it to the rails (2.16 fF on tap 7), and taps 0 and 8 3.58 fF with 1.66 fF to the rails. When the mirror column stood between S4 and S5, tap 4's route was 9.5 um longer and carried 5.29 fF, 2.84 fF of it to the rails.

## Drawn junctions

Diffusion regions are 0.29 um wide and contacted, between gates and at the ends. Magic splits a shared region between its two fingers and counts the gate edges in the perimeter, so an end region gives ad = 0.29 W and pd = 2 W + 0.58, as in the kit's own convention. The sums per device, also in `cells/dll_vcdl.spice` (um^2 and um):

| Device | W/L | Fingers | ad | as | pd | ps |
|---|---|---|---|---|---|---|
| xsp (drain sp) | 60/0.5 | 6 | 8.7 | 8.7 | 61.74 | 61.74 |
| xmp (drain out, source sp) | 8/0.15 | 2 | 2.32 | 1.16 | 17.16 | 8.58 |
| xmn | 2/0.15 | 1 | 0.58 | 0.58 | 4.58 | 4.58 |
| xsn (drain sn) | 18/1 | 6 | 2.61 | 2.61 | 19.74 | 19.74 |
| xmpd | 10/0.5 | 1 | 2.9 | 1.45 | 20.58 | 10.29 |
| xmpm | 10/0.5 | 1 | 2.9 | 1.45 | 20.58 | 10.29 |
| xmnd | 3/1 | 1 | 0.87 | 0.435 | 6.58 | 3.29 |
| xmvi (drain vbp in the middle) | 10/1 | 2 | 1.45 | 2.9 | 10.58 | 21.16 |
| xmpg, xmfl, tap dummies | | 1 | 0.29 W | 0.29 W | 2 W + 0.58 | 2 W + 0.58 |

The node sp now carries 8.7 um^2 of starver drain and 1.16 um^2 of switch source, where the schematic had assumed 17.4 and 2.32.

Magic also books the whole p+ area on VDD (222 um^2 and 1,582 um) on one source tied to VDD, and the whole n+ area on VSS (75 um^2) on one tied to VSS. Which device receives it depends on the order in which Magic writes the devices. In this layout the VDD share lands on the pfet of S9's tap dummy, so `junctions.py` lists that instance apart. Its source, drain and body all sit on VDD, so that junction carries no bias and changes nothing in simulation.

## Trim bench

The row line_tap_interval runs `bench/line.py` once for each corner and sample. It drives clkin from a 125 MHz, 50 Ohm source with 100 ps edges through dll_refbuf, loads every tap with a dll_latch input, a 5 x 5 um cap_mim_m3_1 bus (53 fF at tt) and 8 fF of route, and hangs the disarmed dll_pfd on taps 0 and 8 and the idle dll_cp on vbp and vbn. One ngspice session trims vctrl in at most eight runs, each altering vctrl in place, which keeps the sample's mismatch. Each run holds the bias at its operating point for that vctrl and traces REF's fourth rising edge through the line at VDD/2. vctrl steps along a straight 1/delay through 0.33 V until two runs have traced the whole line, and then takes secant steps in 1/delay, kept inside the bracket found so far. The trim ends when tap 8 follows tap 0 by one period within 1 ps, and the script prints the eight intervals, the line delay and vctrl of that run. It exits non-zero on any ngspice error, on a run that traces fewer than two stages, on a run that ends early, and when eight runs do not land the line.

## Sign-off

All figures come from `signoff run signoff/vcdl.toml` on the layout of this commit.

| Check | Result |
|---|---|
| drc | no violation in Magic's full rules or the kit's KLayout deck (FEOL, BEOL, off-grid, one thread) |
| lvs | 176 devices and 15 ports match, rail-tied dummies dropped |
| line_tap_interval, ss_cold, 16 samples | 0.9234 to 1.0595 ns at vctrl 1.018 to 1.093 V |
| line_tap_interval, ss_hot, 16 samples | 0.8758 to 1.1239 ns at vctrl 0.900 to 0.959 V |
| fault vbp_diode_open | caught by lvs |

The intervals alternate. On the drawn line an interval that ends on a falling tap (1, 3, 5, 7) averages 0.967 ns at ss_cold and 1.090 ns at ss_hot, and one that ends on a rising tap 1.033 and 0.911 ns (16 samples each). The schematic without mismatch alternates in the same way, about 1.09 and 0.92 ns at ss_hot (line bench, run of 2026-12-25). The drawn sp node carries about 5.3 fF of wiring (2.8 fF to VDD and 1.7 fF to vbp beside the starver gates) against 2.3 fF on sn. An imbalance of 66 ps at ss_cold and 179 ps at ss_hot is above the 30 ps that the architecture's tap interval budget allows for rise and fall, so the switches need rebalancing on the drawn line.

Moving the mirror column to the end took 12 to 14 ps out of interval 3 to 4. Its excess over the other intervals that end on a rising tap fell from 23 to 10 ps at ss_cold and from 23 to 9 ps at ss_hot, with the same samples. Interval 4 to 5 stays 37 ps (ss_cold) and 47 ps (ss_hot) shorter than the other intervals that end on a falling tap, and 46 ps at ss_hot without mismatch. It is set by the bench's REF, which is high for 4 ns, so its next edge enters S0 while the traced edge crosses S5. With REF high for 2.9 ns the short interval moved to 2 to 3. S0's switches, driven by the reference buffer's sharp edge, kick the shared vbn and vbp by 7 to 11 mV, and the stage that is mid-edge then runs fast (design notes, S0 kicks the shared bias).
