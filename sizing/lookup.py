#!/usr/bin/env python3
import argparse
import csv
import functools
import math
import os

import numpy as np

TABLE_DIR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tables")
DEFAULT_VDS = {"sg13_lv_nmos": 0.6, "sg13_lv_pmos": 0.6, "sg13_hv_nmos": 1.0, "sg13_hv_pmos": 1.0}
TEXT_COLUMNS = {"corner"}


# TABLE ACCESS
@functools.lru_cache(maxsize=None)
def load(name, table_dir=TABLE_DIR):
    path = os.path.join(table_dir, f"{name}.csv")
    with open(path) as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        rows = list(reader)
    if not rows:
        raise ValueError(f"{path} holds no data")
    return {
        column: np.array([row[column] for row in rows], dtype=str if column in TEXT_COLUMNS else float)
        for column in rows[0]
    }


def select(table, **conditions):
    mask = np.ones(len(table["corner"]), dtype=bool)
    for column, value in conditions.items():
        if column in TEXT_COLUMNS:
            mask &= table[column] == value
        else:
            mask &= np.isclose(table[column], value, rtol=0, atol=1e-9)
    if not mask.any():
        choices = {column: sorted(set(table[column].tolist())) for column in conditions}
        raise ValueError(f"no table rows for {conditions}, available: {choices}")
    return {column: values[mask] for column, values in table.items()}


# MOS
def mos_curve(device, length, vds=None, corner="mos_tt"):
    vds = DEFAULT_VDS[device] if vds is None else vds
    curve = select(load(device), corner=corner, l_um=length, vds_v=vds)
    order = np.argsort(curve["vgs_v"])
    return {column: values[order] for column, values in curve.items()}


def mos_at_vgs(device, length, vgs, column, vds=None, corner="mos_tt"):
    curve = mos_curve(device, length, vds, corner)
    if not curve["vgs_v"][0] <= vgs <= curve["vgs_v"][-1]:
        raise ValueError(f"VGS {vgs} V is outside the table ({curve['vgs_v'][0]} to {curve['vgs_v'][-1]} V)")
    return float(np.interp(vgs, curve["vgs_v"], curve[column]))


def gm_over_id_at(device, length, vgs, vds=None, corner="mos_tt"):
    return mos_at_vgs(device, length, vgs, "gm_over_id_1_v", vds, corner)


def vth(device, length, vds=None, corner="mos_tt"):
    return float(mos_curve(device, length, vds, corner)["vth_v"][0])


def vth_constant_current(device, length, vds=None, corner="mos_tt", current_per_square=100e-9):
    """Gate voltage at which ID = current_per_square * W / L."""
    curve = mos_curve(device, length, vds, corner)
    target = current_per_square / length
    return float(np.interp(math.log(target), np.log(curve["id_per_w_a_um"]), curve["vgs_v"]))


def mos_at_vov(device, length, vov, column, vds=None, corner="mos_tt"):
    return mos_at_vgs(device, length, vth(device, length, vds, corner) + vov, column, vds, corner)


def mos_at_gm_over_id(device, length, gm_over_id, column, vds=None, corner="mos_tt"):
    curve = mos_curve(device, length, vds, corner)

    # Use only the branch above the gm/ID peak, where gm/ID falls monotonically with VGS. Below the peak,
    # junction leakage sets the current and a second, meaningless solution exists.
    peak = int(np.argmax(curve["gm_over_id_1_v"]))
    ratio = curve["gm_over_id_1_v"][peak:][::-1]
    values = curve[column][peak:][::-1]
    if not ratio[0] <= gm_over_id <= ratio[-1]:
        raise ValueError(f"gm/ID {gm_over_id} 1/V is outside the table ({ratio[0]:.3g} to {ratio[-1]:.3g} 1/V)")
    return float(np.interp(gm_over_id, ratio, values))


def vgs_for(device, length, gm_over_id, vds=None, corner="mos_tt"):
    return mos_at_gm_over_id(device, length, gm_over_id, "vgs_v", vds, corner)


def width_for(device, length, gm_over_id, current, vds=None, corner="mos_tt"):
    """Width in um that carries current (A) at the given gm/ID."""
    return current / mos_at_gm_over_id(device, length, gm_over_id, "id_per_w_a_um", vds, corner)


# NPN
def npn_curve(nx=1, vce=1.0, corner="hbt_typ"):
    curve = select(load("npn13G2"), corner=corner, nx=nx, vce_v=vce)
    order = np.argsort(curve["ic_a"])
    return {column: values[order] for column, values in curve.items()}


def npn_at(current, column, nx=1, vce=1.0, corner="hbt_typ"):
    curve = npn_curve(nx, vce, corner)
    if not curve["ic_a"][0] * 0.999 <= current <= curve["ic_a"][-1] * 1.001:
        raise ValueError(f"IC {current} A is outside the table ({curve['ic_a'][0]:.3g} to {curve['ic_a'][-1]:.3g} A)")
    return float(np.interp(math.log(current), np.log(curve["ic_a"]), curve[column]))


def vbe_at(current, nx=1, corner="hbt_typ", vce=1.0):
    return npn_at(current, "vbe_v", nx, vce, corner)


# SUMMARY
SUMMARY_LENGTHS = {"sg13_lv_nmos": (0.13, 0.5), "sg13_lv_pmos": (0.13, 0.5), "sg13_hv_nmos": (0.45, 1.0), "sg13_hv_pmos": (0.45, 1.0)}
LOW_VDS = {"sg13_lv_nmos": 0.3, "sg13_lv_pmos": 0.3, "sg13_hv_nmos": 0.4, "sg13_hv_pmos": 0.4}


def mos_facts(overdrives=(0.1, 0.2, 0.3, 0.45)):
    lines = [
        "| Device | L (um) | VTH (V) | VGS-VTH (V) | gm/ID (1/V) | ID/W (uA/um) | fT (GHz) | gm/gds |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for device, lengths in SUMMARY_LENGTHS.items():
        for length in lengths:
            threshold = vth(device, length)
            for overdrive in overdrives:
                values = [mos_at_vov(device, length, overdrive, column) for column in ("gm_over_id_1_v", "id_per_w_a_um", "ft_hz", "gm_over_gds")]
                lines.append(
                    f"| {device} | {length:g} | {threshold:.3f} | {overdrive:g} | {values[0]:.1f} | {values[1] * 1e6:.3g} | {values[2] / 1e9:.3g} | {values[3]:.0f} |"
                )
    return "\n".join(lines)


def threshold_facts():
    lines = [
        "| Device | L (um) | VTH PSP, high VDS (V) | VTH PSP, low VDS (V) | VGS at 100 nA W/L, high VDS (V) | VGS at 100 nA W/L, low VDS (V) | VTH PSP ss 85 C (V) | VTH PSP ff -20 C (V) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for device, lengths in SUMMARY_LENGTHS.items():
        for length in lengths:
            values = [
                vth(device, length), vth(device, length, LOW_VDS[device]),
                vth_constant_current(device, length), vth_constant_current(device, length, LOW_VDS[device]),
                vth(device, length, corner="mos_ss"), vth(device, length, corner="mos_ff"),
            ]
            lines.append(f"| {device} | {length:g} | " + " | ".join(f"{value:.3f}" for value in values) + " |")
    return "\n".join(lines)


def npn_facts(currents=(50e-6, 150e-6), vce=1.0):
    corners = ("hbt_typ", "hbt_wcs", "hbt_bcs")
    lines = [
        "| Nx | IC (uA) | VBE typ (V) | VBE wcs (V) | VBE bcs (V) | beta typ | beta wcs | beta bcs | fT typ (GHz) | fT wcs (GHz) | Ccs typ (fF) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for nx in (1, 2):
        for current in currents:
            vbe = [vbe_at(current, nx, corner, vce) for corner in corners]
            beta = [npn_at(current, "beta", nx, vce, corner) for corner in corners]
            transit = [npn_at(current, "ft_hz", nx, vce, corner) for corner in corners[:2]]
            substrate = npn_at(current, "ccs_f", nx, vce)
            lines.append(
                f"| {nx} | {current * 1e6:g} | " + " | ".join(f"{value:.3f}" for value in vbe) + " | "
                + " | ".join(f"{value:.0f}" for value in beta) + " | "
                + " | ".join(f"{value / 1e9:.1f}" for value in transit) + f" | {substrate * 1e15:.2f} |"
            )
    return "\n".join(lines)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Print the summary tables of sizing/README.md from the generated tables.")
    parser.parse_args()
    print(mos_facts())
    print()
    print(threshold_facts())
    print()
    print(npn_facts())
