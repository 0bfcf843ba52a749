import typical

# the largest ratio step, from the first ratio to 20, and one alternation
SWEEP = [20]
ALTERNATE = [16, 17]
EDGE_LIMIT = 0.5e-12
# PH0 of the divider bench's ring run at typical (2026-12-21), band 15 with VINT at 0.15 V
CLOCK = {"period": 126.857e-12, "low": -0.0056, "high": 0.6107, "rise": 20.71e-12, "fall": 16.49e-12,
         "duty": 0.4825}


def typical_corner(bench, folder):
    # the bench looks for the blocks' subcircuits in the netlist itself, so they are copied in
    header, netlist = typical.corner_files(
        folder, "".join((typical.ROOT / "spice" / f"{cell}.sp").read_text() for cell in bench.CELLS))
    return {"name": "typical", "vdd": 0.7, "temp": 25.0, "header": header, "netlist": netlist, "dir": folder}


def test_divider_steps_against_half_steps(tmp_path):
    bench = typical.load_bench("divider")

    # The ring run is the 1 ps reference that every step comparison is judged against, so the ratio runs
    # here take a source of its measured clock at the bench's step and at half of it.
    assert bench.RING_STEP <= 1e-12
    runs = {}
    for name, share in (("fine", 0.5), ("chosen", 1.0)):
        found = {}
        delays = bench.divide(typical_corner(bench, tmp_path / name), found.__setitem__, CLOCK, sync=False,
                              step=bench.STEP * share, sweep=SWEEP, alternate=ALTERNATE)
        assert found["ratio_errors"] == 0, name
        bench.divider_meas.check_window(delays, *bench.P_WINDOW)
        runs[name] = found

    for figure in ("fb_delay_ps", "p_delay_ps"):
        assert abs(runs["chosen"][figure] - runs["fine"][figure]) * 1e-12 < EDGE_LIMIT, figure
