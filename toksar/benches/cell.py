"""Testbenches of the storage cell"""

import copy
import re

from toksar import netlist, snm, spice
from toksar.benches import drivers

SUBCKT = re.compile(r"(?im)^\.subckt\s+(\S+)\s+(.*)$")

# Nets of the idle ports, by port kind
IDLE_NETS = {"WBL": "wbl", "WWLB": "wwlb", "WWL": "wwl", "RWL": "rwl", "RBL": "rbl", "VDD": "vdd", "VSS": "0"}


def ports_of(text):
    """Port names of the first .subckt in text"""
    match = SUBCKT.search(text)
    if not match:
        raise ValueError("the cell netlist holds no .subckt line")
    return match[1], match[2].split()


def port_nets(ports, kinds):
    """Nets of an instance whose ports are named by kind and number (WBL0, RWL3, VDD).

    kinds maps each kind to a net, or to a function of the port number that gives the net.
    """
    nets = []
    for name in ports:
        match = re.fullmatch(r"([A-Za-z]+?)(\d*)", name)
        net = kinds.get(match[1].upper()) if match else None
        if net is None:
            raise ValueError(f"port {name} has no net in the testbench")
        nets.append(net(int(match[2] or 0)) if callable(net) else net)
    return " ".join(nets)


def renamed(text, name):
    """A .subckt text under another name, so that candidates of one deck do not clash."""
    match = SUBCKT.search(text)
    if not match:
        raise ValueError("the candidate netlist holds no .subckt line")
    old = re.escape(match[1])
    text = re.sub(rf"(?im)^(\.subckt\s+){old}\b", rf"\g<1>{name}", text)
    return re.sub(rf"(?im)^(\.ends)(\s+{old}\b)?", rf"\g<1> {name}", text)


def connection(text):
    """The nets of an instance of the subckt in text, each port tied to the idle net of its kind."""
    return port_nets(ports_of(text)[1], IDLE_NETS)


class Write(spice.Bench):
    """Write 1 and 0 through port 0 of each candidate cell from an ideal bitline.

    A candidate is a sizes dict. The figure is the later of S and Q at 90% of its swing after WWL at 50%, the worse
    of both data values, in ps. A node that never arrives gives the window, which is a figure and not a failure.
    """

    title = "write sweep"
    window_ps = 2000
    wordline_mid_ps = 110

    def deck(self, candidates):
        lines = ["vdd vdd 0 {vdd}", "vwwl wwl 0 pwl(0 0 100p 0 120p {vdd})", "vwwlb wwlb 0 pwl(0 {vdd} 100p {vdd} 120p 0)",
                 "vone one 0 {vdd}", "vrbl rbl 0 {vdd}"]
        measures = []
        for index, design in enumerate(candidates):
            design = copy.deepcopy(design)
            design["cell"]["name"] = f"cand{index}"
            lines.append(netlist.render_cell(design))
            for data in (1, 0):
                cell = f"xc{index}w{data}"
                lines.append(f"{cell} {'one' if data else '0'} 0 wwl 0 wwlb vdd 0 0 0 0 rbl rbl rbl rbl vdd 0 cand{index}")
                start_s, start_q = (0, "{vdd}") if data else ("{vdd}", 0)
                lines.append(f".ic v({cell}.s)={start_s} v({cell}.q)={start_q}")
                edge_s, edge_q = ("rise", "fall") if data else ("fall", "rise")
                level_s, level_q = ("0.9*vdd", "0.1*vdd") if data else ("0.1*vdd", "0.9*vdd")
                for node, edge, level in (("s", edge_s, level_s), ("q", edge_q, level_q)):
                    measures.append(f".meas tran t_{cell}_{node} when v({cell}.{node})={{{level}}} {edge}=1")
        return "\n".join(lines + measures + [f".tran 2p {self.window_ps}p uic"])

    def figures(self, run, index, candidate):
        worst = 0.0
        for data in (1, 0):
            for node in ("s", "q"):
                when = run.values.get(f"t_xc{index}w{data}_{node}")
                worst = max(worst, self.window_ps if when is None else when * 1e12 - self.wordline_mid_ps)
        return {"write_time": worst}


class Butterfly(spice.Bench):
    """Hold and read butterflies of each candidate cell, as in benches/butterfly.sp.

    A candidate is a .subckt text whose storage nodes are S and Q. Figures are hold_snm, read_snm and snm_loss in
    mV, with both lobes of each condition.
    """

    title = "butterfly"

    def deck(self, candidates):
        lines = [".csparam supply={vdd}", "vdd vdd 0 {vdd}", "vwbl wbl 0 0", "vwwl wwl 0 0", "vwwlb wwlb 0 {vdd}",
                 "vrwl rwl 0 0", "vrbl rbl 0 {vdd}", "vforce force 0 0"]
        written = {condition: [] for condition in ("hold", "read")}
        for index, text in enumerate(candidates):
            text = renamed(text, f"cand{index}")
            nets = connection(text)
            lines += [text, f"xa{index} {nets} cand{index}", f"xb{index} {nets} cand{index}",
                      f"vsa{index} force xa{index}.s 0", f"vqb{index} force xb{index}.q 0"]
            for condition in written:
                written[condition] += [f"wrdata {condition}_forward_{index}.txt v(xa{index}.q)",
                                       f"wrdata {condition}_feedback_{index}.txt v(xb{index}.s)"]
        control = [".control", "set wr_singlescale=false", "dc vforce 0 $&supply 2m", *written["hold"],
                   "alter vrwl dc=$&supply", "dc vforce 0 $&supply 2m", *written["read"], ".endc"]
        return "\n".join(lines + control)

    def figures(self, run, index, candidate):
        try:
            curves = {name: snm.read_curve(run.folder / f"{name}_{index}.txt") for name in snm.CURVES}
            snm.check_spans(curves)
            figures = {name: value * 1e3 for name, value in snm.figures(curves).items()}
            for condition in ("hold", "read"):
                lobes = snm.lobes(curves[f"{condition}_forward"], curves[f"{condition}_feedback"])
                figures[f"{condition}_q_high"], figures[f"{condition}_q_low"] = lobes.q_high * 1e3, lobes.q_low * 1e3
        except snm.SnmError as error:
            raise spice.MissingFigure(str(error)) from None
        return figures


def _write_column(ports, index, port, data, words):
    key = f"c{index}p{port}d{data}"
    high, low = "{vdd}", "0"
    column = {"key": key, "port": port, "data": data,
              "old_input": high if data else low, "new_input": low if data else high,
              "old_s": low if data else high, "old_q": high if data else low,
              "s_edge": "rise" if data else "fall", "s_level": 0.9 if data else 0.1,
              "q_edge": "fall" if data else "rise", "q_level": 0.1 if data else 0.9}
    shared = {"WBL": lambda number: f"wbl{number}_{key}", "RWL": "0", "RBL": "rbl", "VDD": f"vdd_{key}", "VSS": "0"}
    selected = shared | {"WWL": lambda number: f"wwl_{key}" if number == port else "0",
                         "WWLB": lambda number: f"wwlb_{key}" if number == port else "high"}
    idle = shared | {"WWL": "0", "WWLB": "high"}
    column["nets"] = [port_nets(ports, selected if word == 0 else idle) for word in range(words)]
    return column


class CellBench(spice.Bench):
    """A testbench rendered from a template for a list of cells, each a .subckt text when it is a candidate"""

    def render(self, cells, title):
        """The deck text for [(name, ports, subckt text or '', suffix of its printed figures)]"""
        raise NotImplementedError

    def deck(self, candidates):
        cells = []
        for index, text in enumerate(candidates):
            text = renamed(text, f"cand{index}")
            cells.append((f"cand{index}", ports_of(text)[1], text, f"_{index}"))
        return self.render(cells, f"{len(cells)} candidate cells")


class ColumnWrite(CellBench):
    """Write both values through every write port of each candidate cell on a loaded write bitline, with the idle
    port's bitline switching the other way at the same time.

    A candidate is a .subckt text. Figures are write_time (ps) and write_energy (fJ), the worst column, and the
    same of each column under its key (p0d1 is port 0 writing a 1).
    """

    title = "column write"
    words = 16
    data_ps = 50
    slew_ps = 50
    wordline_ps = 500
    window_ps = 2000
    step_ps = 10
    driver = drivers.Driver()

    def render(self, cells, title):
        context = []
        for index, (name, ports, text, suffix) in enumerate(cells):
            write_ports = sorted(int(port[3:]) for port in ports if re.fullmatch(r"WBL\d+", port, re.I))
            if not write_ports:
                raise ValueError(f"{name} has no write bitline port")
            columns = [_write_column(ports, index, port, data, self.words) for port in write_ports for data in (1, 0)]
            context.append({"name": name, "subckt": text, "suffix": suffix, "write_ports": write_ports,
                            "columns": columns})
        middle = self.wordline_ps + self.slew_ps // 2
        return netlist.template("write_bench.sp.j2").render(
            title=title, words=self.words, driver=self.driver.context(), cells=context, data_ps=self.data_ps,
            slew_ps=self.slew_ps, wordline_ps=self.wordline_ps, wordline_mid_ps=middle, window_ps=self.window_ps,
            end_ps=middle + self.window_ps, step_ps=self.step_ps)

    def figures(self, run, index, candidate):
        found = {}
        for name in ("write_time", "write_energy"):
            value = run.values.get(f"{name}_{index}")
            if value is None:
                raise spice.MissingFigure(f"{name}_{index} is not printed")
            found[name] = value
        prefix = f"c{index}"
        for key, value in run.values.items():
            match = re.fullmatch(rf"(write_time|write_energy)_{prefix}(p\d+d[01])", key)
            if match:
                found[f"{match[1]}_{match[2]}"] = value
        return found


class Leakage(CellBench):
    """Supply and bitline current of each candidate cell holding either value with its ports off.

    A candidate is a .subckt text. Figures are leakage_per_bit, the larger state, and leakage_s_high and
    leakage_s_low, in pA.
    """

    title = "leakage"

    def render(self, cells, title):
        context = []
        for index, (name, ports, text, suffix) in enumerate(cells):
            states = []
            for label, high in (("high", True), ("low", False)):
                key = f"c{index}s{label}"
                kinds = {"WBL": f"wbl_{key}", "WWL": "0", "WWLB": "high", "RWL": "0", "RBL": f"rbl_{key}",
                         "VDD": f"vdd_{key}", "VSS": "0"}
                states.append({"key": key, "label": label, "nets": port_nets(ports, kinds),
                               "wbl": "0" if high else "{vdd}", "s": "{vdd}" if high else "0", "q": "0" if high else "{vdd}"})
            context.append({"name": name, "subckt": text, "suffix": suffix, "states": states})
        return netlist.template("leakage_bench.sp.j2").render(title=title, cells=context)

    def figures(self, run, index, candidate):
        names = {"leakage_per_bit": f"leakage_per_bit_{index}", "leakage_s_high": f"leakage_c{index}shigh",
                 "leakage_s_low": f"leakage_c{index}slow"}
        found = {}
        for figure, printed in names.items():
            if printed not in run.values:
                raise spice.MissingFigure(f"{printed} is not printed")
            found[figure] = run.values[printed]
        return found
