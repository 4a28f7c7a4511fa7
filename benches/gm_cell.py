import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana import bench, blocks  # noqa: E402
from iguana.rawfile import RawFileError  # noqa: E402


def main():
    context = bench.Context()
    common = blocks.cmfb(context)
    cell = blocks.cell(context, common)
    pair = blocks.predist(context)
    found, figures = cell.parameters, cell.figures

    # GM_CELL
    print(f"gm_max_ms = {found['gm_max'] * 1e3:.5g}")
    print(f"nq = {found['nq']:.5g}")
    print(f"fp_ghz = {found['fp'] / 1e9:.5g}")
    pole = figures["pole"]
    print(f"note: one pole misses Gm(f) at ratio {blocks.POLE_RATIO:g} by {pole.miss * 100:.3g} % "
          f"of its DC value up to {blocks.SWEEP_STOP / 1e9:g} GHz, at most {pole.magnitude_db:.3g} dB "
          f"and {pole.phase_deg:.3g} deg")
    print(f"go_us = {found['go'] * 1e6:.5g}")
    print(f"cout_ff = {found['cout'] * 1e15:.5g}")
    low, high = figures["cout_spread"]
    print(f"note: Im(y)/w of each output runs from {low * 1e15:.4g} to {high * 1e15:.4g} fF "
          f"over {blocks.SPREAD_BAND[0] / 1e6:g} to {blocks.SPREAD_BAND[1] / 1e6:g} MHz")
    print(f"gin_ns = {found['gin'] * 1e9:.5g}")
    print(f"cin_ff = {found['cin'] * 1e15:.5g}")
    print(f"c3 = {found['c3']:.5g}")
    print(f"ibase_ua = {found['ibase'] * 1e6:.5g}")
    print(f"cm_ratio_db = {found['cm_ratio_db']:.4g}")
    print(f"cm_ratio_10mhz_db = {figures['cm_ratio_10mhz_db']:.4g}")
    for ratio, gm in figures["gm"].items():
        print(f"gm_x{round(ratio * 10):02d}_ms = {gm * 1e3:.5g}")
    print(f"tanh_miss_pct = {figures['tanh_miss'] * 100:.3g}")
    print(f"cubic_miss_pct = {figures['cubic'].miss * 100:.3g}")
    print(f"base_split_miss_pct = {figures['base_split_miss'] * 100:.3g}")

    # PREDISTORTION
    print(f"n_pd = {pair.parameters['n_pd']:.5g}")
    print(f"vos_pd_mv = {pair.parameters['vos_pd'] * 1e3:.4g}")
    print(f"x_zero = {pair.parameters['x_zero']:.4g}")
    print(f"diode_miss_mv = {pair.figures['diode_miss'] * 1e3:.3g}")
    print(f"q_check_miss_mv = {pair.figures['q_check_miss'] * 1e3:.3g}")
    print(f"runs = {context.runs}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, blocks.FitError, RawFileError, KeyError) as error:
        print(f"gm_cell bench failed: {error}", file=sys.stderr)
        sys.exit(1)
