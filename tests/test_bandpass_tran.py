import importlib.util
import re
from pathlib import Path

import pytest

from iguana import bench

BENCH = Path(__file__).resolve().parents[1] / "benches" / "bandpass_tran.py"


@pytest.fixture(scope="module")
def module():
    spec = importlib.util.spec_from_file_location("bandpass_tran_bench", BENCH)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


def test_tones_follow_the_measured_f0(module):
    grid = 312e6 / 32
    body = module.transient(bench.Setting(ratio=0.5, q_control=-0.88), grid)
    frequencies = sorted({float(value) for value in re.findall(r"sin\(0 \S+ (\S+) ", body)})
    assert frequencies == pytest.approx([11 * grid, 312e6, 97 * grid], rel=1e-9)

    # each tone once on each half, with opposite signs
    amplitudes = [float(value) for value in re.findall(r"sin\(0 (\S+) ", body)]
    assert sorted(amplitudes) == [-0.01] * 3 + [0.01] * 3
    assert re.search(r"^Vp2 inp_s s1p ", body, re.M) and re.search(r"^Vn2 inn_s s1n ", body, re.M)

    stop, saved_from = re.search(r"^tran \S+ (\S+) (\S+)$", body, re.M).groups()
    assert float(stop) == pytest.approx(module.WINDOW_START + 1 / grid, rel=1e-8)
    assert float(saved_from) < module.WINDOW_START


def test_q_control_sets_the_pin_currents(module):
    body = module.transient(bench.Setting(ratio=0.5, q_control=-0.88), 1e7)
    ends = {name: float(value) for name, value in
            re.findall(r"^I(\w+) \S+ 0 pwl\(0 0 \S+ (\S+)\)$", body, re.M)}
    assert ends["qp"] == pytest.approx(bench.IQ * 0.12)
    assert ends["qn"] == pytest.approx(bench.IQ * 1.88)
    assert ends["tp"] == pytest.approx(bench.ITUNE * 1.5)
    assert ends["tn"] == pytest.approx(bench.ITUNE * 0.5)
