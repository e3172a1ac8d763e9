# Corner settings from signoff
import os
from dataclasses import dataclass

from qpll import netlist

# the drawn cells, whose extraction gives one instance a finger
DRAWN = ("qvco_core",)


class CornerError(RuntimeError):
    """A bench started without the settings that signoff gives it."""


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: str
    netlist: str
    folder: str
    root: str

    @property
    def stdcells(self):
        kit = os.environ.get("PDK_ROOT", "/opt/pdk")
        return os.path.join(kit, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def from_environment(gather_fingers=True):
    """Read the corner that signoff sets for a command bench."""
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CornerError("not started by signoff: " + ", ".join(missing) + " unset")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not os.path.isfile(os.environ[name]):
            raise CornerError(f"{name} names no file: {os.environ[name]}")
    return Corner(
        name=os.environ["SIGNOFF_CORNER"],
        vdd=float(os.environ["SIGNOFF_VDD"]),
        temp=float(os.environ["SIGNOFF_TEMP"]),
        header=os.environ["SIGNOFF_HEADER"],
        netlist=simulation_netlist(os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"], gather_fingers),
        folder=os.environ["SIGNOFF_DIR"],
        root=os.getcwd(),
    )


def simulation_netlist(path, folder, gather_fingers=True):
    """A copy of the cells with the drawn core's fingers gathered into devices.

    The extracted core holds one instance a finger. Its parallel varactor fingers
    become one instance with vm fingers, and its transistor fingers one device with
    nf fingers, as the schematic writes them, because the kit's varactor is a charge
    expression that costs far more than a transistor, and 200 finger instances cost
    several times the run of the schematic. With gather_fingers False the transistor
    fingers stay apart.
    """
    with open(path) as handle:
        text = handle.read()
    text, varactors = netlist.merge_varactors(text, cells=DRAWN)
    text, fingers = netlist.merge_fingers(text, cells=DRAWN) if gather_fingers else (text, 0)
    os.makedirs(folder, exist_ok=True)
    merged = os.path.join(folder, "cells_merged.spice")
    with open(merged, "w") as handle:
        handle.write(text)
    print(f"netlist: {varactors} varactor and {fingers} transistor instances of {', '.join(DRAWN)} gathered into "
          f"their neighbours, in {merged}", flush=True)
    return merged
