import math
from types import SimpleNamespace

import numpy as np
import pytest

from iguana import blocks
from iguana.bench import TOP, BenchError
from iguana.blocks import FitError

VT = blocks.thermal_voltage(27)
FREQUENCY = np.logspace(6, math.log10(2e9), 67)


def pole_response(gain, pole, frequency=FREQUENCY):
    return gain / (1 + 1j * frequency / pole)


# READINGS
def test_thermal_voltage():
    assert VT == pytest.approx(25.865e-3, rel=1e-4)
    assert blocks.thermal_voltage(-20) / VT == pytest.approx(253.15 / 300.15)


def test_shunt_reads_conductance_and_capacitance():
    admittance = 2e-6 + 2j * np.pi * FREQUENCY * 15e-15
    conductance, capacitance = blocks.shunt(FREQUENCY, admittance)
    assert conductance == pytest.approx(2e-6)
    assert capacitance == pytest.approx(15e-15)


def test_reading_outside_the_sweep_fails():
    with pytest.raises(FitError, match="outside"):
        blocks.at_frequency(FREQUENCY, np.ones(FREQUENCY.size), 5e9)


def test_capacitance_spread_order():
    rising = 2j * np.pi * FREQUENCY * np.linspace(10e-15, 20e-15, FREQUENCY.size)
    low, high = blocks.capacitance_spread(FREQUENCY, rising)
    assert low < high
    assert low == pytest.approx(np.interp(10e6, FREQUENCY, np.linspace(10e-15, 20e-15, FREQUENCY.size)),
                                rel=0.02)
    falling_low, falling_high = blocks.capacitance_spread(FREQUENCY, rising[::-1])
    assert falling_low < falling_high


def test_corner_frequency_of_one_pole():
    frequency = np.logspace(6, 10.3, 300)
    assert blocks.corner_frequency(frequency, pole_response(0.98, 1.07e9, frequency)) == \
        pytest.approx(1.07e9, rel=2e-3)


def test_corner_frequency_without_a_corner_fails():
    with pytest.raises(FitError, match="never falls"):
        blocks.corner_frequency(FREQUENCY, pole_response(1, 1e12))


# SINGLE POLE
@pytest.mark.parametrize("pole", [3.44e9, 1.2e9, 8e9])
def test_pole_returned(pole):
    fit = blocks.fit_pole(FREQUENCY, pole_response(0.28e-3, pole))
    assert fit.pole == pytest.approx(pole, rel=1e-4)
    assert fit.gain == pytest.approx(0.28e-3, rel=1e-6)
    assert fit.miss < 1e-6


def test_pole_factor_of_two_caught():
    fit = blocks.fit_pole(FREQUENCY, pole_response(0.28e-3, 3e9))
    assert abs(fit.pole / 1.5e9 - 1) > 0.5
    assert abs(fit.pole / 6e9 - 1) > 0.4


def test_pole_sign_kept():
    fit = blocks.fit_pole(FREQUENCY, pole_response(-0.28e-3, 3e9))
    assert fit.gain == pytest.approx(-0.28e-3, rel=1e-6)
    assert fit.pole == pytest.approx(3e9, rel=1e-4)


def test_pole_without_lag_fails():
    with pytest.raises(FitError):
        blocks.fit_pole(FREQUENCY, np.full(FREQUENCY.size, 0.28e-3 + 0j))


def test_pole_over_its_bound_refused():
    two = pole_response(0.28e-3, 1e9) / (1 + 1j * FREQUENCY / 1.5e9)
    with pytest.raises(FitError, match="over its bound"):
        blocks.fit_pole(FREQUENCY, two)


@pytest.mark.parametrize("frequency, gm", [
    (FREQUENCY[:3], pole_response(1e-3, 3e9)[:3]),
    (FREQUENCY, pole_response(1e-3, 3e9)[:-1]),
    (FREQUENCY[::-1], pole_response(1e-3, 3e9)),
    (FREQUENCY, np.where(FREQUENCY > 1e9, np.nan, pole_response(1e-3, 3e9))),
    (FREQUENCY, ["garbled"] * FREQUENCY.size),
])
def test_pole_garbled_input_fails(frequency, gm):
    with pytest.raises(FitError):
        blocks.fit_pole(frequency, gm)


# TANH LAW
DIFFERENCE = np.array([5.7e-3, 17.5e-3, 30.9e-3, 48.5e-3, 81.2e-3])


def tanh_law(gm_max, nq, difference=DIFFERENCE):
    return gm_max * np.tanh(difference / (2 * nq * VT))


@pytest.mark.parametrize("gm_max, nq", [(0.3335e-3, 1.268), (0.6e-3, 1.0), (0.2e-3, 0.85)])
def test_tanh_returns_gm_max_and_nq(gm_max, nq):
    fit = blocks.fit_tanh(DIFFERENCE, tanh_law(gm_max, nq), VT)
    assert fit.gm_max == pytest.approx(gm_max, rel=1e-5)
    assert fit.nq == pytest.approx(nq, rel=1e-5)


def test_tanh_factor_of_two_caught():
    fit = blocks.fit_tanh(DIFFERENCE, tanh_law(0.3e-3, 2.0), VT)
    assert abs(fit.nq - 1.0) > 0.5
    assert abs(fit.gm_max / 0.3e-3 - 1) < 1e-4


def test_tanh_swapped_sign_fails():
    with pytest.raises(FitError, match="positive"):
        blocks.fit_tanh(DIFFERENCE, -tanh_law(0.3e-3, 1.2), VT)


def test_tanh_over_its_bound_refused():
    bent = tanh_law(0.3e-3, 1.2) * np.array([1, 1, 1.04, 1, 1])
    with pytest.raises(FitError, match="over its bound"):
        blocks.fit_tanh(DIFFERENCE, bent, VT)


@pytest.mark.parametrize("difference, gm", [
    (DIFFERENCE[:2], tanh_law(0.3e-3, 1.2)[:2]),
    (DIFFERENCE, tanh_law(0.3e-3, 1.2)[:4]),
    (DIFFERENCE, np.array([1e-5, np.nan, 1e-4, 2e-4, 3e-4])),
    ("garbled", "input"),
])
def test_tanh_garbled_input_fails(difference, gm):
    with pytest.raises(FitError):
        blocks.fit_tanh(difference, gm, VT)


# CUBIC LAW
VD = np.linspace(-0.3, 0.3, 121)


@pytest.mark.parametrize("gain, c3", [(0.146e-3, -0.417), (0.146e-3, 0.3), (0.5e-3, -1.2)])
def test_cubic_returns_gain_and_c3(gain, c3):
    fit = blocks.fit_cubic(VD, -gain * (VD + c3 * VD**3))
    assert fit.gain == pytest.approx(gain, rel=1e-9)
    assert fit.c3 == pytest.approx(c3, rel=1e-6)
    assert fit.points == 81


def test_cubic_fit_span_only():
    # a fifth-order term past 0.2 V stays out of the fit
    current = -0.146e-3 * (VD + -0.4 * VD**3) - np.where(np.abs(VD) > 0.2001, 1e-3 * VD, 0)
    assert blocks.fit_cubic(VD, current).c3 == pytest.approx(-0.4, rel=1e-6)


def test_cubic_swapped_output_fails():
    with pytest.raises(FitError, match="does not fall"):
        blocks.fit_cubic(VD, 0.146e-3 * VD)


def test_cubic_offset_over_its_bound_refused():
    with pytest.raises(FitError, match="over its bound"):
        blocks.fit_cubic(VD, -0.146e-3 * VD + 0.5e-6)


@pytest.mark.parametrize("vd, current", [
    (VD[:4], -VD[:4]),
    (np.linspace(0.01, 0.2, 20), -np.linspace(0.01, 0.2, 20)),
    (VD, -VD[:-1]),
    (VD, np.where(VD > 0.1, np.inf, -VD)),
])
def test_cubic_garbled_input_fails(vd, current):
    with pytest.raises(FitError):
        blocks.fit_cubic(vd, current)


# PREDISTORTION DIODES
RATIOS = np.array(blocks.DIODE_RATIOS)


def diode_law(n, offset, ratio=RATIOS):
    return n * VT * np.log((1 + ratio) / (1 - ratio)) + offset


@pytest.mark.parametrize("n, offset", [(1.069, 0.0), (1.069, 2e-3), (1.0, -3e-3)])
def test_diode_returns_n_and_offset(n, offset):
    fit = blocks.fit_diode(RATIOS, diode_law(n, offset), VT)
    assert fit.n == pytest.approx(n, rel=1e-9)
    assert fit.offset == pytest.approx(offset, abs=1e-12)


def test_zero_ratio_sign():
    # an offset that lifts vc1 needs I1 < I2 to balance the diodes
    assert blocks.zero_ratio(1.069, 2e-3, VT) == pytest.approx(math.tanh(-2e-3 / (2 * 1.069 * VT)))
    assert blocks.zero_ratio(1.069, 2e-3, VT) < 0 < blocks.zero_ratio(1.069, -2e-3, VT)
    fit = blocks.fit_diode(RATIOS, diode_law(1.069, 2e-3), VT)
    assert blocks.zero_ratio(fit.n, fit.offset, VT) == pytest.approx(-0.0362, abs=2e-4)


def test_diode_swapped_pins_fail():
    with pytest.raises(FitError, match="does not rise"):
        blocks.fit_diode(RATIOS, -diode_law(1.069, 0), VT)


def test_diode_over_its_bound_refused():
    with pytest.raises(FitError, match="over its bound"):
        blocks.fit_diode(RATIOS, diode_law(1.069, 0) + 0.2 * RATIOS**2 * 0.05, VT)


@pytest.mark.parametrize("ratio, difference", [
    (RATIOS[:2], diode_law(1.0, 0)[:2]),
    (np.array([-1.0, -0.5, 0.5, 1.0]), np.zeros(4)),
    (RATIOS, diode_law(1.0, 0)[:-1]),
    (RATIOS, ["x"] * RATIOS.size),
])
def test_diode_garbled_input_fails(ratio, difference):
    with pytest.raises(FitError):
        blocks.fit_diode(ratio, difference, VT)


# Q PREDISTORTION
Q = {"n_pd": 1.069, "vbe0": 0.771, "share": 0.098, "t_same": 0.656, "t_cross": 0.532,
     "g_tail": 0.468, "i_hold": 5e-6, "vos_q": 3.5e-3}


def q_feeds(parameters, ratio, control, difference):
    i1, i2 = 50e-6 * (1 + ratio), 50e-6 * (1 - ratio)
    tail = parameters["g_tail"] * max(i1 - i2, 0)
    ica = tail / (1 + math.exp(difference / VT))
    return (parameters["t_same"] * i1 + parameters["t_cross"] * i2 - ica,
            parameters["t_cross"] * i1 + parameters["t_same"] * i2 - (tail - ica))


def q_points(parameters):
    """Settings, pin currents, feeds and V(vcq1) - V(vcq2) of the Q model over x and u."""
    points = []
    for ratio in (-0.9, -0.5, -0.1, 0.1, 0.5, 0.9):
        for control in blocks.Q_CONTROLS:
            i1, i2 = 50e-6 * (1 + ratio), 50e-6 * (1 - ratio)
            ip, in_ = 50e-6 * (1 + control), 50e-6 * (1 - control)
            difference = blocks.q_difference(parameters, i1, i2, ip, in_, VT)
            feed1, feed2 = q_feeds(parameters, ratio, control, difference)
            points.append(dict(ratio=ratio, i1=i1, i2=i2, ip=ip, in_=in_, feed1=feed1,
                               feed2=feed2, difference=difference))
    return points


def column(points, key, condition=lambda point: True):
    return [point[key] for point in points if condition(point)]


def test_q_difference_solves_its_balance():
    for point in q_points(Q):
        first = Q["i_hold"] + Q["share"] * point["ip"] + point["feed1"]
        second = Q["i_hold"] + Q["share"] * point["in_"] + point["feed2"]
        assert point["difference"] == pytest.approx(
            Q["n_pd"] * VT * math.log(first / second) + Q["vos_q"], abs=1e-8)


def test_q_difference_follows_control_and_offset():
    at = dict(i1=75e-6, i2=25e-6, vt=VT)
    low = blocks.q_difference(Q, ip=0.0, in_=100e-6, **at)
    high = blocks.q_difference(Q, ip=100e-6, in_=0.0, **at)
    assert low < high
    shifted = blocks.q_difference({**Q, "vos_q": Q["vos_q"] + 1e-3}, ip=50e-6, in_=50e-6, **at)
    assert shifted - blocks.q_difference(Q, ip=50e-6, in_=50e-6, **at) > 1e-3


def test_q_pair_gain_grows_with_ratio():
    # the pair divides the diode difference by 1 - 2 It / (Fq1 + Fq2), more at high x
    def slope(ratio):
        at = dict(i1=50e-6 * (1 + ratio), i2=50e-6 * (1 - ratio), vt=VT)
        return (blocks.q_difference(Q, ip=60e-6, in_=40e-6, **at)
                - blocks.q_difference(Q, ip=40e-6, in_=60e-6, **at))
    assert slope(0.9) > 2 * slope(0.1)


@pytest.mark.parametrize("same, cross", [(0.656, 0.532), (0.532, 0.656)])
def test_tracking_returns_both_in_order(same, cross):
    points = q_points({**Q, "t_same": same, "t_cross": cross})
    off = lambda point: point["ratio"] < 0  # noqa: E731
    fit = blocks.fit_tracking(*(column(points, key, off) for key in ("i1", "i2", "feed1", "feed2")))
    assert fit.same == pytest.approx(same, rel=1e-9)
    assert fit.cross == pytest.approx(cross, rel=1e-9)


def test_tracking_refuses_points_with_the_pair_on():
    points = q_points(Q)
    with pytest.raises(FitError, match="pair off"):
        blocks.fit_tracking(*(column(points, key) for key in ("i1", "i2", "feed1", "feed2")))


def test_tracking_over_its_bound_refused():
    with pytest.raises(FitError, match="over its bound"):
        blocks.fit_tracking([5e-6, 25e-6, 45e-6], [95e-6, 75e-6, 55e-6],
                            [53.8e-6, 56.4e-6, 61e-6], [65e-6, 62.5e-6, 60.1e-6])


@pytest.mark.parametrize("gain", [0.468, 0.3])
def test_tail_returns_its_gain(gain):
    points = q_points({**Q, "g_tail": gain})
    on = lambda point: point["ratio"] > 0  # noqa: E731
    fit = blocks.fit_tail(*(column(points, key, on) for key in
                            ("i1", "i2", "feed1", "feed2", "difference")),
                          Q["t_same"], Q["t_cross"], VT)
    assert fit.gain == pytest.approx(gain, rel=1e-9)
    assert fit.split_miss < 1e-9


def test_tail_split_the_wrong_way_refused():
    points = [point for point in q_points(Q) if point["ratio"] > 0]
    swapped = [{**point, "difference": -point["difference"]} for point in points]
    with pytest.raises(FitError, match="split"):
        blocks.fit_tail(*(column(swapped, key) for key in ("i1", "i2", "feed1", "feed2", "difference")),
                        Q["t_same"], Q["t_cross"], VT)


def test_tail_refuses_points_with_the_pair_off():
    points = q_points(Q)
    with pytest.raises(FitError, match="I1 > I2"):
        blocks.fit_tail(*(column(points, key) for key in ("i1", "i2", "feed1", "feed2", "difference")),
                        Q["t_same"], Q["t_cross"], VT)


@pytest.mark.parametrize("share, offset", [(0.098, 3.5e-3), (0.2, -2e-3)])
def test_q_feed_returns_share_and_offset(share, offset):
    parameters = {**Q, "share": share, "vos_q": offset}
    points = q_points(parameters)
    fit = blocks.fit_q_feed((column(points, "ip"), column(points, "in_")),
                            (column(points, "feed1"), column(points, "feed2")),
                            column(points, "difference"), Q["n_pd"], Q["i_hold"], VT)
    assert fit.share == pytest.approx(share, rel=1e-6)
    assert fit.offset == pytest.approx(offset, abs=1e-8)


def test_q_feed_swapped_q_pins_fail():
    points = q_points(Q)
    with pytest.raises(FitError):
        blocks.fit_q_feed((column(points, "in_"), column(points, "ip")),
                          (column(points, "feed1"), column(points, "feed2")),
                          column(points, "difference"), Q["n_pd"], Q["i_hold"], VT)


def test_q_feed_over_its_bound_refused():
    points = q_points(Q)
    difference = np.array(column(points, "difference"))
    difference[3] += 3e-3
    with pytest.raises(FitError, match="over its bound"):
        blocks.fit_q_feed((column(points, "ip"), column(points, "in_")),
                          (column(points, "feed1"), column(points, "feed2")),
                          difference, Q["n_pd"], Q["i_hold"], VT)


def test_q_feed_without_control_fails():
    points = [point for point in q_points(Q) if point["ip"] == 50e-6]
    with pytest.raises(FitError, match="never move"):
        blocks.fit_q_feed((column(points, "ip"), column(points, "in_")),
                          (column(points, "feed1"), column(points, "feed2")),
                          column(points, "difference"), Q["n_pd"], Q["i_hold"], VT)


# CAPACITOR BANK
BANK = dict(cfix=74.1e-15, rlead=2670.0, coff=6.86e-15, csw=406e-15, rsw=143.0)


def bank(cfix, rlead, coff, csw, rsw, frequency=FREQUENCY):
    fixed = blocks.series_admittance(frequency, cfix, rlead)
    return fixed + 2j * np.pi * frequency * coff, fixed + blocks.series_admittance(frequency, csw, rsw)


@pytest.mark.parametrize("values", [BANK, dict(BANK, cfix=42.7e-15), dict(BANK, rlead=1300.0, rsw=300.0)])
def test_capbank_returns_its_elements(values):
    fit = blocks.fit_capbank(FREQUENCY, *bank(**values))
    for name, value in values.items():
        assert getattr(fit, name) == pytest.approx(value, rel=1e-4), name


def test_capbank_factor_of_two_caught():
    fit = blocks.fit_capbank(FREQUENCY, *bank(**dict(BANK, rlead=2 * BANK["rlead"])))
    assert fit.rlead / BANK["rlead"] == pytest.approx(2, rel=1e-4)


def test_capbank_over_its_bound_refused():
    high, low = bank(**BANK)
    with pytest.raises(FitError, match="over its bound"):
        blocks.fit_capbank(FREQUENCY, high / (1 + 1j * FREQUENCY / 3e9), low)


def test_capbank_not_capacitive_fails():
    high, low = bank(**BANK)
    with pytest.raises(FitError, match="capacitive"):
        blocks.fit_capbank(FREQUENCY, -high, low)


@pytest.mark.parametrize("cut", [slice(0, 5), slice(0, -1)])
def test_capbank_short_input_fails(cut):
    high, low = bank(**BANK)
    with pytest.raises(FitError):
        blocks.fit_capbank(FREQUENCY[cut], high[cut], low)


# DECKS
def test_top_instance_renames_nets_only(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("* top\nXcb1 x1p x1n range vdd vss capbank cfix=7u csw=16.4u rlead=10u\n")
    context = SimpleNamespace(top=top)
    line = blocks.top_instance(context, "xcb1", {"x1p": "cb1p", "capbank": "wrong"})
    assert line == "Xcb1 cb1p x1n range vdd 0 capbank cfix=7u csw=16.4u rlead=10u"
    with pytest.raises(BenchError, match="no instance"):
        blocks.top_instance(context, "Xcb3")


def test_every_deck_runs_single_threaded():
    context = SimpleNamespace(top=TOP)
    bodies = [blocks.cell_body(context), blocks.predist_body(context), blocks.cmfb_body(context),
              blocks.offset_loop_body(context), blocks.buffer_body(context),
              blocks.capbank_body(context, 3.3)]
    for body in bodies:
        assert "set num_threads=1" in body
        assert "Xbias ibias vcm eref" in body and " vss " not in body


def test_predist_deck_reads_the_q_feeds_apart():
    body = blocks.predist_body(SimpleNamespace(top=TOP))
    assert "Xpf itp itn vcf1 vcf2 fq1 fq2 eref" in body
    assert "Xbias ibias vcm eref vcasn vcasp vpl vpc vnb vnc vnh vpb qoff vdd 0 bias" in body
    assert body.count(" op\n") + body.count("\nop\n") == len(blocks.predist_settings())


# SENSE LOADS
LOAD_FREQUENCY = np.logspace(6, 9.5, 80)


def test_sense_load_returns_its_branches():
    admittance = blocks.sense_admittance(LOAD_FREQUENCY, 0.7e-6, 25e-15,
                                         ((10e-15, 600e3), (3e-15, 90e3)))
    fit = blocks.fit_sense_load(LOAD_FREQUENCY, admittance)
    assert fit.capacitance == pytest.approx(25e-15, rel=0.02)
    assert fit.conductance == pytest.approx(0.7e-6, rel=0.05)
    (slow_c, slow_r), (fast_c, fast_r) = fit.branches
    assert slow_c * slow_r > fast_c * fast_r
    assert slow_c + fast_c == pytest.approx(13e-15, rel=0.05)
    assert fit.miss < 0.01


def test_sense_load_keeps_a_doubled_capacitance():
    plain = blocks.sense_admittance(LOAD_FREQUENCY, 0.0, 20e-15, ((10e-15, 500e3),))
    doubled = blocks.fit_sense_load(LOAD_FREQUENCY, 2 * plain)
    assert doubled.capacitance == pytest.approx(40e-15, rel=0.02)


def test_sense_load_refuses_an_inductive_or_short_sweep():
    admittance = blocks.sense_admittance(LOAD_FREQUENCY, 0.0, 20e-15, ())
    with pytest.raises(blocks.FitError):
        blocks.fit_sense_load(LOAD_FREQUENCY, -admittance)
    with pytest.raises(blocks.FitError):
        blocks.fit_sense_load(LOAD_FREQUENCY[:5], admittance[:5])


def test_sense_load_refuses_a_response_it_cannot_follow():
    # a capacitance that rises with frequency is no R-C ladder
    w = 2 * np.pi * LOAD_FREQUENCY
    rising = 1j * w * 20e-15 * (1 + LOAD_FREQUENCY / 1e8)
    with pytest.raises(blocks.FitError, match="sense load"):
        blocks.fit_sense_load(LOAD_FREQUENCY, rising)
