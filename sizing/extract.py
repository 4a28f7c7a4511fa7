#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tempfile
import time

import numpy as np

# KIT
PDK_ROOT = os.environ.get("PDK_ROOT")
if not PDK_ROOT:
    sys.exit("extract.py: PDK_ROOT is not set")
MODEL_DIR = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
PSP_OSDI = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "osdi", "psp103.osdi")

SIZING_DIR = os.path.dirname(os.path.abspath(__file__))
MAX_PROCESSES = 3

# MOS SWEEP
MOS_WIDTH = 10.0  # um, total
MOS_FINGERS = 8  # 1.25 um per finger
MOS_CAP_FREQUENCY = 1e6
VGS_STEP = 0.025

MOS_DEVICES = {
    "sg13_lv_nmos": {"polarity": 1, "lengths": [0.13, 0.18, 0.26, 0.5, 1.0], "vds": [0.6, 0.3], "vgs_max": 1.2},
    "sg13_lv_pmos": {"polarity": -1, "lengths": [0.13, 0.18, 0.26, 0.5, 1.0], "vds": [0.6, 0.3], "vgs_max": 1.2},
    "sg13_hv_nmos": {"polarity": 1, "lengths": [0.45, 0.6, 1.0, 2.0], "vds": [1.0, 0.4], "vgs_max": 2.5},
    "sg13_hv_pmos": {"polarity": -1, "lengths": [0.45, 0.6, 1.0, 2.0], "vds": [1.0, 0.4], "vgs_max": 2.5},
}
MOS_CORNERS = [("mos_tt", 27), ("mos_ss", 85), ("mos_ff", -20)]

# NPN SWEEP
NPN_NX = [1, 2]
NPN_VCE = [1.0, 1.3]
NPN_CORNERS = [("hbt_typ", 27), ("hbt_wcs", 85), ("hbt_bcs", -20)]
NPN_KEY_CURRENTS = [50e-6, 150e-6, 2e-3]
NPN_CURRENTS = sorted(
    [current for current in (10 ** (k / 10.0) * 1e-6 for k in range(33))
     if all(abs(current / key - 1) > 0.03 for key in NPN_KEY_CURRENTS)] + NPN_KEY_CURRENTS
)
NPN_BETA_GUESS = 300.0
NPN_TOLERANCE = 2e-4
NPN_FT_GAIN = 10.0  # fT = f * |h21| taken where |h21| crosses this value

FATAL_PATTERNS = re.compile(
    r"^\s*Error|simulation\(s\) aborted|could not be simulated|solution failed|operating point failed",
    re.MULTILINE,
)


def deck_header(title, mos_corner="mos_tt", hbt_corner="hbt_typ", temperature=27):
    return [
        title,
        f".lib {MODEL_DIR}/cornerMOSlv.lib {mos_corner}",
        f".lib {MODEL_DIR}/cornerMOShv.lib {mos_corner}",
        f".lib {MODEL_DIR}/cornerHBT.lib {hbt_corner}",
        f".lib {MODEL_DIR}/cornerRES.lib res_typ",
        f".lib {MODEL_DIR}/cornerCAP.lib cap_typ",
        f".temp {temperature}",
    ]


def control_header():
    # The spinit of this ngspice build leaves OSDI disabled. PSP must come in through pre_osdi, because a plain
    # osdi command in .control runs after the netlist has already failed to bind the PSP models.
    return [".control", "set num_threads=1", f"pre_osdi '{PSP_OSDI}'"]


def run_ngspice(name, lines):
    with tempfile.TemporaryDirectory(prefix="sizing-") as folder:
        deck = os.path.join(folder, "deck.cir")
        with open(deck, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        except OSError as error:
            raise RuntimeError(f"ngspice run {name} could not start ({error})") from error
    log = result.stdout + result.stderr
    fatal = FATAL_PATTERNS.search(log)
    if result.returncode != 0 or fatal:
        tail = "\n".join(log.splitlines()[-40:])
        reason = fatal.group(0).strip() if fatal else f"exit code {result.returncode}"
        raise RuntimeError(f"ngspice run {name} failed ({reason})\n{tail}")
    return log


def tagged_rows(log, tag):
    rows = []
    for line in log.splitlines():
        fields = line.strip().strip('"').split()
        if fields and fields[0] == tag:
            rows.append(fields[1:])
    return rows


def parse_numbers(fields, count, name):
    if len(fields) != count:
        raise RuntimeError(f"{name}: expected {count} values, got {len(fields)}: {' '.join(fields)[:200]}")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise RuntimeError(f"{name}: cannot parse {' '.join(fields)}") from error
    if not all(math.isfinite(value) for value in values):
        raise RuntimeError(f"{name}: non-finite value in {' '.join(fields)}")
    return values


def solver_notes(log):
    gmin = log.count("Starting dynamic gmin stepping") + log.count("Starting true gmin stepping")
    return {"gmin": gmin, "nan": int("temperature limiting function received NaN" in log)}


# MOS DECK
def mos_deck(device, corner, temperature):
    spec = MOS_DEVICES[device]
    polarity = spec["polarity"]
    lines = deck_header(f"* sizing sweep {device} {corner} {temperature} C", mos_corner=corner, temperature=temperature)

    # Two copies per bias: "g" has the gate driven and drain at AC ground, "d" the other way round.
    lines += ["vgac gac 0 dc 0 ac 1", "vgdc gdc 0 dc 0 ac 0"]
    for bias, vds in enumerate(spec["vds"]):
        lines += [f"vdq{bias} dq{bias} 0 dc {polarity * vds} ac 0", f"vdd{bias} dd{bias} 0 dc {polarity * vds} ac 1"]
        for index, length in enumerate(spec["lengths"]):
            tag = f"{bias}_{index}"
            geometry = f"w={MOS_WIDTH}u l={length}u ng={MOS_FINGERS}"
            lines += [
                f"egg{tag} gg{tag} 0 gac 0 1",
                f"edg{tag} dg{tag} 0 dq{bias} 0 1",
                f"xg{tag} dg{tag} gg{tag} 0 0 {device} {geometry}",
                f"egd{tag} gd{tag} 0 gdc 0 1",
                f"edd{tag} dd{tag} 0 dd{bias} 0 1",
                f"xd{tag} dd{tag} gd{tag} 0 0 {device} {geometry}",
            ]

    points = int(round(spec["vgs_max"] / VGS_STEP)) + 1
    lines += control_header()
    lines += [
        f"let omega = 2*pi*{MOS_CAP_FREQUENCY}",
        f"let points = {points}",
        "let step = 0",
        "while step < points",
        f"let vg = {polarity * VGS_STEP}*step",
        "alter vgac dc = vg",
        "alter vgdc dc = vg",
        f"ac lin 1 {MOS_CAP_FREQUENCY} {MOS_CAP_FREQUENCY}",
    ]
    for bias in range(len(spec["vds"])):
        for index in range(len(spec["lengths"])):
            tag = f"{bias}_{index}"
            psp = f"@n.xg{tag}.n{device}"
            lines += [
                f"let cgg = -imag(egg{tag}#branch)/omega",
                f"let cgd = imag(egd{tag}#branch)/omega",
                f"let cdd = -imag(edd{tag}#branch)/omega",
                f'echo "ROW {bias} {index} $&step $&{psp}[ids] $&{psp}[gm] $&{psp}[gds] $&{psp}[vth] $&cgg $&cgd $&cdd"',
            ]
    lines += ["destroy all", "let step = step + 1", "end", ".endc", ".end"]
    return lines, points


def mos_sweep(device, corner, temperature):
    spec = MOS_DEVICES[device]
    lines, points = mos_deck(device, corner, temperature)
    name = f"{device} {corner} {temperature} C"
    log = run_ngspice(name, lines)
    rows = tagged_rows(log, "ROW")
    expected = points * len(spec["vds"]) * len(spec["lengths"])
    if len(rows) != expected:
        raise RuntimeError(f"{name}: expected {expected} rows, got {len(rows)}")

    table = []
    for fields in rows:
        bias, index, step, ids, gm, gds, vth, cgg, cgd, cdd = parse_numbers(fields, 10, name)
        ids = abs(ids)
        if ids <= 0 or gm <= 0 or cgg <= 0:
            raise RuntimeError(f"{name}: unphysical point {' '.join(fields)}")
        vgs = round(step * VGS_STEP, 6)
        vth = abs(vth)
        table.append([
            corner, temperature, spec["lengths"][int(index)], spec["vds"][int(bias)], vgs, vth, vgs - vth,
            ids / MOS_WIDTH, gm / ids, gds / ids, gm / gds,
            cgg / MOS_WIDTH, cgd / MOS_WIDTH, cdd / MOS_WIDTH, gm / (2 * math.pi * cgg),
        ])
    table.sort(key=lambda row: (row[2], row[3], row[4]))
    return table, solver_notes(log)


MOS_COLUMNS = [
    "corner", "temp_c", "l_um", "vds_v", "vgs_v", "vth_v", "vov_v",
    "id_per_w_a_um", "gm_over_id_1_v", "gds_over_id_1_v", "gm_over_gds",
    "cgg_per_w_f_um", "cgd_per_w_f_um", "cdd_per_w_f_um", "ft_hz",
]


def corner_note(corners):
    return "# corners: " + ", ".join(f"{corner} at {temperature} C" for corner, temperature in corners)


def mos_notes(device, corners):
    spec = MOS_DEVICES[device]
    sign = ", magnitudes of VGS, VDS, ID and VTH are listed" if spec["polarity"] < 0 else ""
    return [
        f"# generated by sizing/extract.py from ngspice operating-point and .ac sweeps of {device}, do not edit",
        f"# W = {MOS_WIDTH:g} um total with ng = {MOS_FINGERS}, source and bulk at 0 V, VGS stepped by {VGS_STEP * 1000:g} mV{sign}",
        "# id, gm, gds and vth are the PSP operating-point outputs (vth is the PSP threshold at the listed VDS, vov = vgs - vth)",
        f"# cgg, cgd and cdd are total terminal capacitances including overlap and junctions, taken from the imaginary terminal currents of an .ac run at {MOS_CAP_FREQUENCY / 1e6:g} MHz",
        "# cgg: gate driven, drain AC grounded; cgd and cdd: drain driven, gate AC grounded; ft = gm / (2 pi cgg)",
        corner_note(corners),
    ]


# NPN DECK
def npn_deck(corner, temperature, nx, vce):
    lines = deck_header(f"* sizing sweep npn13G2 Nx={nx} VCE={vce} {corner} {temperature} C", hbt_corner=corner, temperature=temperature)
    # The base is current driven and the current is iterated per target. Forcing VBE instead lets the
    # self-heating loop run away at the top of the range.
    lines += [
        f"ib 0 b dc {NPN_CURRENTS[0] / NPN_BETA_GUESS:.6e} ac 1",
        f"vc c 0 dc {vce} ac 0",
        "vsub bn 0 dc 0",
        f"x1 c b 0 bn npn13G2 Nx={nx}",
    ]
    vbic = "@q.x1.qnpn13g2"
    model = "@x1:npn13g2_nx_vbic"
    targets = " ".join(f"{current:.6e}" for current in NPN_CURRENTS)
    lines += control_header()
    lines += [
        f"let beta = {NPN_BETA_GUESS}",
        "let ic = 0",
        "let ibias = 0",
        "let error = 1",
        "let pass = 0",
        f"foreach target {targets}",
        "let ibias = $target/beta",
        "let pass = 0",
        "while pass < 20",
        "alter ib dc = ibias",
        "let ic = 0",
        "op",
        "let ic = -i(vc)",
        "let error = ic/$target - 1",
        "let pass = pass + 1",
        f"if abs(error) < {NPN_TOLERANCE}",
        "break",
        "end",
        "let ibias = ibias*$target/ic",
        "destroy all",
        "end",
        "let beta = ic/ibias",
        "let vbe = v(b)",
        "let dtemp = v(x1.t)",
        # Capacitances are read as junction charges. An .ac probe below the rth-cth corner would also see the
        # electrothermal response and report it as capacitance.
        f"let cbe = {vbic}[cbe] + {vbic}[cbex] + {model}[cbeo]",
        f"let cbc = {vbic}[cbc] + {vbic}[cbcx] + {vbic}[cbep] + {model}[cbco]",
        f'echo "OP $target $&pass $&error $&ic $&ibias $&vbe $&{vbic}[gm] $&cbe $&cbc $&{vbic}[cbcp] $&dtemp"',
        "ac dec 20 1e5 1e12",
        "let h21 = mag(vc#branch)",
        "let gm = real(-vc#branch[0]/v(b)[0])",
        'echo "GM $target $&gm"',
        'echo "H21 $target $&h21"',
        "destroy all",
        "end",
        ".endc",
        ".end",
    ]
    return lines


def extract_ft(magnitudes):
    frequencies = 1e5 * 10 ** (np.arange(len(magnitudes)) / 20.0)
    below = np.nonzero(magnitudes < NPN_FT_GAIN)[0]
    if len(below) == 0 or below[0] == 0:
        raise RuntimeError("h21 never crosses the fT reference gain inside the .ac sweep")
    upper = below[0]
    lower = upper - 1
    fraction = (math.log(magnitudes[lower]) - math.log(NPN_FT_GAIN)) / (math.log(magnitudes[lower]) - math.log(magnitudes[upper]))
    crossing = math.exp(math.log(frequencies[lower]) + fraction * (math.log(frequencies[upper]) - math.log(frequencies[lower])))
    return crossing * NPN_FT_GAIN


def npn_sweep(corner, temperature, nx, vce):
    name = f"npn13G2 Nx={nx} VCE={vce} {corner} {temperature} C"
    log = run_ngspice(name, npn_deck(corner, temperature, nx, vce))
    operating = tagged_rows(log, "OP")
    transconductance = {fields[0]: fields[1:] for fields in tagged_rows(log, "GM")}
    gain = {fields[0]: fields[1:] for fields in tagged_rows(log, "H21")}
    if len(operating) != len(NPN_CURRENTS):
        raise RuntimeError(f"{name}: expected {len(NPN_CURRENTS)} bias points, got {len(operating)}")

    table = []
    notes = solver_notes(log)
    notes["solves"] = 0
    for fields in operating:
        target = fields[0]
        values = parse_numbers(fields[1:], 10, name)
        passes, error, ic, ib, vbe, gm_intrinsic, cbe, cbc, ccs, dtemp = values
        if abs(error) >= NPN_TOLERANCE:
            raise RuntimeError(f"{name}: base current search did not reach {target} A (error {error:.2e} after {passes:g} passes)")
        if target not in transconductance or target not in gain:
            raise RuntimeError(f"{name}: .ac results missing at {target} A")
        notes["solves"] += int(passes) + 1
        (gm,) = parse_numbers(transconductance[target], 1, name)
        magnitudes = np.array(parse_numbers(gain[target], len(gain[target]), name))
        table.append([
            corner, temperature, nx, vce, ic, ib, vbe, ic / ib, gm, gm_intrinsic,
            extract_ft(magnitudes), cbe, cbc, ccs, dtemp,
        ])
    table.sort(key=lambda row: row[4])
    return table, notes


NPN_COLUMNS = [
    "corner", "temp_c", "nx", "vce_v", "ic_a", "ib_a", "vbe_v", "beta", "gm_s", "gm_intrinsic_s",
    "ft_hz", "cbe_f", "cbc_f", "ccs_f", "dtemp_k",
]


def npn_notes(notes, corners):
    solver = ", ".join(
        f"{corner} {notes[corner]['gmin']} of {notes[corner]['solves']} solves and {notes[corner]['nan']} of {notes[corner]['runs']} runs"
        for corner, _ in corners
    )
    return [
        "# generated by sizing/extract.py from ngspice operating-point and .ac sweeps of npn13G2 (le 0.96 um, we 0.12 um), do not edit",
        "# emitter and substrate at 0 V, collector held at vce, base driven by a current source that is iterated until ic is within 0.02 % of each target",
        "# self-heating left on (selft = 1, dtemp_k is the thermal node), targets swept from 1 uA up to 2 mA",
        "# solver fallbacks, counted as gmin stepping per operating-point solve and the VBIC 'temperature limiting function received NaN'"
        f" notice per run: {solver}, every point then converged",
        "# vbe, ib, beta = ic/ib and gm_intrinsic_s (VBIC gm) from the operating point, gm_s = Re(ic/vb) at 100 kHz with the collector AC grounded (includes re, rb and self-heating)",
        f"# ft = f * |h21| where |h21| crosses {NPN_FT_GAIN:g} in a 20 points per decade .ac sweep",
        "# cbe = cbe + cbex + cbeo, cbc = cbc + cbcx + cbep + cbco, ccs = cbcp (junction charges from the VBIC operating point; Rsub and Csub of the subcircuit are in series with ccs)",
        corner_note(corners),
    ]


# OUTPUT
def format_value(value):
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def write_table(path, notes, columns, rows):
    partial = path + ".partial"
    with open(partial, "w") as handle:
        for note in notes:
            handle.write(note + "\n")
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(format_value(value) for value in row) + "\n")
    os.replace(partial, path)


def main():
    parser = argparse.ArgumentParser(description="Regenerate the device sizing tables from the PDK models.")
    parser.add_argument("--quick", action="store_true", help="typical corners at 27 C only")
    parser.add_argument("--out", help="output folder (default sizing/tables, or sizing/tables-quick with --quick)")
    arguments = parser.parse_args()

    mos_corners = MOS_CORNERS[:1] if arguments.quick else MOS_CORNERS
    npn_corners = NPN_CORNERS[:1] if arguments.quick else NPN_CORNERS
    output = arguments.out or os.path.join(SIZING_DIR, "tables-quick" if arguments.quick else "tables")
    os.makedirs(output, exist_ok=True)
    start = time.time()

    # Simulations
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_PROCESSES) as pool:
        mos_jobs = {
            (device, corner, temperature): pool.submit(mos_sweep, device, corner, temperature)
            for device in MOS_DEVICES for corner, temperature in mos_corners
        }
        npn_jobs = {
            (corner, temperature, nx, vce): pool.submit(npn_sweep, corner, temperature, nx, vce)
            for corner, temperature in npn_corners for nx in NPN_NX for vce in NPN_VCE
        }
        try:
            mos_results = {key: job.result() for key, job in mos_jobs.items()}
            npn_results = {key: job.result() for key, job in npn_jobs.items()}
        except RuntimeError as error:
            for job in list(mos_jobs.values()) + list(npn_jobs.values()):
                job.cancel()
            sys.exit(f"extract.py: {error}")

    # Tables
    for device in MOS_DEVICES:
        rows = []
        for corner, temperature in mos_corners:
            table, notes = mos_results[(device, corner, temperature)]
            if notes["gmin"]:
                print(f"{device} {corner}: gmin stepping needed {notes['gmin']} times", file=sys.stderr)
            rows += table
        path = os.path.join(output, f"{device}.csv")
        write_table(path, mos_notes(device, mos_corners), MOS_COLUMNS, rows)
        print(f"wrote {os.path.relpath(path)} ({len(rows)} rows)")

    rows = []
    totals = {corner: {"gmin": 0, "nan": 0, "solves": 0, "runs": 0} for corner, _ in npn_corners}
    for key in npn_jobs:
        table, notes = npn_results[key]
        rows += table
        for item in ("gmin", "nan", "solves"):
            totals[key[0]][item] += notes[item]
        totals[key[0]]["runs"] += 1
    path = os.path.join(output, "npn13G2.csv")
    write_table(path, npn_notes(totals, npn_corners), NPN_COLUMNS, rows)
    print(f"wrote {os.path.relpath(path)} ({len(rows)} rows)")
    print(f"extraction took {time.time() - start:.1f} s")


if __name__ == "__main__":
    main()
