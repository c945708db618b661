"""The logic's sources and the kit's functional Verilog"""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / name for name in ("dobet_counters.sv", "dobet_sdm.sv", "dobet_logic.sv")]
TOP = "dobet_logic"
# the clock gates are the kit's dlclkp cells: Icarus reads the kit's functional models as libraries
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0"]
KIT_FILES = ("primitives.v", "sky130_fd_sc_hd.v")


class KitError(Exception):
    """The kit's Verilog models are not where they should be."""


def kit_verilog():
    """The folder of the kit's Verilog models, under $PDK_ROOT (default /opt/pdk, as flow/run.py)."""
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"


def library_args():
    """iverilog's options that read the kit's cells: the defines, then each file as a library (-l)."""
    folder = kit_verilog()
    missing = [name for name in KIT_FILES if not (folder / name).is_file()]
    if missing:
        raise KitError(f"the kit's functional Verilog is missing: {', '.join(str(folder / name) for name in missing)} "
                       f"(set PDK_ROOT to the folder that holds sky130A)")
    args = list(DEFINES)
    for name in KIT_FILES:
        args += ["-l", str(folder / name)]
    return args
