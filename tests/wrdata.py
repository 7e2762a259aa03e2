"""Waveform files of the tile testbenches"""

import numpy as np


def write(path, waves, names):
    """A wrdata file with one scale and vector names. Seventeen digits keep every sample exact."""
    columns = ["time", *names]
    lines = [" " + "".join(f"{name:<16}" for name in columns)]
    lines += ["".join(f" {value: .16e}" for value in row) for row in np.column_stack([waves[name] for name in columns])]
    path.write_text("\n".join(lines) + "\n")
    return path
