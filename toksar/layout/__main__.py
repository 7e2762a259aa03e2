"""Draw the register-file layouts into a folder"""

import sys
from pathlib import Path

from toksar import design as sizes
from toksar.layout import rf_tile


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python -m toksar.layout FOLDER")
    folder = Path(argv[0])
    folder.mkdir(parents=True, exist_ok=True)
    design = sizes.load()
    for path, plan in rf_tile.write_all(folder, design):
        print(f"wrote {path}" + (f" ({plan.width / 1000:g} x {plan.height / 1000:g} um)" if plan else ""))


if __name__ == "__main__":
    main()
