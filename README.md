# toksar

toksar sizes, draws and signs off a multi-port register-file column on the SkyWater sky130 process at 1.2 V. The column is built from a two-write, four-read (2W4R) storage cell after "Low Power Multiple Access Port Register File Design in 100 nm CMOS Technology" (sections 3 and 4), its sense amplifier and a 16-word by 4-bit tile. The tool is written in Python and drives batch ngspice 45 with the PDK's models.

## The storage cell

rf_cell_2w4r is an asymmetric latch. A strong forward inverter drives the output node Q from the storage node S, and a weak feedback inverter drives S back from Q. Each write port is a transmission gate from its write bitline to S, which only has to overpower the weak inverter. Each read port is a stack of two nfet_01v8_lvt devices from its read bitline to VSS, gated by Q and by the read wordline, so a read never loads a storage node with anything but gate capacitance. A stored 1 on Q discharges the selected read bitline.

| Port | Direction | Function |
|---|---|---|
| WBL0, WBL1 | in | write bitlines |
| WWL0, WWL1 | in | write wordlines, active high |
| WWLB0, WWLB1 | in | complementary write wordlines |
| RWL0 to RWL3 | in | read wordlines, active high |
| RBL0 to RBL3 | inout | read bitlines, precharged high |
| VDD, VSS | supply | 1.2 V and ground |

The sizes and device flavours are held in design/regfile_2w4r.toml, together with the runs that chose them. The schematic netlist (build/cells/rf_cell_2w4r.spice) is rendered from that file by a jinja2 template, and the layout (build/gds/rf_cell_2w4r.gds) is drawn from the same file by a klayout.db generator. Bitlines run vertically on met2 and wordlines horizontally on met3, so cells abut into a tile.

## Building and testing

You need the sky130A PDK under $PDK_ROOT, ngspice 45, Magic, Netgen and KLayout on your PATH, Python 3.11 or newer, and the sign-off command `signoff`. The project does not ship `signoff`, but needs it for every sign-off run. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | creates the virtual environment in .venv, installs toksar, renders every netlist and draws every layout into build/ |
| `make test` | runs the Python tests, then `signoff run signoff/regfile_2w4r.toml`, and prints signoff/pending |

pyproject.toml declares numpy, scipy, optuna, pymoo, jinja2, klayout and pytest, which are all installed from PyPI.

The specification is the locked file signoff/regfile_2w4r.limits.toml, which is copied from the project's lock and included by signoff/regfile_2w4r.toml. Every row must hold at 1.2 V at nine corners on the extracted netlist. signoff/pending lists every row, cell, fault and view that is not met or not built yet, each with its reason.

## Repository

| Path | Content |
|---|---|
| toksar/ | the tool, with its netlist templates in toksar/templates and layout generators in toksar/layout |
| design/ | chosen sizes |
| benches/ | sign-off testbenches and their post scripts |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | the design-review table and study reports |
| tests/ | Python tests, own inputs in tests/cases, planted faults in tests/faults |
