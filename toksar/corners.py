"""Corners of the locked specification."""

import dataclasses
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "regfile_2w4r.limits.toml"


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = ""
    cap: str = ""


def load(path=LIMITS):
    """Every [[corner]] of the limits file, in its order."""
    table = tomllib.loads(Path(path).read_text())
    corners = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                      entry.get("res", ""), entry.get("cap", "")) for entry in table.get("corner", [])]
    if not corners:
        raise ValueError(f"{path} has no [[corner]]")
    return corners


def by_name(name, path=LIMITS):
    for corner in load(path):
        if corner.name == name:
            return corner
    raise KeyError(f"no corner {name} in {path}")
