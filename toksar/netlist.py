"""Schematic netlists rendered from the sizes file."""

import re
import sys
from pathlib import Path

import jinja2

from toksar import design as sizes
from toksar.layout import rf_cell, rf_precharge, rf_sense_amp, rf_tile

TEMPLATES = Path(__file__).resolve().parent / "templates"
DEVICE = re.compile(r"(?im)^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+.*)$")


class NetlistError(ValueError):
    pass


def template(name):
    """A jinja2 template of toksar/templates that refuses undefined names."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template(name)


def kit_devices(text):
    """[(name, (drain, gate, source, bulk), model and parameters)] of the kit devices in a netlist"""
    found = [(match[1], (match[2], match[3], match[4], match[5]), match[6].strip()) for match in DEVICE.finditer(text)]
    if not found:
        raise NetlistError("the netlist holds no kit device")
    return found


def kit_device(size, area):
    """The model and parameters of one kit device of the given size and junctions"""
    return (f"sky130_fd_pr__{size['flavour']} w={size['w']:g} l={size['l']:g} "
            f"ad={area['ad']:.4g} as={area['as']:.4g} pd={area['pd']:.4g} ps={area['ps']:.4g}")


def cell_device(design):
    """The kit-device text of a storage-cell device from its name and role, with the junctions that the layout draws"""
    junctions = rf_cell.junctions(design)
    return lambda name, role: kit_device(design["device"][role], junctions[name])


def render_cell(design):
    """The SPICE text of rf_cell_2w4r, with the junctions that the layout draws."""
    return template("rf_cell_2w4r.spice.j2").render(name=design["cell"]["name"], device=cell_device(design))


def render_amplifier(design):
    """The SPICE text of rf_sense_amp, one instance per finger, with the junctions that the layout draws"""
    junctions = rf_sense_amp.junctions(design)
    devices = design["amplifier"]["device"]

    def device(name, role):
        return kit_device(devices[role], junctions[name])

    return template("rf_sense_amp.spice.j2").render(name=design["amplifier"]["name"], device=device,
                                                    fingers=lambda role: devices[role]["fingers"])


def tile_ports(design):
    """Pins of the tile in the order of its subcircuit"""
    tile = design["tile"]
    words, bits = range(tile["words"]), range(tile["bits"])
    ports = [f"WBL{port}_{bit}" for port in range(2) for bit in bits]
    ports += [f"{net}_{word}" for net in ("WWL0", "WWL1", "WWLB0", "WWLB1") for word in words]
    ports += [f"RWL{port}_{word}" for port in range(4) for word in words]
    ports += [f"PCHB{port}" for port in range(4)] + [f"SE{port}" for port in range(4)]
    ports += [f"DOUT{port}_{bit}" for port in range(4) for bit in bits]
    return ports + ["VDD", "VSS"]


def render_tile(design):
    """The SPICE text of the tile with the subcircuits of its cells, one precharge instance per finger"""
    tile = design["tile"]
    precharge_junctions = rf_precharge.junctions(design)

    def precharge(name):
        return kit_device(tile["device"]["precharge"], precharge_junctions[name])

    return template("rf_tile_16x4.spice.j2").render(
        name=tile["name"], words=tile["words"], bits=tile["bits"], ports=tile_ports(design),
        cell=render_cell(design), amplifier=render_amplifier(design), cell_name=design["cell"]["name"],
        amplifier_name=design["amplifier"]["name"], replicas=rf_cell.REPLICAS, columns=rf_tile.REPLICA_COLUMNS,
        precharge_name=rf_precharge.NAME, precharge_pfets=rf_precharge.names(design), device=cell_device(design),
        precharge=precharge)


def write_all(folder, design):
    """Render the cell, amplifier and tile schematics into folder; [path]"""
    found = []
    for name, text in ((design["cell"]["name"], render_cell(design)),
                       (design["amplifier"]["name"], render_amplifier(design)),
                       (design["tile"]["name"], render_tile(design))):
        path = Path(folder) / f"{name}.spice"
        path.write_text(text)
        found.append(path)
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else sizes.ROOT / "build" / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    for path in write_all(folder, sizes.load()):
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
