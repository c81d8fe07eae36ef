"""Bench flow: the logic through the kit's stock OpenROAD flow on asap7."""
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = "asap7/jorvane_logic/base"
CORNERS = ("slow", "fast")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    """A flow step that failed, or a report that is missing or unparsed."""


def say(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def read_text(path):
    path = Path(path)
    if not path.exists():
        raise FlowError(f"{path}: no such report")
    return path.read_text()


def read_corner_slack(path):
    """{corner: {"max": setup slack, "min": hold slack}} in ps, from the final report's slack by corner."""
    slack, corner = {}, None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        header = re.fullmatch(r"Corner: (\w+)", line.strip())
        figure = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line.strip())
        if header and header[1] not in slack:
            corner = header[1]
            slack[corner] = {}
        elif figure and corner and figure[1] not in slack[corner] and math.isfinite(float(figure[2])):
            slack[corner][figure[1]] = float(figure[2])
        elif line.strip():
            raise FlowError(f"{path}:{number}: unparsed line: {line.strip()}")
    return slack


def worst_slack(slack, path):
    """The least slack of one kind (max: setup, min: hold) over the flow's corners; each corner must be there."""
    missing = [corner for corner in CORNERS if path not in slack.get(corner, {})]
    if missing:
        raise FlowError(f"no {path} slack at corner {', '.join(missing)}")
    worst = min(slack[corner][path] for corner in CORNERS)
    # OpenSTA gives a huge slack where no path is timed
    if abs(worst) > 1e6:
        raise FlowError(f"{path} slack {worst:g} ps: no timed path")
    return worst


def read_power(path):
    """{corner: total power in W} from the final report's report_power section."""
    text = read_text(path)
    section = re.search(r"(?ms)^finish report_power\n-+\n(.*?)(?=^=+$|\Z)", text)
    if not section:
        raise FlowError(f"{path}: no report_power section")
    power, corner = {}, None
    for line in section[1].splitlines():
        header = re.fullmatch(r"Corner: (\w+)", line.strip())
        if header:
            corner = header[1]
        elif line.startswith("Total"):
            total = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%", line.strip())
            if not total or corner is None or corner in power:
                raise FlowError(f"{path}: unparsed power line: {line.strip()}")
            power[corner] = float(total[4])
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise FlowError(f"{path}: no total power at corner {', '.join(missing)}")
    return power


def power_mw(power):
    """The higher corner's total power, in mW."""
    return max(power[corner] for corner in CORNERS) * 1e3


def read_drc(path):
    """The detailed router's violation count after its last iteration."""
    text = read_text(path)
    if "Complete detail routing" not in text:
        raise FlowError(f"{path}: the detailed router did not complete")
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", text)
    if not counts:
        raise FlowError(f"{path}: no violation count")
    return int(counts[-1])


def read_cells(path):
    """(cells without fill and tap cells, their area in um^2) from the final report's cell type report."""
    text = read_text(path)
    rows = dict(re.findall(r"(?m)^  (\S.*?)\s{2,}(\d+)\s+[\d.]+$", text))
    area = re.search(rf"(?m)^Design area ({NUMBER}) um\^2 ", text)
    if "Total" not in rows or not area:
        raise FlowError(f"{path}: no cell type report or design area")
    return int(rows["Total"]) - int(rows.get("Fill cell", 0)) - int(rows.get("Tap cell", 0)), float(area[1])


def run_flow(out):
    """Run the flow script into out, echo each finished step; an exit code other than 0 is a failure."""
    log = out / "flow.log"
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(out / kind, ignore_errors=True)
    say(f"running {SCRIPT.relative_to(ROOT)} into {out} (log {log.name})")
    with open(log, "w") as record:
        process = subprocess.Popen([str(SCRIPT), str(out)], cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            record.write(line)
            if re.match(r"\d_\d?_?\w+\s+\d+\s+\d+", line):
                say(f"step {line.split()[0]} done, {line.split()[1]} s")
        code = process.wait()
    if code:
        raise FlowError(f"the flow stopped with exit code {code}; see {log}")


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "")).resolve()
    if not os.environ.get("SIGNOFF_DIR") and len(sys.argv) < 2:
        sys.exit("usage: python3 benches/flow.py [OUT] (OUT defaults to $SIGNOFF_DIR)")
    out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        run_flow(out)
        reports, logs, results = (out / kind / DESIGN for kind in ("reports", "logs", "results"))
        sdc = read_text(results / "6_final.sdc")
        if not all(derate in sdc for derate in DERATES):
            raise FlowError(f"{results / '6_final.sdc'}: the 5 % derate is missing")
        slack = read_corner_slack(reports / "6_corner_slack.rpt")
        setup, hold = worst_slack(slack, "max"), worst_slack(slack, "min")
        drc = read_drc(logs / "5_2_route.log")
        power = read_power(reports / "6_finish.rpt")
        cells, area = read_cells(logs / "6_report.log")
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for corner in CORNERS:
        say(f"corner {corner}: setup slack {slack[corner]['max']:.2f} ps, hold slack {slack[corner]['min']:.2f} ps, "
            f"power {power[corner] * 1e3:.3f} mW")
    say(f"wall time {time.monotonic() - start:.0f} s")

    # power at the SDC's period, the higher corner; OpenSTA's default activity (0.1 toggles a period at the inputs)
    used = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime + children.ru_utime + children.ru_stime
    figures = {"setup_slack_ps": setup, "hold_slack_ps": hold, "drc_violations": drc,
               "power_mw": power_mw(power), "cells": cells, "area_um2": area, "cpu_s": cpu}
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
