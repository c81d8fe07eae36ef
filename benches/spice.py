"""ngspice runs for the command benches."""
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mismatch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
ERRORS = re.compile(r"(?mi)^\s*(error\b(?!: measure)(?!: &)|fatal\b)|simulation\(s\) aborted|timestep too small|"
                    r"no such vector|unable to open|undefined parameter|singular matrix|unknown subckt")
STALL = re.compile(r"(?i)timestep too small")


def failure(log):
    """The words that name a failed run: a stall where there is one, since singular-matrix warnings come before a
    stall (the whole loop's cycles at tt, on refmon's node, 7200a7b) and the callers run a stall again at a finer
    step; else the first of ngspice's errors; None for a clean log."""
    found = STALL.search(log) or ERRORS.search(log)
    return found[0] if found else None


# a deck's own count, where its control prints `rusage traniter tranpoints` (the last print is the run's total)
COUNTS = {"iterations": re.compile(r"Transient iterations = (\d+)"),
          "points": re.compile(r"Transient timepoints = (\d+)")}

# Kit inverters for the benches' drivers (the kit's LVT library, as its .sp netlist gives them)
KIT_LIBRARY = "asap7/netlist/asap7sc7p5t_28_L.sp"
KIT_CELLS = ["INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L", "INVx8_ASAP7_75t_L"]
DRIVER = """.subckt drive in out vdd vss
xa vss vdd in mid INVx2_ASAP7_75t_L
xb vss vdd mid out INVx4_ASAP7_75t_L
.ends drive
"""


class BenchError(Exception):
    """A simulation that failed, stalled on every step, or printed an error."""


def kit_cells(names=KIT_CELLS):
    """The named kit cells with the parasitic subcircuits they call, as ngspice reads them (devices N..., no W)."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk) / KIT_LIBRARY
    if not path.exists():
        raise BenchError(f"{path}: the kit's cell netlist is missing")
    text = re.sub(r"\n\+", " ", path.read_text())
    blocks = {m[1]: m[0] for m in re.finditer(r"(?ms)^\.subckt (\S+)\s.*?^\.ends\b", text)}
    wanted, order = list(names), []
    while wanted:
        name = wanted.pop()
        if name in order:
            continue
        if name not in blocks:
            raise BenchError(f"{path}: no cell {name}")
        order.append(name)
        wanted += re.findall(r"(?m)^x\S+\s.*\s(\S+)\s*$", blocks[name])
    body = "\n".join(blocks[name] for name in reversed(order))
    body = re.sub(r"(?m)^M(\S+)", r"NM\1", body)
    body = re.sub(r"\s\$\S+", "", body)
    return re.sub(r"(?i)\sW=\S+", "", body) + "\n"


class Bench:
    """One command bench at one corner: its folder, header, netlist, and the CPU time of its ngspice runs."""

    def __init__(self, name):
        self.name = name
        try:
            self.dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            self.fail(f"{missing} is not set: run it through signoff (signoff sim signoff/pll.toml {name})")
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "25"))
        self.kr = float(os.environ.get("SIGNOFF_KR", "1"))
        self.kc = float(os.environ.get("SIGNOFF_KC", "1"))
        self.cpu = {}
        self.counts = {key: 0 for key in COUNTS}
        (self.dir / "kit_cells.spice").write_text(kit_cells() + DRIVER)
        self._seeded = set()

    def fail(self, text):
        print(f"{self.name} bench failed: {text}", file=sys.stderr)
        sys.exit(1)

    def say(self, text):
        """Report progress on stderr, which signoff keeps in the run's log."""
        print(f"{self.name}: {text}", file=sys.stderr, flush=True)

    def _sources(self, seed):
        """Header and netlist for nominal devices (seed None) or for one mismatch seed."""
        if seed is None:
            return self.header, self.netlist
        header, netlist = self.dir / f"header_seed{seed}.spice", self.dir / "cells_mismatch.spice"
        if seed not in self._seeded:
            header.write_text(mismatch.seeded(self.header.read_text(), seed))
            if not netlist.exists():
                netlist.write_text(mismatch.with_offsets(self.netlist.read_text()))
            self._seeded.add(seed)
        return header, netlist

    def run(self, name, body, steps=None, seed=None):
        """Run one deck and return its log. The body's .tran line may hold MAXSTEP, which takes each of `steps`
        (seconds) in turn while ngspice stops with "Timestep too small". Any other error raises BenchError."""
        header, netlist = self._sources(seed)
        steps = list(steps or [None])
        if steps[0] is not None and "MAXSTEP" not in body:
            raise BenchError(f"deck {name}: steps given, but its .tran line has no MAXSTEP")
        for k, step in enumerate(steps):
            text = body if step is None else body.replace("MAXSTEP", f"{step:.4g}")
            deck = self.dir / f"{name}.sp"
            deck.write_text(f"* {name}\n.include {header}\n.include {netlist}\n.include kit_cells.spice\n{text}\n.end\n")
            before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.dir, capture_output=True, text=True)
            self.cpu[name] = self.cpu.get(name, 0.0) + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
            log = done.stdout + done.stderr
            for key, pattern in COUNTS.items():
                found = pattern.findall(log)
                self.counts[key] += int(found[-1]) if found else 0
            (self.dir / f"{name}.log").write_text(log)
            if STALL.search(log) and k + 1 < len(steps):
                (self.dir / f"{name}.stall{k}.log").write_text(log)
                self.say(f"{name} stalled at a maximum step of {step * 1e12:.3g} ps; trying {steps[k + 1] * 1e12:.3g} ps")
                continue
            found = failure(log)
            if done.returncode or found:
                raise BenchError(f"ngspice {name}: {found or 'exit code %d' % done.returncode}; "
                                 f"see {self.dir / (name + '.log')}")
            return log
        raise BenchError(f"ngspice {name}: no step served")

    def cpu_s(self):
        return sum(self.cpu.values())

    def report(self, figures):
        """Print each figure as `name = value`, then the bench's CPU time."""
        for name, value in figures.items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
        print(f"cpu_s = {self.cpu_s():.1f}")


def corner_setup(name, folder, cells):
    """Write a header and netlist for a corner of signoff/pll.limits.toml into folder and point the SIGNOFF_
    variables at them, as signoff does for a bench, so that a bench can run outside signoff (long make targets)."""
    limits = tomllib.loads((ROOT / "signoff" / "pll.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    if name not in corners:
        raise BenchError(f"no corner {name} in signoff/pll.limits.toml (corners: {', '.join(corners)})")
    corner = corners[name]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    model = Path(pdk) / "asap7" / "models" / "ngspice" / f"7nm_{corner['process'].upper()}.pm"
    if not model.exists():
        raise BenchError(f"{model} is missing")
    params = corner.get("params", {})
    header = [f"* {name}", f".include {model}", ".option seed=1", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}", f".param kr={params.get('kr', 1.0)}", f".param kc={params.get('kc', 1.0)}",
              f'.include "{ROOT / "circuits" / "wires_1x.spice"}"']
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "cells.spice").write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in cells))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    os.environ.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                       "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_VDD": str(corner["vdd"]),
                       "SIGNOFF_CORNER": name, "SIGNOFF_TEMP": str(corner["temp"]),
                       "SIGNOFF_KR": str(params.get("kr", 1.0)), "SIGNOFF_KC": str(params.get("kc", 1.0))})
