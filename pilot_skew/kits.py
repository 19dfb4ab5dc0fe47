"""Process kits"""

import os
from dataclasses import dataclass, field
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    name: str                 # signoff's kit name
    short: str                # file and configuration name
    library: str
    prefix: str
    corner: str
    vdd: float
    temp: float
    netlist: str              # relative to PDK_ROOT
    lef: str
    supplies: dict = field(default_factory=dict)   # pin -> Liberty pg_type
    env: dict = field(default_factory=dict)
    spiceinit: str = ""
    devices: tuple = ()
    leakage_abstol: float = 1e-19   # A, abstol of the leakage operating points

    @property
    def root(self):
        root = os.environ.get("PDK_ROOT", "")
        if not root:
            raise KitError("PDK_ROOT is not set")
        return Path(root)

    def path(self, relative):
        full = self.root / relative
        if not full.exists():
            raise KitError(f"kit {self.short}: missing file {full}")
        return full

    def cell_name(self, cell):
        return cell if cell.startswith(self.prefix) else self.prefix + cell

    @property
    def power_pins(self):
        return [pin for pin, kind in self.supplies.items() if kind in ("primary_power", "nwell")]

    @property
    def ground_pins(self):
        return [pin for pin, kind in self.supplies.items() if kind in ("primary_ground", "pwell")]

    def liberty_name(self):
        return f"pilot_skew_{self.short}_{self.corner}_{self.temp:03.0f}C_{self.vdd:.2f}".replace(".", "v")


KITS = {
    "sky130hd": Kit(
        name="sky130hd",
        short="sky130hd",
        library="sky130_fd_sc_hd",
        prefix="sky130_fd_sc_hd__",
        corner="tt",
        vdd=1.8,
        temp=25.0,
        netlist="sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        lef="sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
        supplies={"VPWR": "primary_power", "VGND": "primary_ground",
                  "VPB": "nwell", "VNB": "pwell"},
        devices=("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"),
    ),
    "sg13g2": Kit(
        name="ihp-sg13g2",
        short="sg13g2",
        library="sg13g2_stdcell",
        prefix="sg13g2_",
        corner="tt",
        vdd=1.2,
        temp=25.0,
        netlist="ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        lef="ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        supplies={"VDD": "primary_power", "VSS": "primary_ground"},
        env={"PDK": "ihp-sg13g2"},
        spiceinit="ihp-sg13g2/libs.tech/ngspice/.spiceinit",
        devices=("sg13_lv_nmos", "sg13_lv_pmos"),
        # Below about 1e-16 A Newton fails on some mismatch draws of a stack with
        # inputs high and low, and ngspice falls back to a transient snapshot with
        # the inputs at 0 V, which leaked up to 2400 times the true value. The
        # kit's leakage currents are above 1e-11 A.
        leakage_abstol=1e-15,
    ),
}

ALIASES = {"ihp-sg13g2": "sg13g2", "sky130": "sky130hd"}


def get_kit(name):
    key = ALIASES.get(name, name)
    if key not in KITS:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit '{name}' (known: {known})")
    kit = KITS[key]
    kit.path(kit.netlist)
    return kit
