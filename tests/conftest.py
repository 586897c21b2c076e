import numpy as np
import pytest

PERIOD = 8e-9
VDD = 1.8
NAMES = ("ref", "resetb", "stop", *(f"tap{k}" for k in range(9)), "lock", "code0", "code1", "code2",
         "vctrl", "stopclk", "ivdd")


def logic(edges, start_high, end, vdd=VDD, transition=100e-12):
    """Breakpoints of a logic signal whose mid-swing crossings are the given edge times."""
    level = vdd if start_high else 0.0
    times, values = [0.0], [level]
    for edge in sorted(edges):
        if edge + transition / 2 >= end:
            break
        times += [edge - transition / 2, edge + transition / 2]
        values += [level, vdd - level]
        level = vdd - level
    times.append(end)
    values.append(level)
    return np.array(times), np.array(values)


def stage_delays(errors, intervals=(1e-9,) * 8, period=PERIOD):
    """Stage delays per cycle, scaled so that e(n) comes out as errors[n]."""
    intervals = np.asarray(intervals, dtype=float)
    errors = np.asarray(errors, dtype=float)
    return np.outer((period + errors) / intervals.sum(), intervals)


class Line:
    """Synthetic DLL waveforms built from known edge times (trapezoid edges)."""

    def __init__(self, cycles, delays=None, errors=0.0, intervals=(1e-9,) * 8, period=PERIOD, vdd=VDD,
                 ref_start=1e-9, tap0_delay=1e-9, tap0_inverted=False, reset_release=0.5e-9,
                 lock_edges=(), stops=(), stop_buffer=150e-12, stop_width=2e-9, vctrl=0.75,
                 ivdd=-0.3e-3, stop_current=-5e-3, transition=100e-12):
        self.cycles, self.period, self.vdd = cycles, period, vdd
        self.transition = transition
        self.end = ref_start + (cycles - 0.25) * period
        self.ref = ref_start + period * np.arange(cycles)
        if delays is None:
            delays = stage_delays(np.broadcast_to(errors, (cycles,)), intervals, period)
        self.delays = np.broadcast_to(np.asarray(delays, dtype=float), (cycles, 8))
        start = self.ref + tap0_delay + (period / 2 if tap0_inverted else 0.0)
        self.fronts = np.column_stack((start, start[:, None] + np.cumsum(self.delays, axis=1)))
        self.reset_release = reset_release
        self.lock_edges = lock_edges
        self.stops = sorted(stops)
        self.stop_buffer, self.stop_width = stop_buffer, stop_width
        self.vctrl, self.ivdd, self.stop_current = vctrl, ivdd, stop_current

    def stop_for(self, cycle, code, offset=None):
        """STOP time whose latch clock falls mid-bin (or `offset` after tap `code`)."""
        front = self.fronts[cycle, code]
        if offset is None:
            offset = (self.fronts[cycle, code + 1] - front) / 2
        return front + offset - self.stop_buffer

    def signals(self):
        end, period = self.end, self.period
        made = {}
        made["ref"] = logic(np.concatenate((self.ref, self.ref + period / 2)), False, end, self.vdd)
        made["resetb"] = logic([self.reset_release], False, end, self.vdd)
        for k in range(9):
            fronts = self.fronts[:, k]
            made[f"tap{k}"] = logic(np.concatenate((fronts, fronts + period / 2)), k % 2 == 1, end,
                                    self.vdd, self.transition)
        made["lock"] = logic(self.lock_edges, False, end, self.vdd)

        stop_times = np.array([time for time, _ in self.stops])
        stop_edges = np.concatenate((stop_times, stop_times + self.stop_width))
        made["stop"] = logic(stop_edges, False, end, self.vdd)
        made["stopclk"] = logic(stop_edges + self.stop_buffer, False, end, self.vdd)
        for bit in range(3):
            toggles, value = [], 0
            for time, code in self.stops:
                if (code >> bit) & 1 != value:
                    toggles.append(time + 1e-9)
                    value ^= 1
            made[f"code{bit}"] = logic(toggles, False, end, self.vdd)

        made["vctrl"] = (np.array([0.0, end]), np.full(2, self.vctrl))
        times, values = [0.0], [self.ivdd]
        for time in stop_times:
            times += [time - 0.1e-9, time, time + 0.2e-9, time + 0.3e-9]
            values += [self.ivdd, self.stop_current, self.stop_current, self.ivdd]
        times.append(end)
        values.append(self.ivdd)
        made["ivdd"] = (np.array(times), np.array(values))
        return made

    def write(self, path, names=NAMES):
        made = self.signals()
        grid = np.unique(np.concatenate([made[name][0] for name in names]))
        columns = [grid] + [np.interp(grid, *made[name]) for name in names]
        with open(path, "w") as handle:
            handle.write(" ".join(("time",) + tuple(names)) + "\n")
            np.savetxt(handle, np.column_stack(columns), fmt=["%.13e"] + ["%.6e"] * len(names))
        return path


@pytest.fixture
def write_line(tmp_path):
    """Write a synthetic line to tmp_path and return the path."""
    def write(line, name="waves.txt", **options):
        return line.write(tmp_path / name, **options)
    return write


@pytest.fixture
def make_line():
    return Line


@pytest.fixture
def delays_for():
    return stage_delays
