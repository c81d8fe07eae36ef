"""Mismatch for the command benches: the named fixed seeds, and a netlist with a threshold offset on every device.

The specification's mismatch is a 20 mV sigma threshold offset. Each ASAP7 device line gets
delvtrand={agauss(0, 0.02, 1)}; ngspice draws it anew for every instance of every subcircuit, from the
generator that the deck's first `.option seed=S` starts (a later one is ignored), so a seed names one whole
sample of the circuit.
"""
import re

SIGMA_V = 0.02
SEEDS = [101, 202, 303, 404, 505, 606, 707, 808]   # the named fixed seeds (8, plan section 5)


def with_offsets(netlist: str) -> str:
    """Every device line (a name starting with N) with a random threshold offset, before any inline comment."""
    out = []
    for line in netlist.split("\n"):
        if re.match(r"(?i)^\s*N\S*\s", line):
            cut = re.search(r"\s(;|\$\s)", line)
            body, comment = (line[:cut.start()], line[cut.start():]) if cut else (line, "")
            line = f"{body.rstrip()} delvtrand={{agauss(0, {SIGMA_V}, 1)}}{comment}"
        out.append(line)
    return "\n".join(out)


def seeded(header: str, seed: int) -> str:
    """The corner's header with its seed option set to this seed (ngspice keeps the first one it reads)."""
    text, count = re.subn(r"(?im)^(\.options?\s.*\bseed\s*=\s*)\d+", rf"\g<1>{seed}", header)
    return text if count else f".option seed={seed}\n{header}"
