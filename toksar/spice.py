"""Batch ngspice driver"""

import concurrent.futures
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from toksar import corners as locked

SEED = 1
PER_DECK = 40
RETRIES = 32
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
MEASURE_FAILED = re.compile(r"(?i)^\s*(error: measure\s|\.meas\S*\s.*\sfailed!)")
PROBLEM = re.compile(r"(?i)^\s*(error|fatal)|aborted|timestep too small|could not find|no such (vector|model)")
MODELS = ("continuous", "library")
INCLUDE = re.compile(r"""(?i)^\.inc(?:lude)?\s+(?:"([^"\s]+)"|'([^'\s]+)'|([^"'\s]+))\s*$""")
KEPT = re.compile(r"parameters_\w+\.spice|models_global\.spice|models_fet\.spice")


class SimulationError(RuntimeError):
    """A run that cannot start: no kit, no simulator, or a corner or process the kit does not have."""


class MissingFigure(Exception):
    """Raised by a bench when a measure it needs is empty in a finished run."""


@dataclasses.dataclass(frozen=True)
class Run:
    folder: Path
    log: str
    values: dict
    problems: list
    corner: locked.Corner | None = None

    @property
    def failed(self):
        return bool(self.problems)

    def line(self, pattern):
        """The first log line that matches pattern, or ''."""
        return next((line.strip() for line in self.log.splitlines() if re.search(pattern, line)), "")


@dataclasses.dataclass(frozen=True)
class Result:
    figures: dict | None
    reason: str = ""

    @property
    def feasible(self):
        return self.figures is not None


class Bench:
    """A deck of independent circuits, one for each candidate, and the figures of each."""

    title = "toksar bench"
    model_check = False

    def deck(self, candidates):
        raise NotImplementedError

    def deck_at(self, candidates, corner):
        """The deck for a corner, where the circuit itself depends on it, such as a corner's wiring"""
        return self.deck(candidates)

    def figures(self, run, index, candidate):
        """The figures of candidate index of this deck, or MissingFigure where a measure it needs is empty."""
        raise NotImplementedError

    def culprits(self, run, count):
        """{index: log line} of the candidates that an aborted run's log names, where it names any."""
        return {}


def kit_file(folder, name, what):
    """A file of the sky130A kit's libs.tech under PDK_ROOT"""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError(f"PDK_ROOT is not set, so the kit's {what} cannot be loaded")
    path = Path(root) / "sky130A" / "libs.tech" / folder / name
    if not path.is_file():
        raise SimulationError(f"PDK_ROOT holds no sky130A {what} ({name} is missing)")
    return path


def library():
    return kit_file("combined", "sky130.lib.spice", "model library")


def sections():
    return set(re.findall(r"(?m)^\.lib\s+(\S+)", library().read_text(errors="replace")))


def model_lines(section, path=None):
    """The .param lines of a section of the model library and its includes of the continuous FET models, in order.

    Includes are kept only for the continuous folder's parameter files, models_global.spice and models_fet.spice,
    and are given as absolute paths. The discrete, diode, resistor, capacitor and bipolar models are left out.
    """
    path = Path(path).absolute() if path else library().absolute()
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SimulationError(f"cannot read the model library {path}: {error}") from None

    # find the section's lines
    name = section.lower()
    opening = re.compile(rf"(?i)\.lib\s+{re.escape(name)}")
    start = next((number for number, line in enumerate(lines) if opening.fullmatch(line.strip())), None)
    if start is None:
        raise SimulationError(f"{path.name} has no section {section}")
    body = []
    for number in range(start + 1, len(lines)):
        line = lines[number].strip()
        words = line.lower().split()
        if words[:1] == [".endl"]:
            if words[1:] not in ([], [name]):
                raise SimulationError(f"{path.name} line {number + 1}: section {section} ends with {line!r}")
            break
        if words[:1] == [".lib"]:
            raise SimulationError(f"{path.name} line {number + 1}: {line!r} opens inside section {section}")
        body.append((number + 1, line))
    else:
        raise SimulationError(f"{path.name}: section {section} has no .endl")

    # keep the parameters and the continuous FET includes
    kept = []
    fets = False
    last = ""
    for number, line in body:
        if not line or line.startswith("*"):
            continue
        where = f"{path.name} line {number}"
        if line.startswith("+") and last == "param":
            kept.append(line)
            continue
        if re.match(r"(?i)\.param\s+\S", line):
            kept.append(line)
            last = "param"
            continue
        match = INCLUDE.match(line)
        if not match:
            raise SimulationError(f"{where}: cannot read {line!r} in section {section}")
        last = "include"
        written = next(group for group in match.groups() if group)
        target = path.parent / written

        # check dropped files too, so that a broken kit fails here as it would under the full .lib
        if not target.is_file():
            raise SimulationError(f"{where}: section {section} includes {written}, which is missing")
        parts = Path(written).parts
        if len(parts) >= 2 and parts[-2] == "continuous" and KEPT.fullmatch(parts[-1]):
            kept.append(f'.include "{target}"')
            fets = fets or parts[-1] == "models_fet.spice"
    if not fets:
        raise SimulationError(f"section {section} of {path.name} includes no continuous/models_fet.spice")
    return kept


def resolve(corner):
    """A Corner from itself or from its name in the locked limits file."""
    if isinstance(corner, locked.Corner):
        return corner
    try:
        return locked.by_name(corner)
    except KeyError:
        raise SimulationError(f"corner {corner!r} is not in the limits file") from None


def header(corner, seed=SEED, mismatch=False, models=MODELS[0]):
    """Model, temperature, supply and seed lines. Mismatch is chosen apart from the seed.

    models "continuous" loads only the section's continuous FET models, and "library" the whole section by .lib.
    """
    section = corner.process + ("_mm" if mismatch else "")
    if models == "continuous":
        lines = [f"* continuous FET models of section {section} of {library().name}", *model_lines(section)]
    elif models == "library":
        lines = [f'.lib "{library()}" {section}']
    else:
        raise ValueError(f"models must be one of {', '.join(MODELS)}, not {models!r}")
    return "\n".join(lines + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", f".option seed={seed}"]) + "\n"


def run_deck(folder, text, model_check=False):
    """Run the deck text as run.sp in folder on one thread, and return its log and problems.

    Problems are the log's error lines other than empty measures, which the bench judges, and a failed exit.
    """
    folder = Path(folder)
    init = "set num_threads=1\nset ngbehavior=hsa\n" + ("" if model_check else "set ng_nomodcheck\n")
    (folder / ".spiceinit").write_text(init)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    problems = [line.strip() for line in log.splitlines() if PROBLEM.search(line) and not MEASURE_FAILED.match(line)]
    if done.returncode:
        problems.append(f"ngspice exited with status {done.returncode}")
    return log, problems


def simulate(body, folder, corner, title="toksar run", seed=SEED, mismatch=False, model_check=False,
             models=MODELS[0]):
    """Run one deck in an emptied folder and return its log, printed values and problems. Never raises on a failed run."""
    folder = Path(folder)
    lines = header(corner, seed, mismatch, models)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    log, problems = run_deck(folder, f"* {title} at {corner.name}\n{lines}{body}\n.end\n", model_check)
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    problems += [f"{name} = {value} is not finite" for name, value in values.items() if not math.isfinite(value)]
    return Run(folder, log, values, problems, corner)


def cores():
    """The cores that this process may run on, which taskset can make fewer than the machine's"""
    return len(os.sched_getaffinity(0)) or 1


@dataclasses.dataclass
class _Job:
    corner: locked.Corner
    indices: list
    folder: Path
    batch: int


def evaluate(bench, candidates, corners, folder, workers=None, per_deck=PER_DECK, retries=RETRIES, seed=SEED,
             mismatch=False, report=None, models=MODELS[0]):
    """{corner name: [Result of each candidate]} of every candidate at every corner.

    Candidates are cut into decks of at most per_deck. A deck that aborts is split in halves, or into the candidates
    that its log names and the rest, and each candidate whose measure is empty is rerun alone, until the failing
    candidate stands alone and is returned infeasible with the log line that condemned it. Each deck may be rerun
    at most retries times in all.
    """
    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on PATH")
    if per_deck < 1 or retries < 0:
        raise ValueError(f"per_deck must be at least 1 and retries at least 0, not {per_deck} and {retries}")
    if models not in MODELS:
        raise ValueError(f"models must be one of {', '.join(MODELS)}, not {models!r}")
    chosen = [resolve(corner) for corner in corners]

    # check every corner's section before the first run
    known = sections()
    for corner in chosen:
        section = corner.process + ("_mm" if mismatch else "")
        if section not in known:
            raise SimulationError(f"corner {corner.name} asks for process {section!r}, which the kit does not have")
        header(corner, seed, mismatch, models)
    report = report or (lambda text: print(text, file=sys.stderr, flush=True))
    workers = workers or cores()
    folder = Path(folder)
    candidates = list(candidates)
    results = {corner.name: [None] * len(candidates) for corner in chosen}
    reruns = {}
    done = 0

    def job(corner, indices, batch):
        reruns[corner.name, batch] = reruns.get((corner.name, batch), -1) + 1
        count = reruns[corner.name, batch]
        name = f"deck{batch:03d}" + (f"-rerun{count:02d}" if count else "")
        return _Job(corner, indices, folder / corner.name / name, batch)

    def run(task):
        started = time.monotonic()
        body = bench.deck_at([candidates[index] for index in task.indices], task.corner)
        outcome = simulate(body, task.folder, task.corner, bench.title, seed, mismatch, bench.model_check, models)
        return outcome, time.monotonic() - started

    def settle(task, outcome):
        """Results for what the run decided, and the (candidates, reason) groups it leaves to rerun."""
        indices = task.indices
        if outcome.failed and len(indices) == 1:
            results[task.corner.name][indices[0]] = Result(None, f"{task.folder.name}: {outcome.problems[0]}")
            return []
        if outcome.failed:
            named = {indices[local]: line for local, line in bench.culprits(outcome, len(indices)).items()
                     if 0 <= local < len(indices)}
            if named:
                rest = [index for index in indices if index not in named]
                groups = [([index], line) for index, line in named.items()]
                return groups + ([(rest, outcome.problems[0])] if rest else [])
            middle = len(indices) // 2
            return [(indices[:middle], outcome.problems[0]), (indices[middle:], outcome.problems[0])]
        missing = []
        for local, index in enumerate(indices):
            try:
                results[task.corner.name][index] = Result(bench.figures(outcome, local, candidates[index]))
            except MissingFigure as error:
                if len(indices) == 1:
                    results[task.corner.name][index] = Result(None, f"{task.folder.name}: {error}")
                else:
                    missing.append(([index], str(error)))
        return missing

    # queue the first decks
    queue = [job(corner, list(range(start, min(start + per_deck, len(candidates)))), start // per_deck)
             for corner in chosen for start in range(0, len(candidates), per_deck)]
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        running = {pool.submit(run, task): task for task in queue}
        while running:
            finished, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in finished:
                task = running.pop(future)
                outcome, seconds = future.result()
                done += 1
                groups = settle(task, outcome)
                state = f"failed: {outcome.problems[0]}" if outcome.failed else "finished"
                report(f"spice: {bench.title} at {task.corner.name}, {len(task.indices)} candidates in {task.folder.name}, "
                       f"{state} in {seconds:.1f} s ({done} runs done, {len(running) + len(groups)} to go)")

                # rerun what the run left undecided, within the deck's count of reruns
                for group, reason in groups:
                    if reruns[task.corner.name, task.batch] >= retries:
                        for index in group:
                            results[task.corner.name][index] = Result(None, f"no rerun left after {retries} reruns of its deck: {reason}")
                        continue
                    follow = job(task.corner, group, task.batch)
                    running[pool.submit(run, follow)] = follow
    return results


def evaluate_one(bench, candidates, corner, folder, **options):
    """[Result of each candidate] at one corner."""
    return evaluate(bench, candidates, [corner], folder, **options)[resolve(corner).name]
