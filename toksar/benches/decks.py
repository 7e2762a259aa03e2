"""Sign-off decks of the register-file column"""

import argparse
from pathlib import Path

from toksar import design as sizes, netlist
from toksar.benches import amplifier, cell, pattern, read


def signoff_decks(folder):
    """Write the sign-off decks of rf_cell_2w4r, rf_sense_amp and rf_tile_16x4 into folder"""
    design = sizes.load()
    storage = cell.ports_of(netlist.render_cell(design))
    sense = cell.ports_of(netlist.render_amplifier(design))
    folder = Path(folder)
    written = []
    for bench, file, (name, ports) in ((cell.ColumnWrite(), "write.sp", storage), (cell.Leakage(), "leakage.sp", storage),
                                       (amplifier.Offset(levels=amplifier.reference_levels(design)), "offset.sp", sense)):
        path = folder / file
        path.write_text(bench.render([(name, ports, "", "")], name))
        written.append(path)

    # the read and pattern testbenches of the tile, which toksar.benches.read and toksar.benches.pattern run
    for file, text in (("read.sp", read.render(design)), ("pattern.sp", pattern.render(design))):
        path = folder / file
        path.write_text(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the sign-off decks of the storage cell, the sense amplifier and the tile")
    parser.add_argument("folder", nargs="?", default=str(sizes.ROOT / "benches"))
    options = parser.parse_args(argv)
    for path in signoff_decks(options.folder):
        print(f"wrote {path}")

