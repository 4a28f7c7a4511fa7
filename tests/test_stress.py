import math

import numpy as np
import pytest

from iguana import stress, swing
from iguana.rawfile import Plot, read_plot
import casefiles

CASES = casefiles.CASES
DECK = CASES / "stress.cir"
INSTANCE = "Xdut c g 0 pair"


def case_plot():
    return read_plot(CASES / "stress_tran.raw")


def netlist(text):
    return [("synthetic.spice", text)]


# FLATTENING
def test_hierarchy_is_flattened():
    devices = stress.flatten([DECK], INSTANCE)
    by_name = {device.name: device for device in devices}
    assert sorted(by_name) == ["xdut.xa.xm1", "xdut.xa.xq1", "xdut.xb.xm1", "xdut.xb.xq1"]
    assert by_name["xdut.xb.xq1"].nets == ("c", "xdut.xb.b", "xdut.xb.e")
    assert by_name["xdut.xa.xm1"].nets == ("xdut.xa.dm", "xdut.xa.gi", "0", "0")
    assert by_name["xdut.xa.xq1"].is_npn and not by_name["xdut.xa.xm1"].is_npn
    assert stress.stress_nets(devices) == ["c", "xdut.xa.b", "xdut.xa.dm", "xdut.xa.e",
                                           "xdut.xa.gi", "xdut.xb.b", "xdut.xb.dm",
                                           "xdut.xb.e", "xdut.xb.gi"]


def test_ports_map_through_two_levels():
    text = """
.subckt inner a b vss
XM1 a b mid vss sg13_lv_pmos w={ 2 * 0.5u } l=0.13u
.ends
.subckt outer p q vss
Xi q p vss inner
.ends
"""
    devices = stress.flatten(netlist(text), "Xtop n1 n2 0 outer")
    expected = stress.Device("xtop.xi.xm1", "sg13_lv_pmos", ("n2", "n1", "xtop.xi.mid", "0"))
    assert devices == [expected]


def test_save_cards_list_every_net_once():
    devices = stress.flatten([DECK], INSTANCE)
    cards = stress.save_cards(devices, ["v(extra)"]).splitlines()
    saved = [word for card in cards for word in card.split()[1:]]
    assert all(card.startswith(".save ") for card in cards)
    assert len(saved) == len(set(saved)) == 10
    assert "v(0)" not in saved and "v(extra)" in saved


# PLANTED OVER-VOLTAGES
def test_planted_peaks_are_found():
    found = stress.peaks(stress.flatten([DECK], INSTANCE), case_plot(), "case")
    vce, vbe, vlv = found["vce"], found["vbe_reverse"], found["vlv"]
    assert (vce.device, vce.terminals, vce.run) == ("xdut.xb.xq1", "ce", "case")
    assert vce.value == pytest.approx(1.3, abs=1e-6)
    assert vce.time == pytest.approx(0.6e-6, rel=1e-6)
    assert vbe.device == "xdut.xa.xq1" and vbe.value == pytest.approx(1.8, abs=1e-6)
    assert (vlv.device, vlv.terminals) == ("xdut.xa.xm1", "dg")
    assert vlv.value == pytest.approx(1.9, abs=1e-6)
    assert vlv.time == pytest.approx(1.3e-6, rel=1e-6)


def test_reverse_vce_is_not_taken_as_peak():
    # xdut.xa.xq1 reaches VCE = -1.5 V, larger in magnitude than the planted 1.3 V
    found = stress.peaks(stress.flatten([DECK], INSTANCE), case_plot())
    assert found["vce"].value < 1.4


def test_highest_over_runs_in_both_orders():
    low = {"vce": stress.Peak(1.1, "a", "ce", 0.0, "first"), "vlv": None}
    high = {"vce": stress.Peak(1.4, "b", "ce", 1e-6, "second"),
            "vlv": stress.Peak(0.9, "c", "gs", 0.0, "second")}
    for order in ([low, high], [high, low]):
        result = stress.highest(order)
        assert result["vce"].device == "b" and result["vlv"].device == "c"


# BROKEN INPUTS
def test_missing_device_net_fails():
    text = ".subckt cell a b vss\nXM1 a b vss sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    with pytest.raises(stress.StressError, match="has 3 nets"):
        stress.flatten(netlist(text), "Xc n1 n2 0 cell")


def test_missing_vector_fails():
    plot = case_plot()
    del plot.vectors["v(xdut.xa.gi)"]
    with pytest.raises(stress.StressError, match="xdut.xa.gi"):
        stress.peaks(stress.flatten([DECK], INSTANCE), plot)


def test_short_vector_fails():
    plot = case_plot()
    plot.vectors["v(xdut.xb.e)"] = plot.vectors["v(xdut.xb.e)"][:-1]
    with pytest.raises(stress.StressError, match="points"):
        stress.peaks(stress.flatten([DECK], INSTANCE), plot)


def test_ac_plot_fails():
    plot = Plot("ac", "", "AC Analysis", "complex",
                {"frequency": np.array([1.0, 2.0]), "v(c)": np.array([1j, 2j])})
    devices = [stress.Device("x1", "npn13g2", ("c", "0", "0"))]
    with pytest.raises(stress.StressError, match="complex"):
        stress.peaks(devices, plot)


@pytest.mark.parametrize("text, instance, message", [
    (".subckt cell a vss\nXQ1 a a vss vss bogus_device\n.ends\n", "Xc n1 0 cell", "bogus_device"),
    (".subckt cell a vss\nXQ1 a a vss vss npn13G2\n.ends\n", "Xc n1 n2 0 cell", "ports"),
    (".subckt cell a vss\nXQ1 a a vss vss npn13G2\n", "Xc n1 0 cell", "no .ends"),
    (".subckt cell a vss\nXR1 a vss vss rppd w=1u l=2u\n.ends\n", "Xc n1 0 cell", "no npn13G2"),
])
def test_broken_netlists_fail(text, instance, message):
    with pytest.raises(stress.StressError, match=message):
        stress.flatten(netlist(text), instance)


def test_unreadable_netlist_fails(tmp_path):
    with pytest.raises(stress.StressError, match="cannot read"):
        stress.flatten([tmp_path / "missing.spice"], INSTANCE)


# TONE PLAN
def test_tone_plan_known_answer():
    # tau = 2 / (pi 100 MHz) = 6.37 ns, so 7 tau is 4.46 periods and rounds up to 5
    plan = swing.tone_plan(100e6, 2.0, periods=5, points=200)
    assert plan.stop == pytest.approx(100e-9)
    assert plan.step == pytest.approx(50e-12)
    assert plan.periods == 5
    assert swing.tone_plan(100e6, -2.0).stop == pytest.approx(plan.stop)
    assert swing.tone_plan(200e6, 2.0).stop == pytest.approx(50e-9)
    assert swing.tone_plan(100e6, 4.0).stop == pytest.approx(14e-8)


@pytest.mark.parametrize("f0, q", [(0, 2), (-1e6, 2), (1e6, 0), (1e6, math.nan)])
def test_tone_plan_rejects_bad_input(f0, q):
    with pytest.raises(swing.SwingError):
        swing.tone_plan(f0, q)


# Q SEARCH
def linear_q(control, slope=2.0):
    # 1/Q rises by `slope` per unit of control from 0.4 at -1 (Q = 2.5)
    return 1 / (0.4 + slope * (control + 1))


def test_next_control_lands_on_the_target():
    trials = [swing.Trial(u, linear_q(u)) for u in (-1.0, -0.5, 0.0, 1.0)]
    assert swing.next_control(trials, 2.0) == pytest.approx(-0.95)
    steep = [swing.Trial(u, linear_q(u, 4.0)) for u in (1.0, -1.0, -0.5)]
    assert swing.next_control(steep, 2.0) == pytest.approx(-0.975)


def test_next_control_across_the_stability_edge():
    # 1/Q passes zero at u = -0.8 and Q flips sign there, the target sits at u = -0.7
    trials = [swing.Trial(u, 1 / (5 * (u + 0.8))) for u in (-1.0, -0.5)]
    assert swing.next_control(trials, 2.0) == pytest.approx(-0.7)


def test_unreachable_target_gives_the_closest():
    trials = [swing.Trial(u, linear_q(u)) for u in (-1.0, 0.0, 1.0)]
    assert swing.next_control(trials, 3.0) is None
    assert swing.closest(trials, 3.0).control == -1.0
    failed = [swing.Trial(-1.0, math.nan), swing.Trial(1.0, 0.2)]
    assert swing.closest(failed, 2.0).control == 1.0
    with pytest.raises(swing.SwingError):
        swing.closest([swing.Trial(0.0, math.nan)], 2.0)


# LATE PINS
PINS = "Iib ibias 0 5e-05\nItp itp 0 9.5e-05\nItn itn 0 5e-06\nVdd vdd 0 {vdd}"


def test_late_sources_are_rewritten():
    lines = swing.switch_late(PINS, ["Itp", "Itn"], 3e-6, 10e-9).splitlines()
    assert lines[0] == "Iib ibias 0 5e-05"
    assert lines[1] == "Itp itp 0 pwl(0 0 3e-06 0 3.01e-06 9.5e-05)"
    assert lines[2] == "Itn itn 0 pwl(0 0 3e-06 0 3.01e-06 5e-06)"
    assert lines[3] == "Vdd vdd 0 {vdd}"


def test_late_source_must_exist_and_be_plain():
    with pytest.raises(swing.SwingError, match="iqp"):
        swing.switch_late(PINS, ["Iqp"], 3e-6, 10e-9)
    with pytest.raises(swing.SwingError, match="plain DC"):
        swing.switch_late(PINS, ["Vdd"], 3e-6, 10e-9)


def test_pin_loads_follow_the_late_sources():
    pins = swing.switch_late(PINS, ["Itp", "Itn"], 3e-6, 10e-9)
    lines = swing.source_loads(pins, ["Itp", "Itn"], 3e-6, 10e-9, 0.5e-12, 10e6).splitlines()
    assert lines[0] == "Cib_pin ibias 0 5e-13"
    assert lines[1] == "Rib_out ibias 0 1e+07"
    assert lines[2] == "Ctp_pin itp 0 5e-13"
    assert lines[3] == "Vtp_on tp_on 0 pwl(0 0 3e-06 0 3.01e-06 1)"
    assert lines[4] == "Btp_out itp 0 i=v(itp)*v(tp_on)/1e+07"
    assert lines[7] == "Btn_out itn 0 i=v(itn)*v(tn_on)/1e+07"
    assert len(lines) == 8


def test_pin_loads_need_their_late_source():
    with pytest.raises(swing.SwingError, match="iqp"):
        swing.source_loads(PINS, ["Iqp"], 3e-6, 10e-9, 0.5e-12, 10e6)
