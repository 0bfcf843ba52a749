import importlib.util
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def corner_files(folder, netlist_text):
    """Header, netlist and .spiceinit of the kit's typical corner in folder; returns the header and netlist."""
    models = KIT / "ngspice" / "7nm_TT.pm"
    osdi = KIT / "osdi" / "bsimcmg.osdi"
    for needed in (models, osdi):
        assert needed.is_file(), f"{needed} is missing"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* typical\n.include {models}\n.temp 25\n"
                      ".param vdd=0.7 rscale=1.0 cscale=1.0 cwire=1.5e-16\n")
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text)
    (folder / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")
    return header, netlist
