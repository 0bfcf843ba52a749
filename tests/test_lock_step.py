import numpy as np
import pytest

import typical
from pllsim import lock_meas

BLOCKS = ["bias", "dtc", "pfd", "pump_int", "pump_prop", "ring", "mmd", "clkout"]

# presets of the typical corner's lock run
BAND = 11
VINT = 0.3142
GAIN = 2061
TRIM = 8

# the first REF_D edge comes near 1.05 ns and the first FB edge near 3.84 ns, so the runs stop soon after
REFERENCE_DELAY = 0.2e-9
STOP = 4.0e-9
EDGE_LIMIT = 0.5e-12
PERIOD_LIMIT = 5e-4


def typical_corner(bench, folder):
    header, netlist = typical.corner_files(
        folder, "".join(f".include {typical.ROOT / 'spice' / f'{block}.sp'}\n" for block in BLOCKS))
    return bench.Corner("typical", 0.7, header, netlist, folder)


def held_edges(bench, corner, step):
    loop = bench.Loop(standins=[], band=BAND, vint=VINT, vprop=corner.vpm, gain=GAIN, trim=TRIM)
    loop.cosim = bench.cosim_lines(corner, loop, corner.folder)
    name = f"held_{step * 1e12:g}ps".replace(".", "p")
    vectors, _ = bench.run_loop(corner, loop, name, STOP, REFERENCE_DELAY, 1e-6, minutes=10, step=step)
    return {node: bench.edges(vectors, node, corner) for node in ("fb", "xcore.ref_d", "xcore.ph0")}


def test_loop_step_against_one_picosecond(tmp_path):
    bench = typical.load_bench("lock")
    corner = typical_corner(bench, tmp_path)
    fine = held_edges(bench, corner, 1e-12)
    chosen = held_edges(bench, corner, bench.LOOP_STEP)

    # the ring leaves the operating point at a phase that the step moves, so FB is timed from the ring edge
    # that clocks it, and the ring by its period
    assert fine["fb"].size >= 1 and fine["xcore.ref_d"].size >= 1
    divider = [lock_meas.delays_after(run["xcore.ph0"], run["fb"]) for run in (fine, chosen)]
    assert lock_meas.edge_agreement(*divider) < EDGE_LIMIT
    assert lock_meas.edge_agreement(fine["xcore.ref_d"], chosen["xcore.ref_d"]) < EDGE_LIMIT
    ring = [run["xcore.ph0"][run["xcore.ph0"] > 1.5e-9] for run in (fine, chosen)]
    assert abs(lock_meas.period_change(*ring)) < PERIOD_LIMIT
