import copy
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from benches.core_cmfb import CM_TOLERANCE, CoreBenchError, range_margins
from iguana.rawfile import RawFileError, read_raw
import casefiles

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "core_cmfb.py"
CLEAN_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def case_plots():
    return read_raw(casefiles.CASES / "core_loop.raw")


def loop_answer(load_capacitance):
    """Phase margin and crossover of the loop in core_loop.cir, from its element values."""
    def loop(w):
        first = 1e-3 / (1 / 100e3 + 1j * w * 120e-12)
        second = 1e-3 / (1 / 20e3 + 1 / 10e3 + 1j * w * (load_capacitance + 0.5e-12))
        return first * second

    w = brentq(lambda w: abs(loop(w)) - 1, 1e3, 1e10)
    return 180 + math.degrees(np.angle(loop(w))), w / (2 * math.pi)


def run_bench(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


@pytest.fixture
def bench_folder(tmp_path):
    shutil.copy(casefiles.CASES / "core_loop.raw", tmp_path / "core_cmfb.raw")
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    return tmp_path


# KNOWN ANSWERS
def test_each_range_reads_its_own_loop():
    results = range_margins(case_plots())
    assert [band for band, *_ in results] == ["high", "low"]
    for (band, common, reference, result), load in zip(results, (1e-12, 4e-12)):
        margin, crossing = loop_answer(load)
        assert result.decided
        assert result.phase_margin == pytest.approx(margin, abs=0.2)
        assert result.unity_gain_frequency == pytest.approx(crossing, rel=0.01)
        assert result.dc_db == pytest.approx(20 * math.log10(1e-3 * 100e3 * 1e-3 * 20e3 / 3), abs=0.01)
        assert common == pytest.approx(0.905)
        assert reference == pytest.approx(0.91)

    # The two loads differ by some 20 degrees, so a swap of the ranges shows.
    assert results[0][3].phase_margin - results[1][3].phase_margin > 15


def test_bench_prints_every_range(bench_folder):
    result = run_bench(bench_folder)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    printed = [float(line.split("=")[1]) for line in lines if line.startswith("pm_deg =")]
    assert printed == pytest.approx([loop_answer(1e-12)[0], loop_answer(4e-12)[0]], abs=0.2)
    assert any(line.startswith("high_ugf_mhz =") for line in lines)
    assert any(line.startswith("low_ugf_mhz =") for line in lines)


# OPERATING POINT
@pytest.mark.parametrize("shift", [CM_TOLERANCE + 0.005, -CM_TOLERANCE - 0.005])
def test_common_mode_off_the_reference_fails(shift):
    plots = copy.deepcopy(case_plots())
    for node in ("v(x1p)", "v(x1n)"):
        plots[3].vectors[node] = plots[3].vectors[node] + shift
    with pytest.raises(CoreBenchError, match="low range: X1 sits"):
        range_margins(plots)


@pytest.mark.parametrize("node", ["v(x1p)", "v(x1n)"])
def test_split_x1_fails(node):
    plots = copy.deepcopy(case_plots())
    plots[0].vectors[node] = plots[0].vectors[node] + 0.002
    with pytest.raises(CoreBenchError, match="high range: x1p"):
        range_margins(plots)


# MISSING OR GARBLED INPUT
def test_missing_plot_fails():
    with pytest.raises(CoreBenchError, match="5 plots"):
        range_margins(case_plots()[:-1])


def test_plots_out_of_order_fail():
    plots = case_plots()
    with pytest.raises(CoreBenchError, match="expected an operating point"):
        range_margins(plots[1:] + plots[:1])


def test_missing_probe_vector_fails():
    plots = copy.deepcopy(case_plots())
    del plots[2].vectors["i(vprobe)"]
    with pytest.raises(KeyError):
        range_margins(plots)


def test_transient_operating_point_fails(bench_folder):
    (bench_folder / "run.log").write_text(CLEAN_LOG + "Note: Transient op started\n")
    result = run_bench(bench_folder)
    assert result.returncode == 1
    assert "transient op" in result.stderr.lower()
    assert "pm_deg" not in result.stdout


def test_missing_log_fails(bench_folder):
    (bench_folder / "run.log").unlink()
    result = run_bench(bench_folder)
    assert result.returncode == 1
    assert "no run.log" in result.stderr


def test_missing_raw_fails(bench_folder):
    (bench_folder / "core_cmfb.raw").unlink()
    result = run_bench(bench_folder)
    assert result.returncode == 1
    assert "pm_deg" not in result.stdout


def test_truncated_raw_fails(bench_folder):
    raw = bench_folder / "core_cmfb.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(RawFileError):
        read_raw(raw)
    assert run_bench(bench_folder).returncode == 1
