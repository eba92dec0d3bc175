"""The ASAP7 kit under $PDK_ROOT and OpenROAD-flow-scripts under $FLOW_HOME."""

import os
from pathlib import Path

from pavdrive.bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = ROOT / "tools" / "spiceinit"


class KitError(BenchError):
    pass


def _root(variable, marker, holds):
    # A machine without the variable must stop here rather than find another copy of the kit.
    # The messages carry no equals sign, because run_main would turn it into "is".
    value = os.environ.get(variable, "")
    if not value:
        raise KitError(f"{variable} is not set. Point it at the folder that holds {holds}.")
    folder = Path(value)
    if not (folder / marker).exists():
        raise KitError(f"{variable} ({value}) holds no {marker}. Point it at the folder that holds {holds}.")
    return folder


def pdk_root():
    return _root("PDK_ROOT", "asap7", "the ASAP7 kit (asap7/)")


def flow_home():
    return _root("FLOW_HOME", "Makefile", "OpenROAD-flow-scripts (its Makefile and platforms/)")


def kit_file(*parts):
    """A file of the kit, as a path under $PDK_ROOT/asap7 (symlinks kept as given)."""
    path = pdk_root().joinpath("asap7", *parts)
    if not path.is_file():
        raise KitError(f"PDK_ROOT ({os.environ['PDK_ROOT']}) holds no asap7/{'/'.join(parts)}")
    return path


def flow_file(*parts):
    path = flow_home().joinpath(*parts)
    if not path.is_file():
        raise KitError(f"FLOW_HOME ({os.environ['FLOW_HOME']}) holds no {'/'.join(parts)}")
    return path


def models(process):
    """BSIM-CMG model cards of a process corner: TT, SS or FF."""
    if process not in ("TT", "SS", "FF"):
        raise KitError(f"the kit has no model corner {process!r}, only TT, SS and FF")
    return kit_file("models", "ngspice", f"7nm_{process}.pm")


def osdi():
    return kit_file("models", "osdi", "bsimcmg.osdi")


def cell_netlist(flavour="R"):
    """The 7.5-track cell netlist of one threshold flavour: R, L or SL."""
    return kit_file("netlist", f"asap7sc7p5t_28_{flavour}.sp")


def spiceinit_text():
    # ngspice reads .spiceinit as it stands and cannot expand $PDK_ROOT, so the osdi line gets
    # the path here, once for each run folder.
    text = SPICEINIT.read_text().replace("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi", str(osdi()))
    if "$" in text:
        raise KitError(f"{SPICEINIT} holds a variable other than the osdi line's $PDK_ROOT")
    return text


def write_spiceinit(folder):
    path = Path(folder) / ".spiceinit"
    path.write_text(spiceinit_text())
    return path
