"""The icp table from bench model's runs at every corner."""
import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fit, pll  # noqa: E402

BW_MIN, BW_MAX = 8e6, 20e6
# the worst named seed against nominal devices at each corner, as fc ratios (low, high) at the same N: bench model
# on commit ed057e0
SEED = {"tt": (0.66, 1.12), "ss_cold": (0.68, 1.16), "ss_hot": (0.70, 1.13), "ff_cold": (0.55, 1.07), "ff_hot": (0.63, 1.08)}
SPREAD = {"tt": (1.0, 1.0), "ss_cold": (0.8, 1.2), "ss_hot": (1.2, 1.2), "ff_cold": (0.8, 0.8), "ff_hot": (1.2, 0.8)}
TITLE = "// icp code of each band, b = 0 first"


def read_rows(folder):
    """rows.csv of one run: {N: (band, vctrl, Kvco, [Icp of each code])}."""
    path = Path(folder) / "rows.csv"
    if not path.exists():
        raise ValueError(f"{path}: no rows; run bench model at that corner first")
    found = {}
    for row in csv.DictReader(path.open()):
        if row["band"] in ("", "None"):
            print(f"{path}: N = {row['N']} has no band; left out", file=sys.stderr)
            continue
        found[int(row["N"])] = (int(row["band"]), float(row["vctrl"]), float(row["kvco"]),
                                [float(row[f"icp{c}"]) for c in range(8)])
    return found


def fc_of(corner, N, vctrl, kvco, icp_amps, code):
    """Crossover of one ratio at one corner with one code: the band as a line of slope Kvco through N fref."""
    kr, kc = SPREAD[corner]
    values = fit.filter_values(kr, kc)
    line = np.array([[v, N * fit.FREF + kvco * (v - vctrl)] for v in (vctrl - 0.1, vctrl + 0.1)])
    params = pll.Params(fref=fit.FREF, N=N, R1=values["R1"], C1=values["C1"], C2=values["C2"], icp_amps=icp_amps,
                        bands=[line] * 16, vdd=0.7, vmid=0.35, v_hi=1.0, v_lo=0.0, t_reset=0.0, icp_table=[code] * 16)
    return pll.crossover(params, 0, code)


def margin(corner, fc):
    # the nearer edge of the window with the corner's worst seed applied: min(low fc / 8 MHz, 20 MHz / (high fc))
    low, high = SEED[corner]
    return min(low * fc / BW_MIN, BW_MAX / (high * fc))


def design(runs):
    """Each band's code: the one whose worst ratio over every corner and N that uses the band is largest."""
    table, report = [], []
    for band in range(16):
        cases = [(corner, N, row) for corner, rows in runs.items() for N, row in rows.items() if row[0] == band]
        if not cases:
            table.append(4)
            report.append(f"band {band:2d}: no corner uses it; mid code 100")
            continue
        scores = {}
        for code in range(8):
            fcs = [(corner, fc_of(corner, N, row[1], row[2], row[3], code)) for corner, N, row in cases]
            scores[code] = (min(margin(corner, fc) for corner, fc in fcs), min(fc for _, fc in fcs),
                            max(fc for _, fc in fcs))
        best = max(scores, key=lambda code: scores[code][0])
        table.append(best)
        worst, low, high = scores[best]
        report.append(f"band {band:2d}: code {best:03b}, {len(cases)} cases, fc {low / 1e6:.1f}..{high / 1e6:.1f} MHz, "
                      f"worst margin {100 * (worst - 1):.0f} %")
    return table, report


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER of a bench model run")
    parser.add_argument("--write", action="store_true", help="write rtl/icp_table.mem")
    args = parser.parse_args()
    runs = {}
    for item in args.runs:
        corner, folder = item.split("=", 1)
        runs[corner] = read_rows(folder)
        print(f"read {corner}: {len(runs[corner])} ratios", file=sys.stderr)
    table, report = design(runs)
    print("\n".join(report))
    if args.write:
        pll.ICP_TABLE.write_text(TITLE + "\n" + "".join(f"{code:03b}\n" for code in table))
        print(f"wrote {pll.ICP_TABLE}")


if __name__ == "__main__":
    main()
