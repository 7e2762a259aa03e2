"""Inverter drivers of the testbenches"""

import dataclasses

from toksar import devices
from toksar.layout import devices as layout_devices


# Write bitline driver of the column benches
@dataclasses.dataclass(frozen=True)
class Driver:
    n_flavour: str = "nfet_01v8"
    n_fingers: int = 2
    n_width: float = 2.0
    n_length: float = 0.15
    p_flavour: str = "pfet_01v8_lvt"
    p_fingers: int = 3
    p_width: float = 3.0
    p_length: float = 0.35

    def junctions(self, width):
        """Contacted ends of one finger, as the layout generator draws them"""
        end = layout_devices.END_LENGTH / 1000
        area, perimeter = width * end, 2 * (width + end)
        return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"

    def context(self):
        devices.check(self.n_flavour, self.n_width, self.n_length)
        devices.check(self.p_flavour, self.p_width, self.p_length)
        return dataclasses.asdict(self) | {"n_junctions": self.junctions(self.n_width),
                                           "p_junctions": self.junctions(self.p_width)}


# Drivers of the tile's control pins and the load on every DOUT
READ = {
    "pchb": Driver(n_fingers=2, n_width=1.0, p_fingers=2, p_width=2.0),
    "rwl": Driver(n_fingers=2, n_width=1.0, p_fingers=2, p_width=3.0),
    "se": Driver(n_fingers=2, n_width=1.0, p_fingers=2, p_width=3.0),
    "load": Driver(n_fingers=1, n_width=1.0, p_fingers=1, p_width=1.0),
}

# Drivers of the read testbench, with the write wordlines driven as the read wordlines and the write bitlines as in
# the write testbench
PATTERN = READ | {"wwl": READ["rwl"], "wbl": Driver()}
