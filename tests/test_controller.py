import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from yamquad.measure import Waves, logic_edges

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EDGE = re.compile(r"^(hold|rsel0|rsel1) ([01]) ([0-9.]+)$")
SIGNALS = ("hold", "rsel0", "rsel1")
TOLERANCE_NS = 10      # bridge, inverters and clock edges


def rtl_edges(tmp_path):
    image = tmp_path / "ctrl_bridge_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "yq_ctrl.sv"),
                    str(CASES / "ctrl_bridge_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    edges = {(name, level): [] for name in SIGNALS for level in (0, 1)}
    for line in result.stdout.splitlines():
        match = EDGE.match(line)
        if match and float(match.group(3)) > 0:
            edges[(match.group(1), int(match.group(2)))].append(float(match.group(3)))
    return edges


def cosim_edges(tmp_path, step):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert kit.is_file(), f"no kit library at {kit}"
    assert (ROOT / "build" / "cosim" / "yq_ctrl_cosim.inc").is_file(), "run make cosim first"
    waves = tmp_path / f"ctrl_{step}.txt"
    deck = (CASES / "ctrl_bridge.sp").read_text()
    deck = (deck.replace("MAXSTEP", step).replace("CORNERLIB", str(kit))
            .replace("ROOT", str(ROOT)).replace("WAVES", str(waves)))
    path = tmp_path / f"ctrl_{step}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    data = Waves(waves)
    edges = {}
    for name in SIGNALS:
        rising, falling = logic_edges(data.time(), data.column(name), name, 1.8)
        edges[(name, 1)] = list(rising * 1e9)
        edges[(name, 0)] = list(falling * 1e9)
    return edges


@pytest.fixture(scope="module")
def expected(tmp_path_factory):
    edges = rtl_edges(tmp_path_factory.mktemp("rtl"))
    # the sequence itself: EN comes before the synchronizers are full, so HOLD drops and RSEL0
    # rises on the first clock that holds the sampled pins; then HOLD rises for the two open clocks
    assert edges[("hold", 0)] == pytest.approx([5252.5, 15252.5])
    assert edges[("rsel0", 1)] == pytest.approx([5252.5])
    assert edges[("hold", 1)] == pytest.approx([13252.5])
    assert edges[("rsel1", 1)] == pytest.approx([15252.5])
    return edges


@pytest.mark.parametrize("step", ["1n", "5n"])
def test_cosim_edges_match_rtl(expected, tmp_path, step):
    """The co-simulated controller changes its pins at the RTL's clock counts at either time step."""
    found = cosim_edges(tmp_path, step)
    for key, times in expected.items():
        assert len(found[key]) == len(times), f"{key}: {found[key]} against {times}"
        assert np.allclose(found[key], times, atol=TOLERANCE_NS), f"{key}: {found[key]} against {times}"
