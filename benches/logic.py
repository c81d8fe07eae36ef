"""Bench logic: lint, synthesis, reset test and the closed-loop cases of the control logic."""
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import osc  # noqa: E402
from spice import Bench, BenchError  # noqa: E402

SOURCES = ["jorvane_pkg.sv", "jorvane_sync.sv", "jorvane_reset.sv", "jorvane_search.sv", "jorvane_lockdet.sv",
           "jorvane_rail.sv", "jorvane_cfg.sv", "jorvane_heal.sv", "jorvane_ctrl.sv", "jorvane_logic.sv"]
TOP = "jorvane_logic"
TABLE = ROOT / "rtl" / "icp_table.mem"
TOOLS = ["verilator", "iverilog", "vvp", "yosys", "ngspice"]
SHAPE_BAND = 11          # the band whose f(vctrl) shape stands for every band's
CASES = ["cold_start", "ratio_steps", "sel_changes", "torn_cfg", "refused_cfg", "reference_loss", "fb_death",
         "railed_vctrl", "calibration_fails", "lost_lock", "healing", "lock_timeout"]


def sources():
    paths = [ROOT / "rtl" / name for name in SOURCES]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise BenchError(f"missing sources: {', '.join(missing)}")
    return [str(path) for path in paths]


def tool_run(bench, name, command, cwd=None):
    """Run one tool; return its output. A missing tool is an error, its exit code is the caller's to judge."""
    bench.say(f"{name}: {' '.join(command[:3])} ...")
    done = subprocess.run(command, cwd=cwd or ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (bench.dir / f"{name}.log").write_text(text)
    return done.returncode, text


def lint(bench):
    """Verilator -Wall warnings and errors (each one a failure)."""
    code, text = tool_run(bench, "lint", ["verilator", "--lint-only", "-Wall", "--top-module", TOP] + sources())
    found = len(re.findall(r"(?m)^%(Warning|Error)", text))
    if code and not found:
        raise BenchError(f"verilator exited {code} with no message; see {bench.dir / 'lint.log'}")
    return found


def synthesis(bench):
    """Yosys reads the RTL with slang and synthesises it; 1 when it fails, else 0."""
    script = (f"read_slang {' '.join(sources())} --top {TOP} -G ICP_TABLE=\"{TABLE}\"; "
              f"synth -top {TOP}; check -assert; stat")
    code, text = tool_run(bench, "synth", ["yosys", "-q", "-l", str(bench.dir / "synth_yosys.log"), "-p", script])
    cells = re.findall(r"(?m)^\s+(\d+)\s+cells\s*$", (bench.dir / "synth_yosys.log").read_text())
    if code or not cells:
        bench.say(f"synthesis failed; see {bench.dir / 'synth.log'}")
        return 1, 0
    return 0, int(cells[-1])


def reset_test(bench):
    """The reset test in Icarus: (unknown output bits, wrong reset values)."""
    image = bench.dir / "reset.vvp"
    code, text = tool_run(bench, "reset_build", ["iverilog", "-g2012", f"-Preset_tb.ICP_TABLE=\"{TABLE}\"",
                                                 "-o", str(image)] + sources() + [str(ROOT / "tb" / "reset_tb.sv")])
    if code:
        raise BenchError(f"iverilog could not build the reset test; see {bench.dir / 'reset_build.log'}")
    code, text = tool_run(bench, "reset", ["vvp", "-n", str(image)])
    if code or re.search(r"(?mi)^\s*(warning|error)\b|unable to open|not enough words", text):
        raise BenchError(f"the reset test did not run clean; see {bench.dir / 'reset.log'}")
    figures = dict(re.findall(r"(?m)^(reset_\w+) = (\d+)$", text))
    if set(figures) != {"reset_checks", "reset_unknown_outputs", "reset_value_errors"} or int(figures["reset_checks"]) < 40:
        raise BenchError(f"the reset test printed no full result; see {bench.dir / 'reset.log'}")
    return int(figures["reset_unknown_outputs"]), int(figures["reset_value_errors"])


def plant_figures(bench):
    """The band frequencies at vmid, one band's shape over vctrl, the flags and the pump, at this corner."""
    bench.say("bias: vmid and the rail flags' trip points")
    vmid, v_hi, v_lo = osc.bias_flags(bench)
    vmid = round(vmid, 4)
    bench.say(f"vmid {vmid:.3f} V, vlo below {v_lo:.3f} V, vhi above {v_hi:.3f} V")
    bench.say("every band at vmid, through the bias block")
    at_mid = osc.band_curves(bench, osc.BANDS, [vmid])
    edges = [round(v_lo, 4), round(v_hi, 4)]
    bench.say(f"band {SHAPE_BAND} at the flags' trip points, for the shape of f(vctrl)")
    shape = osc.band_curves(bench, [SHAPE_BAND], edges)
    f_ref = at_mid[(SHAPE_BAND, vmid)][0]
    bands = []
    for band in osc.BANDS:
        f_mid = at_mid[(band, vmid)][0]
        points = [(v, f_mid * shape[(SHAPE_BAND, v)][0] / f_ref) for v in edges]
        bands.append(sorted(points + [(vmid, f_mid)]))
    if any(not math.isfinite(f) for points in bands for _, f in points):
        raise measure.MeasureError("a ring gave under three periods")
    pump = {}
    for code in sorted(set(read_table())):
        bench.say(f"pump currents at icp {code:03b}")
        grid, up, dn, _ = osc.pump_currents(bench, code)
        pump[code] = (list(map(float, grid)), list(map(float, up)), list(map(float, dn)))
    return {"vdd": bench.vdd, "vmid": vmid, "v_hi": v_hi, "v_lo": v_lo, "bands": bands, "pump": pump}


def read_table(path=TABLE):
    """The icp code of each band: a title comment, then 16 lines of three binary digits."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path}: no such table")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    codes = lines[1:]
    if not lines or not lines[0].startswith("//") or len(codes) != 16 or \
            not all(re.fullmatch(r"[01]{3}", code) for code in codes):
        raise BenchError(f"{path}: a title comment and 16 codes of three binary digits wanted")
    return [int(code, 2) for code in codes]


def read_reports(path):
    """{case: entry} from the cases' JSON lines; an unparsed line is an error."""
    path = Path(path)
    reported = {}
    if not path.exists():
        return reported
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
            reported[entry["case"]] = entry
            if not isinstance(entry["failures"], list) or not isinstance(entry["figures"], dict):
                raise TypeError
        except (ValueError, KeyError, TypeError):
            raise BenchError(f"{path}:{number}: unparsed case report") from None
    return reported


def count_failures(cases, broken, reported):
    """Failed checks over the cases: each message counts; a case that stopped with none, or never reported, is one."""
    counts = {}
    for case in cases:
        entry = reported.get(case)
        if entry is None or case not in broken:
            counts[case] = 1
        else:
            counts[case] = max(len(entry["failures"]), 1 if broken[case] else 0)
    return counts


def twin_mismatches(reported):
    """Edges where the model's Controller, clocked beside the RTL, set other pins; nan if it could not run."""
    tallies = [entry.get("twin") for entry in reported.values()]
    if not tallies or any(not tally or tally.get("error") or not tally.get("compared") for tally in tallies):
        return math.nan
    return sum(tally["mismatches"] for tally in tallies)


def worst_figure(reported, prefix):
    """The largest figure whose name starts with prefix over every case; nan if none, or if any is not finite."""
    values = [value for entry in reported.values() for name, value in entry["figures"].items()
              if name.startswith(prefix)]
    if not values or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        return math.nan
    return float(max(values))


def closed_loop(bench, plant_path):
    """The cocotb cases in Icarus around the model's plant: (failures, figures of every case)."""
    from cocotb_tools.runner import get_runner
    build = bench.dir / "sim_build"
    results = bench.dir / "cases.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    bench.say("cocotb: building the logic in Icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build, parameters={"ICP_TABLE": f'"{TABLE}"'},
                 timescale=("1ps", "1ps"), always=True, log_file=bench.dir / "cocotb_build.log")
    bench.say(f"cocotb: running {len(CASES)} cases")
    xml = bench.dir / "cases.xml"
    env = {"JORVANE_PLANT": str(plant_path), "JORVANE_RESULTS": str(results),
           "PYTHONPATH": os.pathsep.join([str(ROOT / "tb"), str(ROOT), os.environ.get("PYTHONPATH", "")])}
    try:
        runner.test(hdl_toplevel=TOP, test_module="cases", test_dir=ROOT / "tb", build_dir=build, results_xml=xml,
                    extra_env=env, log_file=bench.dir / "cocotb.log")
    except SystemExit as stop:
        raise BenchError(f"cocotb stopped ({stop}); see {bench.dir / 'cocotb.log'}") from None
    if not xml.exists():
        raise BenchError(f"cocotb wrote no results; see {bench.dir / 'cocotb.log'}")
    tests = {case.get("name"): case for case in ElementTree.parse(xml).iter("testcase")}
    broken = {name: test.find("failure") is not None or test.find("error") is not None for name, test in tests.items()}
    reported = read_reports(results)
    counts = count_failures(CASES, broken, reported)
    for case in CASES:
        entry = reported.get(case)
        if entry is None:
            bench.say(f"case {case}: did not run or reported nothing")
            continue
        for message in entry["failures"][:10]:
            bench.say(f"  {message}")
        bench.say(f"case {case}: {counts[case]} failed checks over {entry['edges']} fb edges")
        twin = entry.get("twin") or {}
        if twin.get("error"):
            bench.say(f"case {case}: the model's Controller could not run: {twin['error']}")
        elif twin.get("mismatches"):
            bench.say(f"case {case}: the model's Controller set other pins on {twin['mismatches']} of "
                      f"{twin['compared']} edges")
    return sum(counts.values()), reported


def main():
    bench = Bench("logic")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        bench.fail(f"missing tools: {', '.join(missing)}")
    try:
        import cocotb_tools.runner  # noqa: F401
    except ImportError:
        bench.fail("the cocotb package is not installed")
    try:
        warnings = lint(bench)
        bench.say(f"lint: {warnings} warnings")
        synth_failed, cells = synthesis(bench)
        bench.say(f"synthesis: {cells} cells")
        unknown, wrong = reset_test(bench)
        bench.say(f"reset test: {unknown} unknown output bits, {wrong} wrong reset values")
        plant = bench.dir / "plant.json"
        plant.write_text(json.dumps(plant_figures(bench)))
        case_failures, reported = closed_loop(bench, plant)
    except (BenchError, measure.MeasureError) as error:
        bench.fail(str(error))

    # the worst delay from the reference's last edge to the lost-reference flag, over the loss cases
    lor_periods = worst_figure(reported, "lor_ref_periods")
    relock = worst_figure(reported, "relock_us")
    used = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime + children.ru_utime + children.ru_stime
    figures = {"failures": warnings + synth_failed + wrong + case_failures, "lint_warnings": warnings,
               "synth_cells": cells, "reset_unknown_outputs": unknown, "reset_value_errors": wrong,
               "case_failures": case_failures, "lor_ref_periods": lor_periods,
               "relock_worst_us": relock, "model_mismatch_edges": twin_mismatches(reported), "cpu_s": cpu}
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
