"""Predict the rows of the specification, or compare them with sign-off"""

import argparse
import sys
import time
from pathlib import Path

from toksar import design as sizes
from toksar.predict import rows

FOLDER = sizes.ROOT / "build" / "predict"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["compare"]:
        from toksar.predict import compare
        return compare.main(argv[1:])
    parser = argparse.ArgumentParser(prog="python -m toksar.predict",
                                     description="Predict every row of the sizes file from the reduced testbenches "
                                                 "(run), or compare a prediction with sign-off (compare --help)")
    parser.add_argument("command", choices=["run", "offset", "cost"])
    parser.add_argument("--sizes", type=Path, default=sizes.SIZES)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--output", type=Path, default=FOLDER / "predictions.csv")
    parser.add_argument("--corners", nargs="+", help="locked corners to predict; default: every one")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--samples", type=int, default=300, help="mismatch samples of the offset command")
    options = parser.parse_args(argv)

    # sample the extracted amplifier's offset, outside CI
    if options.command == "offset":
        try:
            found = rows.offset_sigma(options.sizes, options.folder / "offset_sigma", options.samples,
                                      options.corners, options.workers)
        except (rows.PredictError, ValueError, OSError) as error:
            print(f"predict: {error}", file=sys.stderr)
            return 1
        for corner, (sigma, mean) in found.items():
            print(f"offset_sigma {corner} = {sigma:.4f} mV, offset_mean = {mean:.4f} mV over {options.samples} samples")
        return 0

    # measure one candidate's cost, every row run
    if options.command == "cost":
        from toksar.predict import evaluate
        design = sizes.load(options.sizes)
        evaluator = evaluate.Evaluator(options.folder / "cost", options.corners, options.samples, options.workers or 1,
                                       report=lambda text: print(text, flush=True), stop=False)
        found, seconds = evaluate.timed_run(evaluator, design, "today")
        if found.stage != "done":
            print(f"predict: the cost run stopped at {found.stage}: {found.failed}", file=sys.stderr)
            return 1
        print(f"predict: one candidate at {len(evaluator.corners)} corners with {options.samples} offset samples "
              f"took {seconds:.0f} s on {evaluator.workers} workers; {found.failed or 'every guard met'}")
        for line in evaluate.cost_table(found, options.samples, evaluator.offset_corners):
            print(line)
        return 0

    # predict and time the whole run
    started = time.monotonic()
    try:
        rows.run(options.sizes, options.folder, options.output, options.workers, options.corners)
    except (rows.PredictError, ValueError, OSError) as error:
        print(f"predict: {error}", file=sys.stderr)
        return 1
    print(f"predict: wrote {options.output} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
