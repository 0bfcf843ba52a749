import typical

# a short schedule with the largest ratio step and one alternation
SWEEP = [11, 20]
ALTERNATE = [16, 17]
EDGE_LIMIT = 0.5e-12
PERIOD_LIMIT = 5e-4


def typical_corner(bench, folder):
    # the bench looks for the blocks' subcircuits in the netlist itself, so they are copied in
    header, netlist = typical.corner_files(
        folder, "".join((typical.ROOT / "spice" / f"{cell}.sp").read_text() for cell in bench.CELLS))
    return {"name": "typical", "vdd": 0.7, "temp": 25.0, "header": header, "netlist": netlist, "dir": folder}


def figures(bench, folder, share):
    found = {}
    delays = bench.measure(typical_corner(bench, folder), found.__setitem__, step=bench.STEP * share,
                           ring_step=bench.RING_STEP * share, sweep=SWEEP, alternate=ALTERNATE)
    found["p_delays"] = delays
    return found


def test_divider_steps_against_half_steps(tmp_path):
    bench = typical.load_bench("divider")
    fine = figures(bench, tmp_path / "fine", 0.5)
    chosen = figures(bench, tmp_path / "chosen", 1.0)

    for run in (fine, chosen):
        assert run["ratio_errors"] == 0
        bench.divider_meas.check_window(run["p_delays"], *bench.P_WINDOW)
    assert abs(chosen["f_clk_ghz"] / fine["f_clk_ghz"] - 1) < PERIOD_LIMIT
    for name in ("clk_rise_ps", "clk_fall_ps", "fb_delay_ps", "p_delay_ps"):
        assert abs(chosen[name] - fine[name]) * 1e-12 < EDGE_LIMIT, name
