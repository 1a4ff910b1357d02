import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


# HELPERS

def time_grid(stop, period, points=100, seed=7):
    """Uneven steps around period/points, as a transient run takes them."""
    rng = np.random.default_rng(seed)
    mean = period / points
    steps = mean * (0.5 + rng.random(int(1.2 * stop / mean) + 10))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def write_waves(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<15}" for name in names) + " \n")
        for row in data:
            handle.write(" ".join(f"{value: .8e}" for value in row) + " \n")
    return path


def run(kind, path=None, *extra, env=None):
    command = [sys.executable, "-m", "yamquad.measure", kind]
    if path is not None:
        command += ["--file", str(path)]
    result = subprocess.run(command + list(extra), cwd=ROOT, capture_output=True, text=True, env=env)
    figures = []
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stray output line {line!r}"
        figures.append((match.group(1), float(match.group(2))))
    return result.returncode, figures, result.stderr


def measured(kind, path, *extra):
    code, figures, stderr = run(kind, path, *extra)
    assert code == 0, stderr
    return figures


def assert_fails(kind, path, message, *extra, env=None):
    code, figures, stderr = run(kind, path, *extra, env=env)
    assert code != 0
    assert figures == []
    assert message in stderr


def names(figures):
    return [name for name, _ in figures]


def values(figures, name):
    return [value for key, value in figures if key == name]


def sine(time, frequency, amplitude, phase_deg=0.0, offset=0.0):
    return offset + amplitude * np.sin(2 * np.pi * frequency * time + np.radians(phase_deg))


def enable(time, at):
    return np.where(time >= at, 1.8, 0.0)


def distorted(time, frequency, amplitude, second, third, offset=0.0):
    angle = 2 * np.pi * frequency * time
    return offset + amplitude * (np.sin(angle) + second * np.sin(2 * angle + 0.4)
                                 + third * np.sin(3 * angle + 1.1))


def distorted_peak(amplitude, second, third):
    angle = np.linspace(0, 2 * np.pi, 200001)
    wave = np.sin(angle) + second * np.sin(2 * angle + 0.4) + third * np.sin(3 * angle + 1.1)
    return amplitude * (wave.max() - wave.min()) / 2


F2M = 2e6
THD_3_2 = 100 * math.sqrt(0.03 ** 2 + 0.02 ** 2)   # 3.606 %


# NGSPICE FILE

def test_ngspice_file_osc2m():
    figures = measured("osc2m", CASES / "ngspice45_quadrature.txt")
    assert names(figures) == ["amp_ua", "amp_ua", "dc_ua", "dc_ua", "start_peak_ua", "start_peak_ua",
                              "thd_pct", "thd_pct", "quad_err_deg", "f_mhz"]
    assert values(figures, "amp_ua") == pytest.approx([1.0, 0.9], abs=2e-3)
    assert values(figures, "dc_ua") == pytest.approx([0.0, 0.0], abs=2e-3)
    assert max(values(figures, "thd_pct")) < 0.01
    assert values(figures, "quad_err_deg")[0] == pytest.approx(2.0, abs=0.02)
    assert values(figures, "f_mhz")[0] == pytest.approx(2.0, rel=1e-4)


# OSC2M

@pytest.mark.parametrize("distorted_phase", ["iouti", "ioutq"])
def test_osc2m_thd_amplitude_order(tmp_path, distorted_phase):
    time = time_grid(30 / F2M, 1 / F2M)
    rough = distorted(time, F2M, 1.0e-6, 0.03, 0.02, offset=0.3e-6)
    clean = sine(time, F2M, 0.8e-6, 87, offset=-0.2e-6)
    if distorted_phase == "iouti":
        columns = {"time": time, "iouti": rough, "ioutq": clean}
    else:
        columns = {"time": time, "iouti": clean, "ioutq": rough}
    columns["en"] = enable(time, 0.5 / F2M)
    figures = measured("osc2m", write_waves(tmp_path / "waves.txt", columns))

    rough_peak = distorted_peak(1.0, 0.03, 0.02)
    expected_amp = [rough_peak, 0.8] if distorted_phase == "iouti" else [0.8, rough_peak]
    expected_thd = [THD_3_2, 0.0] if distorted_phase == "iouti" else [0.0, THD_3_2]
    assert values(figures, "amp_ua") == pytest.approx(expected_amp, abs=2e-3)
    assert values(figures, "thd_pct") == pytest.approx(expected_thd, abs=0.02)
    assert values(figures, "f_mhz")[0] == pytest.approx(2.0, rel=1e-4)
    expected_dc = [0.3, -0.2] if distorted_phase == "iouti" else [-0.2, 0.3]
    assert values(figures, "dc_ua") == pytest.approx(expected_dc, abs=2e-3)


@pytest.mark.parametrize("phase, error", [(87, 3.0), (-93, 3.0), (93, 3.0), (-87, 3.0),
                                          (100, 10.0), (-75, 15.0), (90, 0.0), (180, 90.0)])
def test_osc2m_quadrature_error(tmp_path, phase, error):
    time = time_grid(30 / F2M, 1 / F2M, seed=11)
    columns = {"time": time, "iouti": sine(time, F2M, 1e-6), "ioutq": sine(time, F2M, 1e-6, phase),
               "en": enable(time, 0.5 / F2M)}
    figures = measured("osc2m", write_waves(tmp_path / "waves.txt", columns))
    assert values(figures, "quad_err_deg")[0] == pytest.approx(error, abs=0.05)


@pytest.mark.parametrize("spiked", ["iouti", "ioutq"])
def test_osc2m_start_peak_after_enable(tmp_path, spiked):
    # a -20 uA spike before the EN edge is standby and ignored, a 3 uA one after it counts
    time = time_grid(30 / F2M, 1 / F2M, seed=13)
    columns = {"time": time, "iouti": sine(time, F2M, 1e-6), "ioutq": sine(time, F2M, 0.8e-6, 90),
               "en": enable(time, 4 / F2M)}
    columns[spiked] = columns[spiked].copy()
    columns[spiked][np.argmin(np.abs(time - 2 / F2M))] = -20e-6
    columns[spiked][np.argmin(np.abs(time - 6 / F2M))] = 3e-6
    figures = measured("osc2m", write_waves(tmp_path / "waves.txt", columns))
    expected = [3.0, 0.8] if spiked == "iouti" else [1.0, 3.0]
    assert values(figures, "start_peak_ua") == pytest.approx(expected, abs=2e-3)


def test_osc2m_needs_enable_edge(tmp_path, good_columns):
    good_columns["en"] = np.full_like(good_columns["time"], 1.8)
    assert_fails("osc2m", write_waves(tmp_path / "waves.txt", good_columns), "never switches")


def test_osc2m_needs_enable_column(tmp_path, good_columns):
    del good_columns["en"]
    assert_fails("osc2m", write_waves(tmp_path / "waves.txt", good_columns), "no column 'en'")


# AMP

def test_amp_figures(tmp_path):
    frequency = 10e3
    time = time_grid(120 / frequency, 1 / frequency)
    columns = {"time": time, "iouti": sine(time, frequency, 1.05e-6, 0, 0.1e-6),
               "ioutq": sine(time, frequency, 0.95e-6, 90, -0.1e-6), "en": enable(time, 0.5 / frequency)}
    figures = measured("amp", write_waves(tmp_path / "waves.txt", columns))
    assert names(figures) == ["amp_ua", "amp_ua", "dc_ua", "dc_ua", "start_peak_ua", "start_peak_ua", "f_khz"]
    assert values(figures, "amp_ua") == pytest.approx([1.05, 0.95], abs=2e-3)
    assert values(figures, "dc_ua") == pytest.approx([0.1, -0.1], abs=2e-3)
    assert values(figures, "start_peak_ua") == pytest.approx([1.15, 1.05], abs=2e-3)
    assert values(figures, "f_khz")[0] == pytest.approx(10.0, rel=1e-4)


# TOP

VDS_NAMES = [f"vds_{device}_{cell}" for cell in "ab" for device in ("qr", "qy", "qo2", "qo1")]
VT_27C = 0.025864


def settling_case(tmp_path, envelope, cycles=150, frequency=5e6, enable_at=2e-6, release_at=4e-6,
                  vds=None, quadrature_envelope=None):
    period = 1 / frequency
    time = time_grid(enable_at + cycles * period, period, seed=3)
    running = np.clip((time - enable_at) / period, 0, None)
    wave = np.where(time > enable_at, envelope(running) * np.sin(2 * np.pi * running), 0.0)
    if quadrature_envelope is None:
        quadrature = 0.5 * wave
    else:
        quadrature = np.where(time > enable_at,
                              quadrature_envelope(running) * np.cos(2 * np.pi * running), 0.0)
    enable = np.where(time >= enable_at + 1e-9, 1.8, 0.0)
    hold = np.where(time >= release_at, 0.0, 1.8)
    columns = {"time": time, "iouti": wave, "ioutq": quadrature, "en": enable, "hold": hold,
               "vt": np.full_like(time, VT_27C)}
    for index, name in enumerate(VDS_NAMES):
        columns[name] = vds(time, index) if vds else np.full_like(time, 0.5 + 0.01 * index)
    return write_waves(tmp_path / "waves.txt", columns)


def test_top_settle_rising(tmp_path):
    # 2 % band reached 20 cycles after EN, mid-way through a cycle
    tau = 20 / math.log(50)
    path = settling_case(tmp_path, lambda cycles: 1e-6 * (1 - np.exp(-cycles / tau)))
    figures = measured("top", path)
    assert names(figures) == ["f_mhz", "dc_ua", "dc_ua", "start_peak_ua", "start_peak_ua", "release_cycles",
                              "settle_cycles", "vds_margin_mv", "vds_margin_start_mv", "amp_ua", "amp_ua"]
    assert values(figures, "f_mhz")[0] == pytest.approx(5.0, rel=1e-4)
    assert values(figures, "settle_cycles")[0] == pytest.approx(20.0, abs=0.3)
    # HOLD falls 2 us, ten cycles, after EN
    assert values(figures, "release_cycles")[0] == pytest.approx(10.0, abs=0.01)
    assert values(figures, "start_peak_ua") == pytest.approx([1.0, 0.5], abs=2e-3)
    assert values(figures, "amp_ua") == pytest.approx([1.0, 0.5], abs=2e-3)


def test_top_settle_falling(tmp_path):
    tau = 30 / math.log(25)
    path = settling_case(tmp_path, lambda cycles: 1e-6 * (1 + 0.5 * np.exp(-cycles / tau)))
    figures = measured("top", path)
    assert values(figures, "settle_cycles")[0] == pytest.approx(30.0, abs=0.3)


def test_top_not_settled(tmp_path):
    path = settling_case(tmp_path, lambda cycles: 1e-8 * (1 + cycles))
    code, figures, stderr = run("top", path)
    assert code != 0
    assert names(figures) == ["f_mhz", "dc_ua", "dc_ua", "start_peak_ua", "start_peak_ua", "release_cycles"]
    assert "not within" in stderr


def test_top_quadrature_not_settled(tmp_path):
    # I settles, Q still grows at the end of the record, so no amplitude is given
    tau = 20 / math.log(50)
    path = settling_case(tmp_path, lambda cycles: 1e-6 * (1 - np.exp(-cycles / tau)),
                         quadrature_envelope=lambda cycles: 1e-8 * (1 + cycles))
    code, figures, stderr = run("top", path)
    assert code != 0
    assert "amp_ua" not in names(figures)
    assert "ioutq: amplitude not within" in stderr


def test_top_stopped_core(tmp_path):
    # a core that stops after its start leaves a DC level and no cycles
    path = settling_case(tmp_path, lambda cycles: 1e-6 * np.exp(-cycles / 5),
                         quadrature_envelope=lambda cycles: 1e-6 * np.exp(-cycles / 5))
    lines = path.read_text().splitlines()
    header = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        for column in ("iouti", "ioutq"):
            index = header.index(column)
            row[index] = f"{float(row[index]) + (-1.15e-6 if column == 'iouti' else -0.84e-6): .8e}"
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    assert_fails("top", path, "no oscillation")


def test_top_needs_enable_edge(tmp_path):
    time = time_grid(40 / F2M, 1 / F2M)
    columns = {"time": time, "iouti": sine(time, F2M, 1e-6), "en": np.full_like(time, 1.8)}
    assert_fails("top", write_waves(tmp_path / "waves.txt", columns), "never switches")


def vds_burst(dip_column, dip_at, level=0.3, dip=0.05):
    """Every device at level + 10 mV steps, one column dipping to dip for 0.2 us at dip_at."""
    def columns(time, index):
        wave = np.full_like(time, level + 0.01 * index)
        if index == dip_column:
            wave[(time >= dip_at) & (time < dip_at + 0.2e-6)] = dip
        return wave
    return columns


@pytest.mark.parametrize("dip_column", [0, 5])
def test_top_headroom_after_settling(tmp_path, dip_column):
    # settled 20 cycles after EN at 2 us (6 us at 5 MHz); a dip at 4.5 us falls inside the start
    tau = 20 / math.log(50)
    path = settling_case(tmp_path, lambda cycles: 1e-6 * (1 - np.exp(-cycles / tau)),
                         vds=vds_burst(dip_column, 4.5e-6))
    figures = measured("top", path)
    assert values(figures, "vds_margin_mv")[0] == pytest.approx(1000 * (0.3 - 4 * VT_27C), abs=1e-3)
    assert values(figures, "vds_margin_start_mv")[0] == pytest.approx(1000 * (0.05 - 4 * VT_27C), abs=1e-3)


def test_top_headroom_dip_when_settled(tmp_path):
    # a dip at 20 us, after the amplitude has settled, counts in both figures
    tau = 20 / math.log(50)
    path = settling_case(tmp_path, lambda cycles: 1e-6 * (1 - np.exp(-cycles / tau)),
                         vds=vds_burst(7, 20e-6, dip=0.12))
    figures = measured("top", path)
    assert values(figures, "vds_margin_mv")[0] == pytest.approx(1000 * (0.12 - 4 * VT_27C), abs=1e-3)
    assert values(figures, "vds_margin_start_mv")[0] == pytest.approx(1000 * (0.12 - 4 * VT_27C), abs=1e-3)


def test_top_headroom_needs_every_device(tmp_path):
    path = settling_case(tmp_path, lambda cycles: 1e-6 * np.ones_like(cycles))
    lines = path.read_text().splitlines()
    header = lines[0].split()
    drop = header.index("vds_qo1_b")
    rows = [" ".join(field for number, field in enumerate(line.split()) if number != drop) for line in lines]
    path.write_text("\n".join(rows) + "\n")
    assert_fails("top", path, "no column 'vds_qo1_b'")


def test_top_needs_hold_release(tmp_path):
    # HOLD falls before EN rises, so no release follows the EN edge
    path = settling_case(tmp_path, lambda cycles: 1e-6 * np.ones_like(cycles), release_at=1e-6)
    assert_fails("top", path, "hold: no release after the EN edge")


# POWERUP

def powerup_case(tmp_path, envelope, start_at=1.7e-6, release_at=6e-6, preset_v=0.012, cycles=200,
                 frequency=5e6):
    period = 1 / frequency
    time = time_grid(release_at + cycles * period, period, seed=5)
    running = np.clip((time - release_at) / period, 0, None)
    wave = np.where(time > release_at, envelope(running) * np.sin(2 * np.pi * running), 0.0)
    vkr = np.full_like(time, 1.1)
    columns = {"time": time, "iouti": wave, "ioutq": 0.5 * wave,
               "start": np.where(time >= start_at, 1.8, 0.0),
               "hold": np.where(time >= release_at, 0.0, 1.8),
               "vk": vkr + np.where(time < release_at + 2 * period, preset_v, preset_v - 0.02), "vkr": vkr}
    return write_waves(tmp_path / "waves.txt", columns)


def test_powerup_counts_from_start(tmp_path):
    # HOLD falls 21.5 cycles after the start edge, and the 2 % band is reached 20 cycles later
    tau = 20 / math.log(50)
    path = powerup_case(tmp_path, lambda cycles: 1e-6 * (1 - np.exp(-cycles / tau)))
    figures = measured("powerup", path)
    assert names(figures) == ["f_mhz", "release_cycles", "preset_mv", "settle_cycles", "amp_ua", "amp_ua"]
    assert values(figures, "release_cycles")[0] == pytest.approx(21.5, abs=0.01)
    assert values(figures, "preset_mv")[0] == pytest.approx(12.0, abs=0.5)
    assert values(figures, "settle_cycles")[0] == pytest.approx(41.5, abs=0.3)
    assert values(figures, "amp_ua") == pytest.approx([1.0, 0.5], abs=2e-3)


def test_powerup_preset_far_below(tmp_path):
    # VK released 0.56 V under VKR, and a core that is still growing at the end gives no count
    path = powerup_case(tmp_path, lambda cycles: 1e-8 * (1 + cycles), preset_v=-0.56)
    code, figures, stderr = run("powerup", path)
    assert code != 0
    assert names(figures) == ["f_mhz", "release_cycles", "preset_mv"]
    assert values(figures, "preset_mv")[0] == pytest.approx(-560.0, abs=0.5)
    assert "not within" in stderr


def test_powerup_needs_start_edge(tmp_path):
    path = powerup_case(tmp_path, lambda cycles: 1e-6 * np.ones_like(cycles), start_at=1.0)
    assert_fails("powerup", path, "start: never switches")


def test_powerup_needs_release_after_start(tmp_path):
    path = powerup_case(tmp_path, lambda cycles: 1e-6 * np.ones_like(cycles), start_at=7e-6)
    assert_fails("powerup", path, "hold: no release after the start edge")


# DISABLE

def disable_case(tmp_path, deviation_v=0.0, step_gain=1.0, release_at=4e-6, astep_at=20e-6,
                 frequency=5e6, stop=40e-6):
    period = 1 / frequency
    time = time_grid(stop, period, seed=9)
    envelope = np.where(time < astep_at, 1e-6, 1e-6 * step_gain)
    wave = np.where(time > release_at, envelope * np.sin(2 * np.pi * frequency * time), 0.0)
    vkr = np.full_like(time, 1.1)
    # the preset's 12 mV while held, then the tie, with one excursion at 30 us
    excursion = np.where(np.abs(time - 30e-6) < 0.5e-6, deviation_v, 0.0)
    vk = vkr + np.where(time < release_at, 0.012, 0.0) + excursion
    columns = {"time": time, "iouti": wave, "ioutq": 0.5 * wave,
               "astep": np.where(time >= astep_at, 1.8, 0.0),
               "hold": np.where(time >= release_at, 0.0, 1.8), "vk": vk, "vkr": vkr}
    return write_waves(tmp_path / "waves.txt", columns)


def test_disable_tied_and_flat(tmp_path):
    figures = measured("disable", disable_case(tmp_path))
    assert names(figures) == ["vk_dev_mv", "vkr_v", "astep_pct"]
    assert values(figures, "vk_dev_mv")[0] == pytest.approx(0.0, abs=1e-6)
    assert values(figures, "vkr_v")[0] == pytest.approx(1.1, abs=1e-6)
    assert values(figures, "astep_pct")[0] == pytest.approx(0.0, abs=0.2)


def test_disable_loop_still_acting(tmp_path):
    # VK 48 mV away from VKR and an amplitude that follows a 10 % reference step
    figures = measured("disable", disable_case(tmp_path, deviation_v=-0.048, step_gain=1.1))
    assert values(figures, "vk_dev_mv")[0] == pytest.approx(48.0, abs=0.01)
    assert values(figures, "astep_pct")[0] == pytest.approx(10.0, abs=0.3)


def test_disable_needs_step_after_release(tmp_path):
    path = disable_case(tmp_path, astep_at=3e-6)
    assert_fails("disable", path, "astep: no rising edge after the last HOLD release")


# AGCSTEP

def step_response(elapsed, overshoot, natural_cycles=40):
    """Unit step of a second-order loop with the given fractional overshoot, time in cycles."""
    if overshoot == 0:
        return 1 - np.exp(-elapsed / 10)
    damping = -math.log(overshoot) / math.sqrt(math.pi ** 2 + math.log(overshoot) ** 2)
    damped = 2 * math.pi / natural_cycles
    natural = damped / math.sqrt(1 - damping ** 2)
    decay = np.exp(-damping * natural * elapsed)
    return 1 - decay * (np.cos(damped * elapsed) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * elapsed))


def agcstep_case(tmp_path, rising_overshoot, falling_overshoot, frequency=1e6):
    period = 1 / frequency
    up, down, stop = 50, 350, 650                        # cycles
    time = time_grid(stop * period, period, points=60, seed=5)
    cycles = time / period
    envelope = 1e-6 * np.ones_like(time)
    after_up = cycles >= up
    envelope[after_up] += 0.1e-6 * step_response(cycles[after_up] - up, rising_overshoot)
    after_down = cycles >= down
    envelope[after_down] -= 0.1e-6 * step_response(cycles[after_down] - down, falling_overshoot)
    astep = np.where((cycles >= up + 0.3) & (cycles < down + 0.3), 1.8, 0.0)
    columns = {"time": time, "iouti": envelope * np.sin(2 * np.pi * cycles), "astep": astep}
    return write_waves(tmp_path / "waves.txt", columns)


@pytest.mark.parametrize("rising, falling", [(0.12, 0.05), (0.05, 0.12)])
def test_agcstep_overshoot_order(tmp_path, rising, falling):
    figures = measured("agcstep", agcstep_case(tmp_path, rising, falling))
    assert names(figures) == ["overshoot_pct", "overshoot_pct"]
    assert values(figures, "overshoot_pct") == pytest.approx([100 * rising, 100 * falling], abs=0.3)


def test_agcstep_no_overshoot(tmp_path):
    figures = measured("agcstep", agcstep_case(tmp_path, 0, 0))
    assert values(figures, "overshoot_pct") == pytest.approx([0.0, 0.0], abs=0.05)


def test_agcstep_without_step_fails(tmp_path):
    period = 1e-6
    time = time_grid(200 * period, period, points=40)
    astep = np.where((time > 50 * period) & (time < 120 * period), 1.8, 0.0)
    columns = {"time": time, "iouti": sine(time, 1e6, 1e-6), "astep": astep}
    assert_fails("agcstep", write_waves(tmp_path / "waves.txt", columns), "too small to judge")


# MODES

def modes_case(tmp_path, windows, frequency=2e6):
    """Windows of (settle cycles, final amplitude, frequency factor); the output is dead between them."""
    period = 1 / frequency
    length, gap = 120, 10                                  # cycles
    stop = len(windows) * (length + gap) * period
    time = time_grid(stop, period / 4, points=100, seed=11)
    wave = np.zeros_like(time)
    event = np.zeros_like(time)
    for number, (settle, amplitude, factor) in enumerate(windows):
        start = (number * (length + gap) + gap) * period
        inside = (time >= start) & (time < start + length * period)
        cycles = (time[inside] - start) * frequency * factor
        tau = settle / math.log(50)
        wave[inside] = amplitude * (1 - np.exp(-cycles / tau)) * np.sin(2 * np.pi * cycles)
        event[inside] = 1.8
    columns = {"time": time, "iouti": wave, "event": event}
    return write_waves(tmp_path / "waves.txt", columns)


def test_modes_each_window(tmp_path):
    path = modes_case(tmp_path, [(20, 1e-6, 1.0), (12, 0.8e-6, 0.25), (40, 1.2e-6, 1.0)])
    figures = measured("modes", path)
    assert names(figures) == ["settle_cycles", "amp_ua"] * 3
    assert values(figures, "settle_cycles") == pytest.approx([20, 12, 40], abs=0.4)
    assert values(figures, "amp_ua") == pytest.approx([1.0, 0.8, 1.2], rel=2e-3)


def test_modes_dead_window_fails(tmp_path):
    path = modes_case(tmp_path, [(20, 1e-6, 1.0), (20, 0.0, 1.0)])
    code, figures, stderr = run("modes", path)
    assert code != 0
    assert names(figures) == ["settle_cycles", "amp_ua"]


def test_modes_needs_event(tmp_path):
    time = time_grid(40 / F2M, 1 / F2M)
    columns = {"time": time, "iouti": sine(time, F2M, 1e-6), "event": np.zeros_like(time)}
    assert_fails("modes", write_waves(tmp_path / "waves.txt", columns), "never switches")


# OPENLOOP

def test_openloop_dead_oscillator_gives_a_number(tmp_path):
    period = 1 / F2M
    time = time_grid(100 * period, period, seed=9)
    decaying = 1e-6 * np.exp(-time / (5 * period)) * np.sin(2 * np.pi * F2M * time)
    columns = {"time": time, "iouti": decaying, "ioutq": np.zeros_like(time)}
    figures = measured("openloop", write_waves(tmp_path / "waves.txt", columns))
    assert names(figures) == ["amp_ua", "amp_ua"]
    assert all(0 <= value < 1e-3 for value in values(figures, "amp_ua"))


def test_openloop_clipped(tmp_path):
    time = time_grid(100 / F2M, 1 / F2M, seed=9)
    clipped = np.clip(sine(time, F2M, 1.5e-6), -1.2e-6, 1.2e-6)
    columns = {"time": time, "iouti": clipped, "ioutq": sine(time, F2M, 0.7e-6, 90)}
    figures = measured("openloop", write_waves(tmp_path / "waves.txt", columns))
    assert values(figures, "amp_ua") == pytest.approx([1.2, 0.7], abs=2e-3)


def test_openloop_still_fails_on_garbled_file(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time iouti ioutq \n 0.0 1e-9 2e-9 \n 1e-9 x 0 \n 2e-9 0 0 \n")
    assert_fails("openloop", path, "not a number")


# FILE AND SIGNAL FAULTS

@pytest.fixture
def good_columns():
    time = time_grid(30 / F2M, 1 / F2M)
    return {"time": time, "iouti": sine(time, F2M, 1e-6), "ioutq": sine(time, F2M, 1e-6, 90),
            "en": enable(time, 0.5 / F2M)}


def test_missing_file(tmp_path):
    assert_fails("osc2m", tmp_path / "absent.txt", "cannot read")


def test_missing_column(tmp_path, good_columns):
    del good_columns["ioutq"]
    assert_fails("osc2m", write_waves(tmp_path / "waves.txt", good_columns), "no column 'ioutq'")


@pytest.mark.parametrize("row, message", [(" 1.0e-6 abc 0.0 ", "not a number"),
                                          (" 1.0e-6 0.0 ", "2 fields"),
                                          (" 1.0e-6 nan 0.0 ", "NaN"),
                                          (" 1.0e-6 1.2.3 0.0 ", "not a number")])
def test_garbled_row(tmp_path, good_columns, row, message):
    del good_columns["en"]
    path = write_waves(tmp_path / "waves.txt", good_columns)
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = row
    path.write_text("\n".join(lines) + "\n")
    assert_fails("osc2m", path, message)


def test_time_backwards(tmp_path, good_columns):
    good_columns["time"] = good_columns["time"].copy()
    good_columns["time"][100] = good_columns["time"][98]
    assert_fails("osc2m", write_waves(tmp_path / "waves.txt", good_columns), "time runs backwards")


def test_scale_per_vector(tmp_path, good_columns):
    columns = {"time": good_columns["time"], "iouti": good_columns["iouti"],
               "time ": good_columns["time"], "ioutq": good_columns["ioutq"]}
    path = write_waves(tmp_path / "waves.txt", columns)
    assert_fails("osc2m", path, "wr_singlescale")


def test_no_header(tmp_path, good_columns):
    path = write_waves(tmp_path / "waves.txt", good_columns)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    assert_fails("osc2m", path, "wr_vecnames")


def test_too_few_cycles(tmp_path):
    time = time_grid(6 / F2M, 1 / F2M)
    columns = {"time": time, "iouti": sine(time, F2M, 1e-6), "ioutq": sine(time, F2M, 1e-6, 90),
               "en": enable(time, 0.5 / F2M)}
    assert_fails("osc2m", write_waves(tmp_path / "waves.txt", columns), "too few cycles")


def test_no_oscillation(tmp_path):
    time = time_grid(30 / F2M, 1 / F2M)
    columns = {"time": time, "iouti": sine(time, F2M, 0.5e-9, 0, 1e-6), "ioutq": sine(time, F2M, 1e-6, 90),
               "en": enable(time, 0.5 / F2M)}
    assert_fails("osc2m", write_waves(tmp_path / "waves.txt", columns), "no oscillation")


def test_default_path_from_signoff_dir(tmp_path, good_columns):
    write_waves(tmp_path / "waves.txt", good_columns)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    code, figures, stderr = run("amp", None, env=environment)
    assert code == 0, stderr
    assert values(figures, "amp_ua") == pytest.approx([1.0, 1.0], abs=2e-3)


def test_no_path_at_all():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert_fails("amp", None, "SIGNOFF_DIR", env=environment)
