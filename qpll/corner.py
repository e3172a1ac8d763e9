# Corner settings from signoff
import os
from dataclasses import dataclass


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


def from_environment():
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
        netlist=os.environ["SIGNOFF_NETLIST"],
        folder=os.environ["SIGNOFF_DIR"],
        root=os.getcwd(),
    )
