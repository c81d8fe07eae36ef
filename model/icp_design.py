"""The icp table from bench model's runs at every corner."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fit, pll  # noqa: E402

BW_MIN, BW_MAX = 8e6, 20e6
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "pll.limits.toml"
TITLE = "// icp code of each band, b = 0 first"


def read_spread(path=LIMITS):
    """{corner: (kr, kc)} of the limits file's corners."""
    corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    if not corners:
        raise ValueError(f"{path}: no corners")
    return {c["name"]: (c.get("params", {}).get("kr", 1.0), c.get("params", {}).get("kc", 1.0)) for c in corners}


def read_seed_ratios(path):
    """(low, high): the worst seed's fc over nominal devices' at the same N, from the figures a bench model run
    printed (the end of its command.log: bw_min_mhz over bw_nominal_min_mhz, bw_max_mhz over bw_nominal_max_mhz)."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path}: no log; run bench model at that corner first")
    figures = dict(re.findall(r"(?m)^(bw_\w+_mhz) = ([-+.\deE]+|nan)$", path.read_text()))
    names = ["bw_min_mhz", "bw_nominal_min_mhz", "bw_max_mhz", "bw_nominal_max_mhz"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)} line")
    low, nominal_low, high, nominal_high = (float(figures[name]) for name in names)
    if not all(value > 0 for value in (low, nominal_low, high, nominal_high)):
        raise ValueError(f"{path}: a bandwidth figure is not a positive number")
    return low / nominal_low, high / nominal_high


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


def fc_of(spread, N, vctrl, kvco, icp_amps, code):
    """Crossover of one ratio at one corner (its kr, kc) with one code: the band as a line of slope Kvco through
    N fref."""
    kr, kc = spread
    values = fit.filter_values(kr, kc)
    line = np.array([[v, N * fit.FREF + kvco * (v - vctrl)] for v in (vctrl - 0.1, vctrl + 0.1)])
    params = pll.Params(fref=fit.FREF, N=N, R1=values["R1"], C1=values["C1"], C2=values["C2"], icp_amps=icp_amps,
                        bands=[line] * 16, vdd=0.7, vmid=0.35, v_hi=1.0, v_lo=0.0, t_reset=0.0, icp_table=[code] * 16)
    return pll.crossover(params, 0, code)


def margin(seed, fc):
    # the nearer edge of the window with the corner's worst seed applied: min(low fc / 8 MHz, 20 MHz / (high fc))
    low, high = seed
    return min(low * fc / BW_MIN, BW_MAX / (high * fc))


def design(runs, spread, seeds, codes=range(8), low_margin=None):
    """Each band's code, of the codes allowed: the one whose worst ratio over every corner and N that uses the band
    is largest; or, given low_margin, the lowest code whose every case clears 8 MHz by that share with the corner's
    worst seed (so that bw_low holds first), and the largest worst ratio where none does."""
    table, report = [], []
    for band in range(16):
        cases = [(corner, N, row) for corner, rows in runs.items() for N, row in rows.items() if row[0] == band]
        if not cases:
            table.append(4)
            report.append(f"band {band:2d}: no corner uses it; mid code 100")
            continue
        scores = {}
        for code in codes:
            fcs = [(corner, fc_of(spread[corner], N, row[1], row[2], row[3], code)) for corner, N, row in cases]
            scores[code] = (min(margin(seeds[corner], fc) for corner, fc in fcs), min(fc for _, fc in fcs),
                            max(fc for _, fc in fcs), min(seeds[corner][0] * fc / BW_MIN for corner, fc in fcs))
        best = max(scores, key=lambda code: scores[code][0])
        if low_margin is not None:
            clear = [code for code in codes if scores[code][3] >= 1 + low_margin]
            best = min(clear) if clear else best
        table.append(best)
        worst, low, high, _ = scores[best]
        report.append(f"band {band:2d}: code {best:03b}, {len(cases)} cases, fc {low / 1e6:.1f}..{high / 1e6:.1f} MHz, "
                      f"worst margin {100 * (worst - 1):.0f} %")
    return table, report


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER of a bench model run")
    parser.add_argument("--codes", default="0,1,2,3,4,5,6,7", help="the codes allowed, with commas between them")
    parser.add_argument("--low-margin", type=float, help="take the lowest code that clears bw_low by this share")
    parser.add_argument("--write", action="store_true", help="write rtl/icp_table.mem")
    args = parser.parse_args()
    spread = read_spread()
    runs, seeds = {}, {}
    for item in args.runs:
        corner, folder = item.split("=", 1)
        if corner not in spread:
            parser.error(f"no corner {corner} in {LIMITS}")
        runs[corner] = read_rows(folder)
        seeds[corner] = read_seed_ratios(Path(folder) / "command.log")
        print(f"read {corner}: {len(runs[corner])} ratios, worst seed {seeds[corner][0]:.2f} and "
              f"{seeds[corner][1]:.2f} of nominal", file=sys.stderr)
    codes = sorted({int(code) for code in args.codes.split(",")})
    if not codes or any(not 0 <= code <= 7 for code in codes):
        parser.error(f"codes must be 0..7, found {args.codes}")
    table, report = design(runs, spread, seeds, codes, args.low_margin)
    print("\n".join(report))
    if args.write:
        pll.ICP_TABLE.write_text(TITLE + "\n" + "".join(f"{code:03b}\n" for code in table))
        print(f"wrote {pll.ICP_TABLE}")


if __name__ == "__main__":
    main()
