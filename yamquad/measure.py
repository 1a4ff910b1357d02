import argparse
import math
import os
import sys

import numpy as np

FLOOR_A = 1e-9             # below this peak the output is taken as dead
HYSTERESIS = 0.1           # of the amplitude, below the level, arms the next upward crossing
LEVEL_CYCLES = 10
FINAL_CYCLES = 5
FREQUENCY_CROSSINGS = 20
THD_CYCLES = 8
THD_HARMONICS = range(2, 10)
THD_POINTS = 512           # per cycle on the resampling grid
QUAD_CYCLES = 10
SETTLE_BAND = 0.02
MIN_STEP = 0.01            # of the initial amplitude, smallest amplitude step that is judged
LOGIC_SWING_V = 0.5
TIE_SETTLE = 1e-6         # s after the last HOLD release before VK is judged against VKR
VKR_WINDOW = 2e-6         # s at the end of a disable run over which VKR is averaged
VDS_COLUMNS = tuple(f"vds_{device}_{cell}" for cell in "ab" for device in ("qr", "qy", "qo2", "qo1"))


class WaveformError(Exception):
    """The file cannot be used at all."""


class SignalError(Exception):
    """The file is sound but the signal gives no figure."""


# WAVEFORM FILE

class Waves:
    def __init__(self, path):
        self.path = path
        try:
            with open(path) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise WaveformError(f"cannot read {path}: {error.strerror}") from None

        numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
        if not numbered:
            raise WaveformError(f"{path} is empty")

        header_number, names = numbered[0]
        names = [name.lower() for name in names]
        if any(_is_number(name) for name in names):
            raise WaveformError(f"{path} line {header_number}: no vector names (set wr_vecnames)")
        duplicates = sorted({name for name in names if names.count(name) > 1})
        if duplicates:
            raise WaveformError(f"{path}: repeated columns {', '.join(duplicates)} (set wr_singlescale)")

        rows = []
        for number, fields in numbered[1:]:
            if len(fields) != len(names):
                raise WaveformError(f"{path} line {number}: {len(fields)} fields, header has {len(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise WaveformError(f"{path} line {number}: not a number in {' '.join(fields)!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise WaveformError(f"{path} line {number}: NaN or infinite value")
            rows.append(values)
        if len(rows) < 3:
            raise WaveformError(f"{path}: {len(rows)} data rows")

        data = np.array(rows)
        time = data[:, 0]
        steps = np.diff(time)
        if np.any(steps < 0):
            row = int(np.argmax(steps < 0)) + 2
            raise WaveformError(f"{path}: time runs backwards at data row {row}")

        # ngspice can repeat a time point at a breakpoint; the later sample is kept.
        keep = np.append(steps > 0, True)
        self.names = names
        self.data = data[keep]

    def time(self):
        return self.data[:, 0]

    def column(self, name):
        for candidate in (name, f"v({name})"):
            if candidate in self.names:
                return self.data[:, self.names.index(candidate)]
        raise WaveformError(f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# CYCLES

def upward_crossings(time, signal, level, hysteresis):
    """Interpolated times where the signal rises through level, each armed by a dip below level - hysteresis."""
    armed = np.cumsum(signal < level - hysteresis)
    candidates = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    crossings = []
    previous = None
    for index in candidates:
        if armed[index] - (armed[previous] if previous is not None else 0) <= 0:
            continue
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        crossings.append(time[index] + fraction * (time[index + 1] - time[index]))
        previous = index
    return np.array(crossings)


def refined_extreme(time, signal, index, sign):
    """Sample at index, moved to the vertex of the parabola through its neighbours."""
    if index <= 0 or index >= len(signal) - 1:
        return signal[index]
    a, b, c = time[index - 1:index + 2]
    value_a, value_b, value_c = signal[index - 1:index + 2]
    slope = (value_b - value_a) / (b - a)
    curvature = ((value_c - value_b) / (c - b) - slope) / (c - a)
    if sign * curvature >= 0 or sign * (value_b - value_a) <= 0 or sign * (value_b - value_c) <= 0:
        return value_b
    vertex = min(max((a + b) / 2 - slope / (2 * curvature), a), c)
    return value_a + slope * (vertex - a) + curvature * (vertex - a) * (vertex - b)


def segment(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate((ends[:1], signal[inside], ends[1:])))


def time_mean(time, signal, start, stop):
    t, x = segment(time, signal, start, stop)
    return np.sum((x[1:] + x[:-1]) * np.diff(t)) / 2 / (stop - start)


def cycle_amplitude(time, signal, start, stop):
    first = np.searchsorted(time, start, side="right")
    last = np.searchsorted(time, stop, side="left")
    ends = np.interp([start, stop], time, signal)
    if last <= first:
        return (ends.max() - ends.min()) / 2
    window = signal[first:last]
    high = max(refined_extreme(time, signal, first + int(np.argmax(window)), 1), ends.max())
    low = min(refined_extreme(time, signal, first + int(np.argmin(window)), -1), ends.min())
    return (high - low) / 2


class Cycles:
    """Cycles of one output between upward crossings of its final mean level."""

    def __init__(self, time, signal, name):
        self.time = time
        self.signal = signal
        self.name = name

        # first guess from the last quarter of the record
        tail = signal[time >= time[0] + 0.75 * (time[-1] - time[0])]
        if tail.size < 2:
            tail = signal[-2:]
        amplitude = (tail.max() - tail.min()) / 2
        level = (tail.max() + tail.min()) / 2
        if amplitude < FLOOR_A:
            raise SignalError(f"{name}: no oscillation, {amplitude * 1e9:.3g} nA peak at the end")

        # level and amplitude over the last cycles, twice over
        for _ in range(2):
            edges = self._crossings(level, amplitude)
            start, stop = edges[-LEVEL_CYCLES - 1], edges[-1]
            level = time_mean(time, signal, start, stop)
            amplitude = np.mean([cycle_amplitude(time, signal, a, b)
                                 for a, b in zip(edges[-LEVEL_CYCLES - 1:-1], edges[-LEVEL_CYCLES:])])
            if amplitude < FLOOR_A:
                raise SignalError(f"{name}: no oscillation, {amplitude * 1e9:.3g} nA peak at the end")

        self.level = level
        self.edges = self._crossings(level, amplitude)
        self.amplitudes = np.array([cycle_amplitude(time, signal, a, b)
                                    for a, b in zip(self.edges[:-1], self.edges[1:])])

    def _crossings(self, level, amplitude):
        edges = upward_crossings(self.time, self.signal, level, HYSTERESIS * amplitude)
        if len(edges) < LEVEL_CYCLES + 1:
            raise SignalError(f"{self.name}: too few cycles, {max(len(edges) - 1, 0)} found, "
                              f"{LEVEL_CYCLES} needed")
        return edges

    def require(self, cycles, purpose):
        if len(self.edges) - 1 < cycles:
            raise SignalError(f"{self.name}: {purpose} needs {cycles} cycles, {len(self.edges) - 1} found")

    def final_amplitude(self):
        self.require(FINAL_CYCLES, "the final amplitude")
        return float(np.mean(self.amplitudes[-FINAL_CYCLES:]))

    def frequency(self, crossings=FREQUENCY_CROSSINGS):
        self.require(crossings - 1, "the frequency")
        edges = self.edges[-crossings:]
        return (crossings - 1) / (edges[-1] - edges[0])

    def harmonics_pct(self):
        """Harmonics 2 to 9 over the last THD cycles, in % of the fundamental."""
        self.require(THD_CYCLES, "THD")
        start, stop = self.edges[-THD_CYCLES - 1], self.edges[-1]
        count = THD_CYCLES * THD_POINTS
        grid = start + (stop - start) * np.arange(count) / count
        spectrum = np.abs(np.fft.rfft(np.interp(grid, self.time, self.signal)))
        harmonics = spectrum[[THD_CYCLES * order for order in THD_HARMONICS]]
        return 100 * harmonics / spectrum[THD_CYCLES]

    def thd_pct(self):
        return math.sqrt(np.sum(self.harmonics_pct() ** 2))


def quadrature_phase_deg(in_phase, quadrature):
    """Phase of Q against I in (-180, 180], positive when Q leads."""
    in_phase.require(QUAD_CYCLES, "the quadrature phase")
    quadrature.require(1, "the quadrature phase")
    edges = in_phase.edges[-QUAD_CYCLES - 1:]
    period = (edges[-1] - edges[0]) / QUAD_CYCLES
    phases = []
    for edge in edges[1:]:
        index = np.searchsorted(quadrature.edges, edge)
        nearby = quadrature.edges[max(index - 1, 0):index + 1]
        delay = nearby[np.argmin(np.abs(nearby - edge))] - edge
        if abs(delay) > period:
            raise SignalError(f"{quadrature.name}: no crossing within a period of {in_phase.name} at {edge:.6g} s")
        phases.append(-2 * math.pi * delay / period)
    phase = math.degrees(np.angle(np.mean(np.exp(1j * np.array(phases)))))
    return 180.0 if phase <= -180 else phase


# LOGIC EDGES

def logic_edges(time, signal, name, vdd):
    """Rising and falling edge times at VDD/2, VDD taken from the column's high level unless given."""
    threshold = vdd / 2 if vdd is not None else signal.max() / 2
    if signal.max() - signal.min() < LOGIC_SWING_V or not signal.min() < threshold < signal.max():
        raise SignalError(f"{name}: never switches ({signal.min():.3g} V to {signal.max():.3g} V)")
    high = signal >= threshold
    found = {True: [], False: []}
    for index in np.nonzero(high[1:] != high[:-1])[0]:
        fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
        found[bool(high[index + 1])].append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.array(found[True]), np.array(found[False])


# KINDS

def settled_time(cycles, enable_edge):
    """Start of the first cycle after the EN (or start) edge from which every cycle stays in the settle band."""
    after = np.nonzero(cycles.edges[:-1] >= enable_edge)[0]
    if len(after) < FINAL_CYCLES:
        raise SignalError(f"{cycles.name}: {len(after)} cycles after the EN edge, {FINAL_CYCLES} needed")
    amplitudes = cycles.amplitudes[after]
    final = np.mean(amplitudes[-FINAL_CYCLES:])
    outside = np.nonzero(np.abs(amplitudes - final) > SETTLE_BAND * final)[0]
    # A slow ramp also ends inside the band around its own last cycles, so a settled stretch is
    # required as long as the level window.
    if len(outside) and outside[-1] >= len(amplitudes) - LEVEL_CYCLES:
        raise SignalError(f"{cycles.name}: amplitude not within {SETTLE_BAND:.0%} of its final value "
                          f"for the last {LEVEL_CYCLES} cycles of the record")
    return cycles.edges[after[outside[-1]] + 1] if len(outside) else cycles.edges[after[0]]


def settle_cycles(cycles, enable_edge, frequency):
    return (settled_time(cycles, enable_edge) - enable_edge) * frequency


def vds_margin_mv(waves, start):
    """Least drain-source voltage of the translinear devices from start to the end, less 4 kT/q, in mV."""
    time = waves.time()
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise SignalError(f"headroom: fewer than two time points after {start:.6g} s")
    least = np.min([waves.column(name)[inside] for name in VDS_COLUMNS], axis=0)
    thermal = time_mean(time, waves.column("vt"), start, time[-1])
    return 1000 * (least.min() - 4 * thermal)


def start_peak(time, signal, enable_edge):
    """Largest magnitude of the output from the EN edge to the end of the record."""
    after = time >= enable_edge
    if np.count_nonzero(after) < 2:
        raise SignalError(f"start peak: fewer than two time points after the EN edge at {enable_edge:.6g} s")
    return float(np.max(np.abs(signal[after])))


def last_enable_edge(time, waves, vdd):
    rising, _ = logic_edges(time, waves.column("en"), "en", vdd)
    if not len(rising):
        raise SignalError("en: no rising edge")
    return rising[-1]


def step_overshoot_pct(cycles, edge, following):
    starts, stops = cycles.edges[:-1], cycles.edges[1:]
    before = cycles.amplitudes[stops <= edge]
    after = cycles.amplitudes[(starts >= edge) & (stops <= following)]
    if len(before) < FINAL_CYCLES or len(after) < FINAL_CYCLES + 1:
        raise SignalError(f"{cycles.name}: step at {edge:.6g} s has {len(before)} cycles before "
                          f"and {len(after)} after, {FINAL_CYCLES} and {FINAL_CYCLES + 1} needed")
    initial = np.mean(before[-FINAL_CYCLES:])
    final = np.mean(after[-FINAL_CYCLES:])
    step = final - initial
    if abs(step) < MIN_STEP * initial:
        raise SignalError(f"{cycles.name}: amplitude step at {edge:.6g} s is {100 * step / initial:.3g} %, "
                          f"too small to judge")
    excursion = np.max(np.sign(step) * (after - final))
    return 100 * max(excursion, 0.0) / abs(step)


def dead_amplitude(time, signal, name):
    """Final peak of an output that may have stopped: last whole cycles if they reach the end, else the last tenth."""
    try:
        cycles = Cycles(time, signal, name)
        period = 1 / cycles.frequency(FINAL_CYCLES + 1)
        if time[-1] - cycles.edges[-1] <= 2 * period:
            return cycles.final_amplitude()
    except SignalError as error:
        print(f"measure: {error}; taking the last tenth of the record", file=sys.stderr)
    tail = signal[time >= time[-1] - 0.1 * (time[-1] - time[0])]
    return (tail.max() - tail.min()) / 2


def measure(kind, waves, vdd=None):
    time = waves.time()
    figures = []

    if kind == "top":
        enable = last_enable_edge(time, waves, vdd)
        cycles = Cycles(time, waves.column("iouti"), "iouti")
        quadrature = Cycles(time, waves.column("ioutq"), "ioutq")
        frequency = cycles.frequency()
        figures.append(("f_mhz", frequency / 1e6))
        for phase in (cycles, quadrature):
            figures.append(("dc_ua", phase.level * 1e6))
        for phase in (cycles, quadrature):
            figures.append(("start_peak_ua", start_peak(time, phase.signal, enable) * 1e6))

        # An amplitude that never settles drops settle_cycles and the headroom and fails the run.
        _, released = logic_edges(time, waves.column("hold"), "hold", vdd)
        released = released[released > enable]
        if not len(released):
            raise SignalError("hold: no release after the EN edge")
        figures.append(("release_cycles", (released[0] - enable) * frequency))
        try:
            settled = settled_time(cycles, enable)
        except SignalError as error:
            return figures, error
        figures.append(("settle_cycles", (settled - enable) * frequency))
        # The headroom of the running oscillator is judged once its amplitude has settled; the
        # start-up from the HOLD release, with any burst of the amplitude loop, is printed beside it.
        figures.append(("vds_margin_mv", vds_margin_mv(waves, settled)))
        figures.append(("vds_margin_start_mv", vds_margin_mv(waves, released[0])))

        # The settled amplitude of each phase: a core that stops or never settles gives none.
        try:
            settled_time(quadrature, enable)
        except SignalError as error:
            return figures, error
        for phase in (cycles, quadrature):
            figures.append(("amp_ua", phase.final_amplitude() * 1e6))

    elif kind in ("osc2m", "amp"):
        enable = last_enable_edge(time, waves, vdd)
        in_phase = Cycles(time, waves.column("iouti"), "iouti")
        quadrature = Cycles(time, waves.column("ioutq"), "ioutq")
        for cycles in (in_phase, quadrature):
            figures.append(("amp_ua", cycles.final_amplitude() * 1e6))
        for cycles in (in_phase, quadrature):
            figures.append(("dc_ua", cycles.level * 1e6))
        for cycles in (in_phase, quadrature):
            figures.append(("start_peak_ua", start_peak(time, cycles.signal, enable) * 1e6))
        if kind == "osc2m":
            for cycles in (in_phase, quadrature):
                figures.append(("thd_pct", cycles.thd_pct()))
            phase = quadrature_phase_deg(in_phase, quadrature)
            figures.append(("quad_err_deg", abs(abs(phase) - 90)))
            figures.append(("f_mhz", in_phase.frequency() / 1e6))
        else:
            figures.append(("f_khz", in_phase.frequency() / 1e3))

    elif kind == "powerup":
        # A start from 0 V: the settle count runs from the rising edge of the start column (RST_N
        # where EN is tied high, else EN), and VK - VKR is read where HOLDC falls.
        rising, _ = logic_edges(time, waves.column("start"), "start", vdd)
        if not len(rising):
            raise SignalError("start: no rising edge")
        start = rising[0]
        cycles = Cycles(time, waves.column("iouti"), "iouti")
        quadrature = Cycles(time, waves.column("ioutq"), "ioutq")
        frequency = cycles.frequency()
        figures.append(("f_mhz", frequency / 1e6))
        _, released = logic_edges(time, waves.column("hold"), "hold", vdd)
        released = released[released > start]
        if not len(released):
            raise SignalError("hold: no release after the start edge")
        figures.append(("release_cycles", (released[0] - start) * frequency))
        difference = waves.column("vk") - waves.column("vkr")
        figures.append(("preset_mv", 1000 * float(np.interp(released[0], time, difference))))
        try:
            settled = settled_time(cycles, start)
            settled_time(quadrature, start)
        except SignalError as error:
            return figures, error
        figures.append(("settle_cycles", (settled - start) * frequency))
        for phase in (cycles, quadrature):
            figures.append(("amp_ua", phase.final_amplitude() * 1e6))

    elif kind == "disable":
        # With AGC_EN low, VK must stay on VKR from TIE_SETTLE after the last HOLD release, VKR
        # where the preset core puts it (vkr_v, its mean over the last VKR_WINDOW), and a step of
        # the reference must leave the amplitude where it was.
        _, released = logic_edges(time, waves.column("hold"), "hold", vdd)
        if not len(released):
            raise SignalError("hold: no release")
        after = time >= released[-1] + TIE_SETTLE
        rising, _ = logic_edges(time, waves.column("astep"), "astep", vdd)
        if not len(rising) or rising[0] <= released[-1] + TIE_SETTLE:
            raise SignalError("astep: no rising edge after the last HOLD release")
        if np.count_nonzero(after) < 2:
            raise SignalError("vk: fewer than two time points after the last HOLD release")
        difference = waves.column("vk")[after] - waves.column("vkr")[after]
        figures.append(("vk_dev_mv", 1000 * float(np.max(np.abs(difference)))))
        figures.append(("vkr_v", float(time_mean(time, waves.column("vkr"), time[-1] - VKR_WINDOW, time[-1]))))
        cycles = Cycles(time, waves.column("iouti"), "iouti")
        stops = cycles.edges[1:]
        before = cycles.amplitudes[stops <= rising[0]]
        if len(before) < FINAL_CYCLES:
            raise SignalError(f"iouti: {len(before)} cycles before the ASTEP edge, {FINAL_CYCLES} needed")
        initial = np.mean(before[-FINAL_CYCLES:])
        final = cycles.final_amplitude()
        figures.append(("astep_pct", 100 * (final / initial - 1)))

    elif kind == "outstage":
        phases = [Cycles(time, waves.column(name), name) for name in ("iouti", "ioutq")]
        for cycles in phases:
            figures.append(("amp_ua", cycles.final_amplitude() * 1e6))
        for cycles in phases:
            figures.append(("thd_pct", cycles.thd_pct()))
        for order in (2, 3, 4, 5):
            for cycles in phases:
                figures.append((f"h{order}_pct", cycles.harmonics_pct()[order - THD_HARMONICS[0]]))

    elif kind == "openloop":
        # A dead output still gets its final peak here, because this row records how the open loop ends.
        for name in ("iouti", "ioutq"):
            figures.append(("amp_ua", dead_amplitude(time, waves.column(name), name) * 1e6))

    elif kind == "agcstep":
        in_phase = waves.column("iouti")
        rising, falling = logic_edges(time, waves.column("astep"), "astep", vdd)
        if not len(rising) or not len(falling):
            raise SignalError(f"astep: {len(rising)} rising and {len(falling)} falling edges, one of each needed")
        cycles = Cycles(time, in_phase, "iouti")
        every_edge = np.sort(np.concatenate((rising, falling)))
        for edge in (rising[0], falling[0]):
            later = every_edge[every_edge > edge]
            following = later[0] if len(later) else time[-1]
            figures.append(("overshoot_pct", step_overshoot_pct(cycles, edge, following)))

    elif kind == "modes":
        # Each high stretch of the event column is one window, opened by the event under test.
        in_phase = waves.column("iouti")
        opened, closed = logic_edges(time, waves.column("event"), "event", vdd)
        if not len(opened):
            raise SignalError("event: no rising edge")
        failure = None
        for start in opened:
            later = closed[closed > start]
            stop = later[0] if len(later) else time[-1]
            inside = (time >= start) & (time <= stop)
            try:
                cycles = Cycles(time[inside], in_phase[inside], f"iouti after {start:.6g} s")
                figures.append(("settle_cycles", settle_cycles(cycles, start, cycles.frequency())))
                figures.append(("amp_ua", cycles.final_amplitude() * 1e6))
            except SignalError as error:
                # A window that never settles leaves its figures out, which fails the run.
                failure = failure or error
        if failure is not None:
            return figures, failure

    else:
        raise ValueError(kind)

    return figures, None


KINDS = ("top", "osc2m", "amp", "outstage", "openloop", "agcstep", "modes", "powerup", "disable")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yamquad.measure",
                                     description="Figures of a yamquad bench from its ngspice wrdata file.")
    parser.add_argument("kind", choices=KINDS)
    parser.add_argument("--file", help="waveform file (default: $SIGNOFF_DIR/waves.txt)")
    parser.add_argument("--vdd", type=float,
                        help="supply in volts for the logic threshold (default: high level of the logic column)")
    options = parser.parse_args(argv)

    path = options.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("measure: no --file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        path = os.path.join(folder, "waves.txt")

    try:
        figures, failure = measure(options.kind, Waves(path), options.vdd)
    except (WaveformError, SignalError) as error:
        print(f"measure: {options.kind}: {error}", file=sys.stderr)
        return 1

    bad = [name for name, value in figures if not math.isfinite(value)]
    if bad:
        print(f"measure: {options.kind}: {', '.join(bad)} not finite", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    if failure is not None:
        print(f"measure: {options.kind}: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
