import re

from iguana import bench


def currents(text):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^I(\w+) \S+ 0 ([-+0-9.eE]+)$", text, re.MULTILINE)}


# PIN CURRENTS
def test_pin_currents_follow_ratio_and_q_control():
    found = currents(bench.pins(bench.Setting(ratio=0.9, q_control=-0.5)))
    assert found["tp"] == 95e-6 and found["tn"] == 5e-6
    assert found["qp"] == 25e-6 and found["qn"] == 75e-6
    assert found["ib"] == 50e-6


def test_open_pin_draws_nothing():
    found = currents(bench.pins(bench.Setting(q_control=0.5, iqn_on=False)))
    assert found["qp"] == 75e-6 and found["qn"] == 0


def test_ramped_currents_start_at_zero():
    text = bench.pins(bench.Setting(), ramp=1e-6, ramp_currents=True)
    assert "Itp itp 0 pwl(0 0 1e-06 7.5e-05)" in text
    assert "Vdd vdd 0 pwl(0 0 1e-06 {vdd})" in text


# LABELS
def test_labels_tell_open_pins_apart():
    labels = {bench.Setting(iqp_on=False).label, bench.Setting(iqn_on=False).label,
              bench.Setting().label, bench.Setting(itune_on=False).label}
    assert len(labels) == 4


def test_label_tells_range_and_sign():
    assert bench.Setting(ratio=0.1, q_control=-1, low_range=True).label == "low_x+0.100_u-1.000"
    assert bench.Setting(ratio=-0.1).label != bench.Setting(ratio=0.1).label
