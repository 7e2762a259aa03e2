"""Cost of an offset sample against the samples in its deck"""

import argparse
import sys
import time
from pathlib import Path

from toksar import design as sizes
from toksar.benches import cell as cell_bench
from toksar.predict import evaluate, extract
from toksar.studies import sense_amp

PER_DECK = (1, 2, 5, 10, 30)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=30, help="samples at each deck size")
    parser.add_argument("--folder", type=Path, default=Path("build/studies/offset_decks"))
    options = parser.parse_args(argv)
    design = sizes.load()
    found = extract.extract(design, options.folder / "cells")
    text = cell_bench.renamed(found.amplifier, design["amplifier"]["name"])
    print(f"offset decks: {options.samples} samples of the extracted amplifier at {options.corner}, one deck at a time")

    # time each deck size on one worker
    for per_deck in PER_DECK:
        decks = -(-options.samples // per_deck)
        started, wall = evaluate.core_seconds(), time.monotonic()
        offsets, _ = sense_amp.sample_offsets(text, options.corner, decks * per_deck, options.folder / f"per_deck{per_deck}",
                                              chunks=decks, workers=1)
        used, wall = evaluate.core_seconds() - started, time.monotonic() - wall
        print(f"offset decks: {per_deck:2d} a deck, {decks:2d} decks, {used:6.1f} core-s in {wall:6.1f} s, "
              f"{used / len(offsets):.3f} core-s a sample", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
