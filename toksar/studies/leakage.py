"""Leakage of the storage cell, device by device"""

import argparse
import sys
from pathlib import Path

from toksar import corners, design as sizes, netlist, spice

BENCH = sizes.ROOT / "benches" / "leakage.sp"


class LeakageError(ValueError):
    pass


def levels(s_high):
    """Rail level of each cell net in the leakage bench's state, 1 for the supply and 0 for ground"""
    s = 1 if s_high else 0
    known = {"VDD": 1, "VSS": 0, "S": s, "Q": 1 - s}
    known |= {f"WBL{port}": 1 - s for port in range(2)}
    known |= {f"WWL{port}": 0 for port in range(2)} | {f"WWLB{port}": 1 for port in range(2)}
    known |= {f"RWL{port}": 0 for port in range(4)} | {f"RBL{port}": 1 for port in range(4)}
    return known


def groups(found, known):
    """Devices joined by nets that have no rail level, each group as a list of indices"""
    owner = list(range(len(found)))

    def root(index):
        while owner[index] != index:
            owner[index] = owner[owner[index]]
            index = owner[index]
        return index

    # join devices through every free net
    seen = {}
    for index, (_, nodes, _) in enumerate(found):
        for node in nodes:
            if node.upper() in known:
                continue
            if node in seen:
                owner[root(index)] = root(seen[node])
            else:
                seen[node] = index
    joined = {}
    for index in range(len(found)):
        joined.setdefault(root(index), []).append(index)
    return sorted(joined.values())


def alone_deck(text, s_high):
    """A deck with each device, or each stack joined by a free net, biased alone at the rail levels of its nets"""
    found = netlist.kit_devices(text)
    known = levels(s_high)
    lines = []
    sources = []
    for number, members in enumerate(groups(found, known)):
        label = "+".join(found[index][0] for index in members)
        lines.append(f"* {label}")
        rails = {}
        for index in members:
            name, nodes, model = found[index]
            nets = []
            for node in nodes:
                level = known.get(node.upper())
                if level is None:
                    nets.append(f"g{number}_{node.lower()}")
                elif level == 0:
                    nets.append("0")
                else:
                    rails.setdefault(node.upper(), f"g{number}_{node.lower()}")
                    nets.append(rails[node.upper()])
            lines.append(f"{name}_g{number} {' '.join(nets)} {model}")
        for node, net in rails.items():
            lines.append(f"v{net} {net} 0 {{vdd}}")
            sources.append((label, node, f"v{net}"))
    control = [".control", "op"]
    for label, node, source in sources:
        control.append(f"let drawn_{source} = -i({source}) * 1e12")
    total = " + ".join(f"drawn_{source}" for _, _, source in sources)
    control += [f"let alone_total = {total}", "print alone_total"]
    for label, node, source in sources:
        control.append(f"print drawn_{source}")
    control.append(".endc")
    return "\n".join(lines + control), sources


def compare(corner="tt", folder="build/studies/leakage", design=None):
    """{state: (bench total, devices-alone total, {source: pA})} in pA at one corner"""
    design = design or sizes.load()
    cell = netlist.render_cell(design)
    bench = BENCH.read_text()
    run = spice.simulate(f"{cell}\n{bench.split(chr(10), 1)[1]}", Path(folder) / corner / "bench", spice.resolve(corner),
                         "leakage bench")
    if run.failed:
        raise LeakageError(f"the leakage bench failed at {corner}: {run.problems[0]}")
    found = {}
    for label, high in (("high", True), ("low", False)):
        printed = f"leakage_c0s{label}"
        if printed not in run.values:
            raise LeakageError(f"the leakage bench printed no {printed}")
        body, sources = alone_deck(cell, high)
        alone = spice.simulate(body, Path(folder) / corner / f"alone_s_{label}", spice.resolve(corner), "devices alone")
        if alone.failed or "alone_total" not in alone.values:
            raise LeakageError(f"the devices-alone run failed at {corner}: {(alone.problems or ['no total'])[0]}")
        parts = {f"{label_} {node}": alone.values[f"drawn_{source}".lower()] for label_, node, source in sources}
        found[label] = (run.values[printed], alone.values["alone_total"], parts)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/studies/leakage")
    options = parser.parse_args(argv)
    print(f"leakage: bench and devices alone at {options.corner}, schematic with junctions", flush=True)
    for label, (bench, alone, parts) in compare(options.corner, options.folder).items():
        print(f"S {label}: bench {bench:.4g} pA, devices alone {alone:.4g} pA, ratio {bench / alone:.4f}")
        for name, value in sorted(parts.items(), key=lambda item: -abs(item[1])):
            print(f"    {name:24s} {value:12.4g} pA")


if __name__ == "__main__":
    sys.exit(main())
