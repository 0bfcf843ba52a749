import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

from pllsim import lock_meas

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
BLOCKS = ["bias", "dtc", "pfd", "pump_int", "pump_prop", "ring", "mmd", "clkout"]

# presets of the typical corner's lock run
BAND = 11
VINT = 0.3142
GAIN = 2061
TRIM = 8

REFERENCE_DELAY = 0.2e-9
STOP = 5.4e-9
EDGE_LIMIT = 0.5e-12
PERIOD_LIMIT = 5e-4


def load_bench():
    spec = importlib.util.spec_from_file_location("lock_bench", ROOT / "benches" / "lock.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def typical_corner(bench, folder):
    models = KIT / "ngspice" / "7nm_TT.pm"
    osdi = KIT / "osdi" / "bsimcmg.osdi"
    for needed in (models, osdi):
        assert needed.is_file(), f"{needed} is missing"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* typical\n.include {models}\n.temp 25\n"
                      ".param vdd=0.7 rscale=1.0 cscale=1.0 cwire=1.5e-16\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".include {ROOT / 'spice' / f'{block}.sp'}\n" for block in BLOCKS))
    (folder / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")
    return bench.Corner("typical", 0.7, header, netlist, folder)


def held_edges(bench, corner, step):
    loop = bench.Loop(standins=[], band=BAND, vint=VINT, vprop=corner.vpm, gain=GAIN, trim=TRIM)
    loop.cosim = bench.cosim_lines(corner, loop, corner.folder)
    name = f"held_{step * 1e12:g}ps".replace(".", "p")
    vectors, _ = bench.run_loop(corner, loop, name, STOP, REFERENCE_DELAY, 1e-6, minutes=10, step=step)
    return {node: bench.edges(vectors, node, corner) for node in ("fb", "xcore.ref_d", "xcore.ph0")}


def test_loop_step_against_one_picosecond(tmp_path):
    bench = load_bench()
    corner = typical_corner(bench, tmp_path)
    fine = held_edges(bench, corner, 1e-12)
    chosen = held_edges(bench, corner, bench.LOOP_STEP)

    # the ring leaves the operating point at a phase that the step moves, so FB is timed from the ring edge
    # that clocks it, and the ring by its period
    assert fine["fb"].size >= 1 and fine["xcore.ref_d"].size >= 2
    divider = [lock_meas.delays_after(run["xcore.ph0"], run["fb"]) for run in (fine, chosen)]
    assert lock_meas.edge_agreement(*divider) < EDGE_LIMIT
    assert lock_meas.edge_agreement(fine["xcore.ref_d"], chosen["xcore.ref_d"]) < EDGE_LIMIT
    ring = [run["xcore.ph0"][run["xcore.ph0"] > 1.5e-9] for run in (fine, chosen)]
    assert abs(lock_meas.period_change(*ring)) < PERIOD_LIMIT
