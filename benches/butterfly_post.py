"""Butterfly post script."""

import os
import sys
from pathlib import Path

# Put this copy's repository first, because sign-off may run a throw-away copy while
# another checkout of toksar is importable.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from toksar import snm  # noqa: E402


def progress(text):
    print(f"butterfly_post: {text}", file=sys.stderr)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        progress("SIGNOFF_DIR is not set, so there is no run folder to read")
        return 2

    try:
        # read and check the four curves
        curves = {}
        for name in snm.CURVES:
            curves[name] = snm.read_curve(Path(folder) / f"{name}.txt")
            progress(f"read {name}.txt, {len(curves[name])} points")
        snm.check_spans(curves)

        # report the lobes of both conditions
        for condition in ("hold", "read"):
            lobes = snm.lobes(curves[f"{condition}_forward"], curves[f"{condition}_feedback"])
            progress(f"{condition} lobes {lobes.q_high * 1e3:.3f} mV (Q high) and {lobes.q_low * 1e3:.3f} mV (Q low)")

        figures = snm.figures(curves)
    except snm.SnmError as error:
        progress(f"no figures: {error}")
        return 1

    # print the figures in mV
    for name, value in figures.items():
        print(f"{name} = {value * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
