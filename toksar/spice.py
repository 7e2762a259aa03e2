"""Batch ngspice runs at the kit's corners."""

import math
import os
import re
import subprocess
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class SimulationError(RuntimeError):
    pass


def models(corner, mismatch=False):
    """The line that loads the kit's models at a corner."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    section = corner.process + ("_mm" if mismatch else "")
    return f'.lib "{root}/sky130A/libs.tech/combined/sky130.lib.spice" {section}'


def header(corner, seed=None):
    lines = [models(corner, seed is not None), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".option seed={seed}"] if seed is not None else []
    return "\n".join(lines) + "\n"


def run(deck_body, folder, corner, title="toksar run", seed=None, may_fail=False):
    """Run one deck at one corner in its own folder. Returns {name: value} of the lines 'name = number'.

    Any ngspice error, a non-zero exit or a non-finite printed value raises SimulationError. With may_fail,
    a measure that finds nothing is only left out of the values.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "run.sp"
    deck.write_text(f"* {title} at {corner.name}\n{header(corner, seed)}{deck_body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    problems = [line for line in log.split("\n") if re.search(r"(?i)^\s*error|aborted|timestep too small|could not find", line)
                and not (may_fail and re.match(r"\s*Error: measure\s+\S+\s+.*(out of interval|failed)", line))]
    if done.returncode or problems:
        raise SimulationError(f"ngspice failed at {corner.name} in {folder}: {(problems or ['exit %d' % done.returncode])[0]}")
    values = {}
    for line in log.split("\n"):
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    if any(not math.isfinite(value) for value in values.values()):
        raise SimulationError(f"a non-finite value at {corner.name} in {folder}")
    return values
