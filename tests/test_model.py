import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from iguana import bench, model
from iguana.rawfile import read_raw

K_OVER_Q = 1.380649e-23 / 1.602176634e-19


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    """The Verilog-A blocks compiled into a folder of this session."""
    if shutil.which("openvaf") is None:
        raise RuntimeError("openvaf is not on PATH, so the model cannot be compiled")
    folder = tmp_path_factory.mktemp("osdi")
    for module in model.MODULES:
        source = model.ROOT / "model" / f"{module}.va"
        subprocess.run(["openvaf", str(source), "-o", str(folder / f"{module}.osdi")],
                       check=True, capture_output=True, timeout=120)
    return folder


def simulate(folder, compiled, body, analysis):
    loads = "\n".join(f"pre_osdi {compiled / (module + '.osdi')}" for module in model.MODULES)
    deck = "\n".join(["model test", body, ".control", loads, "set num_threads=1",
                      "set filetype=binary", *analysis, ".endc", ".end", ""])
    (folder / "test.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "test.cir"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    text = result.stdout + result.stderr
    assert result.returncode == 0 and not bench.FAILURES.search(text), text
    return read_raw(folder / "test.raw")


# TRANSCONDUCTOR
def test_cell_follows_tanh_law_with_sign(tmp_path, compiled):
    vt = K_OVER_Q * (27 + 273.15)
    control = 2 * vt * math.atanh(0.5)
    body = "\n".join([
        ".model cell iguana_gm gm_max=0.8m nq=1 fp=1e9 go=0 cout=0 cin=0",
        f"Vc1 vc1 0 {1.5 + control / 2}", f"Vc2 vc2 0 {1.5 - control / 2}",
        "Vip inp 0 dc 0.8 ac 0.5", "Vin inn 0 dc 0.8 ac 0.5 180",
        "Vop outp 0 0.8", "Von outn 0 0.8",
        "Ncell inp inn outp outn vc1 vc2 cell"])
    plot = simulate(tmp_path, compiled, body, ["ac lin 3 1e6 1e9 1e9",
                                               "write test.raw i(vop) i(von)"])[0]
    # the current into outp from the cell leaves the 0 V source at its negative end
    into_outp = plot["i(vop)"]
    assert into_outp[0].real == pytest.approx(-0.4e-3, rel=1e-3)
    assert plot["i(von)"][0].real == pytest.approx(0.4e-3, rel=1e-3)
    assert abs(into_outp[-1]) == pytest.approx(0.4e-3 / math.sqrt(2), rel=1e-2)


def test_cell_outputs_load_with_go_and_cout(tmp_path, compiled):
    body = "\n".join([
        ".model cell iguana_gm gm_max=0.8m go=5u cout=40f cin=12f",
        "Vc1 vc1 0 1.5", "Vc2 vc2 0 1.5", "Vip inp 0 dc 0.8 ac 1", "Vin inn 0 0.8",
        "Vop outp 0 dc 0.8 ac 1", "Von outn 0 0.8", "Ncell inp inn outp outn vc1 vc2 cell"])
    plot = simulate(tmp_path, compiled, body, ["ac lin 1 1e8 1e8", "write test.raw i(vop) i(vip)"])[0]
    frequency = plot.scale.real
    # equal control voltages steer nothing, so only the loads draw current
    output = -plot["i(vop)"]
    assert output[0].real == pytest.approx(5e-6, rel=1e-3)
    assert output[0].imag == pytest.approx(2 * math.pi * frequency[0] * 40e-15, rel=1e-3)
    assert (-plot["i(vip)"][0]).imag == pytest.approx(2 * math.pi * frequency[0] * 12e-15, rel=1e-3)


# PREDISTORTION
def test_predistortion_gives_vt_log_ratio_and_offset(tmp_path, compiled):
    vt = K_OVER_Q * (27 + 273.15)
    body = "\n".join([
        ".model pd iguana_predist n_pd=1.02 vos=3m vbe0=0.8 veref=0.7",
        "Vdd vdd 0 3.3", "I1 itp 0 90u", "I2 itn 0 10u",
        "Npd itp itn vc1 vc2 vdd vdd vdd pd"])
    plot = simulate(tmp_path, compiled, body, ["op", "write test.raw v(vc1) v(vc2)"])[0]
    difference = plot["v(vc1)"][0].real - plot["v(vc2)"][0].real
    assert difference == pytest.approx(1.02 * vt * math.log(9) + 3e-3, rel=1e-4)
    # the diode of vc2 carries 10 uA, a fifth of the reference
    assert plot["v(vc2)"][0].real == pytest.approx(1.5 + 1.02 * vt * math.log(0.2) - 1.5e-3,
                                                   abs=1e-5)


def test_q_gain_pair_widens_the_q_diode_difference(tmp_path, compiled):
    def difference(g_tail):
        body = "\n".join([
            f".model pf iguana_predist t_same=0.66 t_cross=0.53 g_tail={g_tail} vbe0=0.8 veref=0.7",
            ".model pq iguana_predist share=0.1 i_hold=5u vbe0=0.8 veref=0.7",
            "Vdd vdd 0 3.3", "I1 itp 0 90u", "I2 itn 0 10u", "Iqp iqp 0 50u", "Iqn iqn 0 50u",
            "Npf itp itn vcf1 vcf2 vcq1 vcq2 vdd pf", "Npq iqp iqn vcq1 vcq2 vdd vdd vdd pq"])
        plot = simulate(tmp_path, compiled, body, ["op", "write test.raw v(vcq1) v(vcq2)"])[0]
        return plot["v(vcq1)"][0].real - plot["v(vcq2)"][0].real

    vt = K_OVER_Q * (27 + 273.15)
    feed1, feed2 = 5e-6 + 5e-6 + 0.66 * 90e-6 + 0.53 * 10e-6, 5e-6 + 5e-6 + 0.53 * 90e-6 + 0.66 * 10e-6
    assert difference(0.0) == pytest.approx(vt * math.log(feed1 / feed2), rel=1e-4)
    assert difference(0.48) > 1.5 * difference(0.0)


# CAPACITOR BANK
@pytest.mark.parametrize("low_range", [False, True])
def test_capacitor_bank_switches_with_range(tmp_path, compiled, low_range):
    level = 3.3 if low_range else 0.0
    body = "\n".join([
        ".model bank iguana_capbank cfix=70f rlead=2.6k csw=400f rsw=100 coff=20f",
        "Vdd vdd 0 3.3", f"Vr range 0 {level}", "Vxp xp 0 dc 0.8 ac 1", "Vxn xn 0 0.8",
        "Nbank xp xn range vdd bank"])
    plot = simulate(tmp_path, compiled, body, ["ac lin 1 1e6 1e6", "write test.raw i(vxp)"])[0]
    capacitance = (-plot["i(vxp)"][0]).imag / (2 * math.pi * 1e6)
    assert capacitance == pytest.approx(470e-15 if low_range else 90e-15, rel=1e-3)


# BUFFER
def test_buffer_gain_and_level(tmp_path, compiled):
    body = "\n".join([
        ".model follower iguana_buffer av=0.85 vshift=1.1 rout=300 cout_b=0 cin_b=50f",
        "Vip inp 0 dc 0.8 ac 1", "Vin inn 0 0.8", "Nbuf inp inn outp outn follower",
        "Rlp outp 0 1e12", "Rln outn 0 1e12"])
    plot = simulate(tmp_path, compiled, body, ["ac lin 1 1e6 1e6", "write test.raw v(outp)"])[0]
    assert plot["v(outp)"][0].real == pytest.approx(0.85, rel=1e-4)
    plot = simulate(tmp_path, compiled, body, ["op", "write test.raw v(outp)"])[0]
    assert plot["v(outp)"][0].real == pytest.approx(0.85 * 0.8 + 1.1, rel=1e-4)


# SENSE LOADS
def test_offset_loop_load_has_its_series_branches(tmp_path, compiled):
    body = "\n".join([
        ".model load iguana_offset_loop g_ofs=1u c_ofs=6f c_ofs1=10f r_ofs1=600k c_ofs2=8f r_ofs2=90k",
        "Vxp xp 0 dc 0.8 ac 1", "Vxn xn 0 0.8", "Nload xp xn load"])
    plot = simulate(tmp_path, compiled, body, ["ac dec 5 1e6 1e9", "write test.raw i(vxp)"])[0]
    frequency = plot.scale.real
    w = 2 * np.pi * frequency
    expected = (1e-6 + 1j * w * 6e-15 + 1j * w * 10e-15 / (1 + 1j * w * 10e-15 * 600e3)
                + 1j * w * 8e-15 / (1 + 1j * w * 8e-15 * 90e3))
    assert np.allclose(-plot["i(vxp)"], expected, rtol=1e-4)


def test_cmfb_holds_the_common_mode_and_loads_the_difference(tmp_path, compiled):
    body = "\n".join([
        ".model sense iguana_cmfb gs=1u cs=20f cs1=10f rs1=500k cs2=0 rs2=1e5",
        "Vr vref 0 0.85", "Ixp 0 xp 1u", "Ixn 0 xn 1u", "Cxp xp 0 1p", "Cxn xn 0 1p",
        "Nsense xp xn vref sense"])
    plot = simulate(tmp_path, compiled, body, ["op", "write test.raw v(xp) v(xn)"])[0]
    # 1 uA into each side against 1 mS of common-mode hold
    assert plot["v(xp)"][0].real == pytest.approx(0.851, abs=1e-6)
    assert plot["v(xn)"][0].real == pytest.approx(0.851, abs=1e-6)


# PARAMETER FILE
def test_parameter_file_refuses_a_missing_or_bad_value():
    names = model.required()
    parameters = {name: 1.0 for name in names}
    assert model.parameter_lines(parameters).count(".param") == len(names)
    del parameters[names[0]]
    with pytest.raises(model.ModelError, match=names[0]):
        model.parameter_lines(parameters)
    parameters[names[0]] = float("nan")
    with pytest.raises(model.ModelError):
        model.parameter_lines(parameters)


def test_wire_loads_read_from_the_top():
    loads = model.wire_loads(bench.TOP.read_text())
    assert loads == {"cw_x1": pytest.approx(10e-15), "cw_x2": pytest.approx(20e-15)}
    with pytest.raises(model.ModelError):
        model.wire_loads("CWX1P x1p vss 10f\nCWX1N x1n vss 12f\n")
    assert model.value("2.6k") == pytest.approx(2600) and model.value("10f") == pytest.approx(1e-14)
    with pytest.raises(model.ModelError):
        model.value("ten")


# WHOLE MODEL
IDEAL = dict(vref=0.85, gm_max=0.6e-3, nq=1, c3=0, fp=1e13, go=0, cout=50e-15, gin=0, cin=12e-15,
             ibase=0, n_pd=1, vos_pd=0, vbe0=0.8, veref=0.7, t_same=0.66, t_cross=0.53,
             g_tail=0.48, share=0.1, i_hold=5e-6, vos_q=0, gs=0, cs=20e-15, cs1=0, rs1=1e6, cs2=0,
             rs2=1e5, c_ofs=3e-15, g_ofs=0, c_ofs1=0, r_ofs1=1e6, c_ofs2=0, r_ofs2=1e5,
             cb1_cfix=73e-15, cb1_rlead=1, cb1_csw=400e-15, cb1_rsw=1, cb1_coff=20e-15,
             cb2_cfix=42e-15, cb2_rlead=1, cb2_csw=400e-15, cb2_rsw=1, cb2_coff=20e-15,
             av=0.85, vshift=1.2, rout=1, cout_b=0, gin_b=0, cin_b=54e-15, cw_x1=10e-15,
             cw_x2=20e-15)


@pytest.mark.parametrize("ratio", [0.5, 0.9])
def test_model_biquad_meets_the_gm_c_law(tmp_path, compiled, ratio):
    p = IDEAL
    x1 = p["cb1_cfix"] + p["cb1_coff"] + p["cout"] + p["cin"] + p["cs"] + p["c_ofs"] + p["cw_x1"]
    x2 = (p["cb2_cfix"] + p["cb2_coff"] + 4 * p["cout"] + 3 * p["cin"] + p["cs"] + p["c_ofs"]
          + p["cw_x2"] + p["cin_b"])
    # the differential state of a node with C to ground on each side has C/2
    expected = 2 * p["gm_max"] * ratio / math.sqrt(x1 * x2) / (2 * math.pi)
    biquad = model.ModelBiquad(tmp_path, IDEAL, 27, 3.3, osdi=compiled)
    point = biquad.measure(bench.Setting(ratio=ratio, q_control=-0.5))
    assert point.f0 == pytest.approx(expected, rel=5e-3)
    assert point.q > 0


def test_model_biquad_low_range_adds_the_switched_capacitors(tmp_path, compiled):
    high = model.ModelBiquad(tmp_path / "high", IDEAL, 27, 3.3, osdi=compiled)
    low = model.ModelBiquad(tmp_path / "low", IDEAL, 27, 3.3, osdi=compiled)
    ratio = (high.measure(bench.Setting(ratio=0.9)).f0
             / low.measure(bench.Setting(ratio=0.9, low_range=True)).f0)
    # csw in series with the closed switch replaces coff on both nodes
    extra = IDEAL["cb1_csw"] - IDEAL["cb1_coff"]
    x1, x2 = 188e-15, 395e-15
    assert ratio == pytest.approx(math.sqrt((x1 + extra) * (x2 + extra) / (x1 * x2)), rel=5e-3)
