"""Throughput of the ngspice driver"""

import argparse
import sys
import time
from pathlib import Path

from toksar import design as sizes, spice
from toksar.benches import cell as cell_bench
from toksar.studies import cell_sizing

CORNERS = ("tt", "ss_cold", "sf_cold")
LOAD_CORNER = "ss_cold"
LOAD_REPEATS = 3


class Chain(spice.Bench):
    """Five inverters of the project's four cell flavours, each candidate a load in fF on the last output.

    The figures are the fall and rise delays of the chain, the charge its supplies deliver over the transient and
    each stage's leakage at the operating point, with the input low.
    """

    title = "inverter chain"
    stages = (("nfet_01v8", "pfet_01v8_lvt"), ("nfet_01v8_lvt", "pfet_01v8_hvt"), ("nfet_01v8", "pfet_01v8_hvt"),
              ("nfet_01v8_lvt", "pfet_01v8_lvt"), ("nfet_01v8", "pfet_01v8_lvt"))
    lengths = {"pfet_01v8_lvt": 0.35}

    def deck_at(self, candidates, corner):
        vdd, half = f"{corner.vdd:g}", f"{corner.vdd / 2:g}"
        lines = [f"vin in 0 pulse(0 {vdd} 100p 50p 50p 1.2n 10n)"]
        control = [".control", "set numdgt=15", "op"]
        transient = ["tran 2p 2.8n"]
        for index, load in enumerate(candidates):
            previous = "in"
            for stage, (nfet, pfet) in enumerate(self.stages, 1):
                node, supply = f"c{index}n{stage}", f"c{index}s{stage}"
                lines += [f"vs{index}s{stage} {supply} 0 {vdd}",
                          f"xn{index}s{stage} {node} {previous} 0 0 sky130_fd_pr__{nfet} w=0.42 l=0.15",
                          f"xp{index}s{stage} {node} {previous} {supply} {supply} sky130_fd_pr__{pfet} w=0.84 "
                          f"l={self.lengths.get(pfet, 0.15):g}"]
                previous = node
            lines.append(f"cl{index} {previous} 0 {load:g}f")
            leaks = [f"leak{index}s{stage}" for stage in range(1, len(self.stages) + 1)]
            control += [f"let {leak} = -i(vs{index}s{stage})" for stage, leak in enumerate(leaks, 1)]
            control.append("print " + " ".join(leaks))
            drawn = " + ".join(f"i(vs{index}s{stage})" for stage in range(1, len(self.stages) + 1))
            transient += [f"meas tran fall{index} trig v(in) val={half} rise=1 targ v({previous}) val={half} fall=1",
                          f"meas tran rise{index} trig v(in) val={half} fall=1 targ v({previous}) val={half} rise=1",
                          f"let drawn{index} = integ(-({drawn}))", f"let charge{index} = drawn{index}[length(drawn{index}) - 1]",
                          f"print charge{index}"]
        return "\n".join(lines + control + transient + [".endc"])

    def figures(self, run, index, candidate):
        names = {figure: f"{figure}{index}" for figure in ("fall", "rise", "charge")}
        names |= {f"leak_{stage}": f"leak{index}s{stage}" for stage in range(1, len(self.stages) + 1)}
        missing = [name for name in names.values() if name not in run.values]
        if missing:
            raise spice.MissingFigure(run.line(rf"(?i)\b{missing[0]}\b.*failed") or f"{missing[0]} is empty")
        return {figure: run.values[name] for figure, name in names.items()}


def load_times(folder, corner=LOAD_CORNER, repeats=LOAD_REPEATS):
    """{models: best seconds} of one ngspice run of the chain with each model header, which must agree."""
    corner = spice.resolve(corner)
    chain = Chain()
    body = chain.deck_at([2], corner)
    best, figures = {}, {}
    for repeat in range(repeats):
        for models in spice.MODELS:
            started = time.monotonic()
            run = spice.simulate(body, Path(folder) / models, corner, chain.title, models=models)
            seconds = time.monotonic() - started
            if run.failed:
                raise spice.SimulationError(f"the chain failed with the {models} models: {run.problems[0]}")
            best[models] = min(best.get(models, seconds), seconds)
            figures[models] = chain.figures(run, 0, 2)
    if figures["continuous"] != figures["library"]:
        raise spice.SimulationError(f"the chain's figures differ between the model headers: {figures}")
    return best


def timed(label, candidates, options, per_deck, models):
    """Results and evaluations per second of every candidate at every corner."""
    print(f"throughput: {label}, {len(candidates)} candidates at {len(CORNERS)} corners, {per_deck} a deck, "
          f"{models} models")
    started = time.monotonic()
    results = spice.evaluate(cell_bench.Write(), candidates, CORNERS, Path(options.folder) / label.replace(" ", "_"),
                             workers=options.workers, per_deck=per_deck, report=lambda text: None, models=models)
    seconds = time.monotonic() - started
    rate = len(candidates) * len(CORNERS) / seconds
    print(f"throughput: {label} took {seconds:.1f} s, {rate:.2f} evaluations/s")
    return results, rate


def largest_difference(first, second):
    """The largest write-time difference in ps between two evaluations, or None where feasibility differs."""
    worst = 0.0
    for corner in CORNERS:
        for one, other in zip(first[corner], second[corner]):
            if one.feasible != other.feasible:
                print(f"throughput: a candidate at {corner} is feasible one way only ({one.reason or other.reason})")
                return None
            if one.feasible:
                worst = max(worst, abs(one.figures["write_time"] - other.figures["write_time"]))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/studies/throughput")
    parser.add_argument("--workers", type=int, default=spice.cores())
    parser.add_argument("--per-deck", type=int, default=spice.PER_DECK)
    options = parser.parse_args(argv)
    candidates = [design for _, design in cell_sizing.candidates(sizes.load())]
    print(f"throughput: {spice.cores()} cores, {options.workers} workers, write-time sweep of the cell-sizing study")

    # time one small run with each model header
    print(f"throughput: five-inverter chain at {LOAD_CORNER}, best of {LOAD_REPEATS} runs with each model header")
    seconds = load_times(Path(options.folder) / "load")
    print(f"throughput: chain run took {seconds['continuous']:.2f} s with the continuous models, "
          f"{seconds['library']:.2f} s with the full library, ratio {seconds['library'] / seconds['continuous']:.1f}")

    # run the same evaluations three ways
    batched, batched_rate = timed("batched", candidates, options, options.per_deck, "continuous")
    library, library_rate = timed("batched full library", candidates, options, options.per_deck, "library")
    single, single_rate = timed("one process each", candidates, options, 1, "continuous")

    # check the headers agree exactly and report the deck sizes' difference
    headers = largest_difference(batched, library)
    if headers is None:
        return 1
    print(f"throughput: largest write-time difference between the model headers {headers:.3f} ps")
    if headers:
        print("throughput: the continuous models and the full library give different write times")
        return 1
    decks = largest_difference(batched, single)
    if decks is None:
        return 1
    print(f"throughput: largest write-time difference between batched and one process each {decks:.3f} ps")
    print(f"throughput: batched {batched_rate:.2f} evaluations/s, batched full library {library_rate:.2f} evaluations/s, "
          f"ratio {batched_rate / library_rate:.1f}")
    print(f"throughput: batched {batched_rate:.2f} evaluations/s, one process each {single_rate:.2f} evaluations/s, "
          f"ratio {batched_rate / single_rate:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
