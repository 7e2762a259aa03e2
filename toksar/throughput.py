"""Throughput of batched against one-process evaluation"""

import argparse
import os
import sys
import time
from pathlib import Path

from toksar import design as sizes, spice
from toksar.benches import cell as cell_bench
from toksar.studies import cell_sizing

CORNERS = ("tt", "ss_cold", "sf_cold")


def timed(label, candidates, options, per_deck):
    """Results and evaluations per second of every candidate at every corner."""
    print(f"throughput: {label}, {len(candidates)} candidates at {len(CORNERS)} corners, {per_deck} a deck")
    started = time.monotonic()
    results = spice.evaluate(cell_bench.Write(), candidates, CORNERS, Path(options.folder) / label.replace(" ", "_"),
                             workers=options.workers, per_deck=per_deck, report=lambda text: None)
    seconds = time.monotonic() - started
    rate = len(candidates) * len(CORNERS) / seconds
    print(f"throughput: {label} took {seconds:.1f} s, {rate:.2f} evaluations/s")
    return results, rate


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/studies/throughput")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--per-deck", type=int, default=spice.PER_DECK)
    options = parser.parse_args(argv)
    candidates = [design for _, design in cell_sizing.candidates(sizes.load())]
    print(f"throughput: {os.cpu_count()} cores, {options.workers} workers, write-time sweep of the cell-sizing study")

    # run the same evaluations both ways
    batched, batched_rate = timed("batched", candidates, options, options.per_deck)
    single, single_rate = timed("one process each", candidates, options, 1)

    # check both ways agree
    worst = 0.0
    for corner in CORNERS:
        for many, one in zip(batched[corner], single[corner]):
            if many.feasible != one.feasible:
                print(f"throughput: a candidate at {corner} is feasible one way only ({many.reason or one.reason})")
                return 1
            if many.feasible:
                worst = max(worst, abs(many.figures["write_time"] - one.figures["write_time"]))
    print(f"throughput: largest write-time difference between the two ways {worst:.3f} ps")
    print(f"throughput: batched {batched_rate:.2f} evaluations/s, one process each {single_rate:.2f} evaluations/s, "
          f"ratio {batched_rate / single_rate:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
