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
    parser.add_argument("command", choices=["run"])
    parser.add_argument("--sizes", type=Path, default=sizes.SIZES)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--output", type=Path, default=FOLDER / "predictions.csv")
    parser.add_argument("--corners", nargs="+", help="locked corners to predict; default: every one")
    parser.add_argument("--workers", type=int)
    options = parser.parse_args(argv)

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
