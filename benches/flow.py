"""Bench flow: the logic through the kit's stock OpenROAD flow on asap7."""
import json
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

# where the flow stops: its make target, final report, that report's title, SDC, metrics and their prefix
GLOBAL_ROUTE = {"target": "grt", "report": "5_global_route", "title": "global route", "sdc": "5_1_grt.sdc",
                "metrics": "5_1_grt.json", "prefix": "globalroute"}
FULL_ROUTE = {"target": "finish", "report": "6_finish", "title": "finish", "sdc": "6_final.sdc",
              "metrics": "6_report.json", "prefix": "finish"}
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
    """{corner: {"max": setup slack, "min": hold slack}} in ps, from a stage's slack by corner."""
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


def read_power(path, title="finish"):
    """{corner: total power in W} from a stage report's report_power section."""
    text = read_text(path)
    section = re.search(rf"(?ms)^{title} report_power\n-+\n(.*?)(?=^=+$|\Z)", text)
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


# at the SDC's period, with OpenSTA's default activity (each input 0.1 toggles a period, carried through the logic)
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


def read_cells(path, prefix="finish"):
    """(standard cells, tap and tie cells included, and their area in um^2) from a stage's metrics."""
    try:
        metrics = json.loads(read_text(path))
        cells = metrics[f"{prefix}__design__instance__count__stdcell"]
        area = metrics[f"{prefix}__design__instance__area__stdcell"]
    except (ValueError, KeyError):
        raise FlowError(f"{path}: no cell count or area") from None
    if not isinstance(cells, int) or not isinstance(area, (int, float)) or not math.isfinite(area):
        raise FlowError(f"{path}: unparsed cell count or area")
    return cells, float(area)


def finished_step(line):
    """(step, its time) from a flow log line that ends a step: the stock flow's elapsed time or a session's CPU."""
    session = re.fullmatch(rf"Stage (\d_\w+) CPU ({NUMBER}) s", line.strip())
    if session:
        return session[1], f"{session[2]} s of CPU"
    stock = re.match(r"(\d_\d?_?\w+)\s+(\d+)\s+\d+", line)
    if stock:
        return stock[1], f"{stock[2]} s"
    return None


def run_flow(out, target):
    """Run the flow script into out up to target, echo each finished step; a non-zero exit is a failure."""
    log = out / "flow.log"
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(out / kind, ignore_errors=True)
    say(f"running {SCRIPT.relative_to(ROOT)} into {out} up to {target} (log {log.name})")
    with open(log, "w") as record:
        process = subprocess.Popen([str(SCRIPT), str(out), target], cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            record.write(line)
            step = finished_step(line)
            if step:
                say(f"step {step[0]} done, {step[1]}")
        code = process.wait()
    if code:
        raise FlowError(f"the flow stopped with exit code {code}; see {log}")


def measure(out, end):
    """The figures of a finished flow: slack by corner, the worst of each kind, power, DRC count, cells."""
    reports, logs, results = (out / kind / DESIGN for kind in ("reports", "logs", "results"))
    sdc = read_text(results / end["sdc"])
    if not all(derate in sdc for derate in DERATES):
        raise FlowError(f"{results / end['sdc']}: the 5 % derate is missing")
    slack = read_corner_slack(reports / f"{end['report']}_corner_slack.rpt")
    power = read_power(reports / f"{end['report']}.rpt", end["title"])
    for corner in CORNERS:
        say(f"corner {corner}: setup slack {slack.get(corner, {}).get('max')} ps, "
            f"hold slack {slack.get(corner, {}).get('min')} ps, power {power[corner] * 1e3:.3f} mW")
    figures = {"setup_slack_ps": worst_slack(slack, "max"), "hold_slack_ps": worst_slack(slack, "min")}
    if end is FULL_ROUTE:
        figures["drc_violations"] = read_drc(logs / "5_2_route.log")
    figures["power_mw"] = power_mw(power)
    figures["cells"], figures["area_um2"] = read_cells(logs / end["metrics"], end["prefix"])
    return figures


def main():
    arguments = sys.argv[1:]
    end = FULL_ROUTE if "--full" in arguments else GLOBAL_ROUTE
    folders = [argument for argument in arguments if argument != "--full"]
    if len(folders) > 1 or not (folders or os.environ.get("SIGNOFF_DIR")):
        sys.exit("usage: python3 benches/flow.py [--full] [OUT]   (OUT defaults to $SIGNOFF_DIR)")
    out = Path(folders[0] if folders else os.environ["SIGNOFF_DIR"]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        run_flow(out, end["target"])
        figures = measure(out, end)
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    say(f"wall time {time.monotonic() - start:.0f} s")

    used = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime + children.ru_utime + children.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
