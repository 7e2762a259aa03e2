"""Drawn and extracted cells of a candidate"""

import dataclasses
import re
from pathlib import Path

from toksar import coupling, netlist
from toksar.benches import cell as cell_bench
from toksar.layout import rf_cell, rf_sense_amp
from toksar.studies import wiring_factor

STYLE = "ngspice()"


class ExtractError(ValueError):
    """A candidate that cannot be drawn or whose extraction cannot be read"""


@dataclasses.dataclass(frozen=True)
class Extracted:
    """The extracted storage cell and amplifier of one candidate, as subcircuits, with their outlines in um"""

    cell: str
    amplifier: str
    cell_width: float
    cell_height: float
    amplifier_width: float
    amplifier_height: float


def subcircuit(text, name, ports):
    """Magic's flat netlist as a subcircuit with the schematic's port order, zero capacitors dropped"""
    text, _ = wiring_factor.uncommented(text)
    body, nets = [], set()
    for number, line in coupling.lines(text):
        fields = line.split()
        if line[0] in "Xx":
            nets |= {net.upper() for net in fields[1:5]}
        elif line[0] in "Cc":
            if len(fields) != 4:
                raise ExtractError(f"{name}: capacitor line {number} is not a name, two nets and a value: {line!r}")
            nets |= {fields[1].upper(), fields[2].upper()}
            if coupling.value(fields[3]) == 0:
                continue
        elif re.match(r"(?i)^\.(subckt|ends|end)\b", line):
            continue
        else:
            raise ExtractError(f"{name}: netlist line {number} is not parsed: {line[:80]!r}")
        body.append(line)
    missing = [port for port in ports if port.upper() not in nets]
    if missing:
        raise ExtractError(f"{name}: the extraction holds no net {missing[0]}, so a port label is lost")
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]) + "\n"


def extract(design, folder):
    """Draw the candidate's storage cell and amplifier into folder and extract both with Magic"""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    found = {}
    for generator, name, render in ((rf_cell, design["cell"]["name"], netlist.render_cell),
                                    (rf_sense_amp, design["amplifier"]["name"], netlist.render_amplifier)):
        # render and draw, either of which refuses a size that cannot be drawn clean
        try:
            schematic = render(design)
            path, plan = generator.write(folder, design)
        except ValueError as error:
            raise ExtractError(f"{name} cannot be drawn: {error}") from None

        # extract the nominal wiring
        try:
            text = wiring_factor.extract(path, name, STYLE, folder / name)
        except wiring_factor.WiringFactorError as error:
            raise ExtractError(str(error)) from None
        found[name] = (subcircuit(text, name, cell_bench.ports_of(schematic)[1]), plan)
    (cell, cell_plan), (amplifier, amplifier_plan) = found[design["cell"]["name"]], found[design["amplifier"]["name"]]
    return Extracted(cell, amplifier, cell_plan.width / 1000, cell_plan.height / 1000,
                     amplifier_plan.width / 1000, amplifier_plan.height / 1000)
