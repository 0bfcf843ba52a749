import importlib.util
from concurrent.futures import ThreadPoolExecutor

import typical
from pllsim import divider_meas, ngspice

CELLS = ["mmd", "ring", "pfd", "clkout"]
# the largest ratio step, from the first ratio to 20, and one alternation
SWEEP = [20]
ALTERNATE = [16, 17]
EDGE_LIMIT = 0.5e-12
STEP = "let step = 3p"
SCHEDULE = "compose schedule values 11 12 13 14 15 16 17 18 19 20 16 17 16 17"


def load_post():
    spec = importlib.util.spec_from_file_location("divider_post", typical.ROOT / "benches" / "divider_post.py")
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    return post


def short_deck(folder, share):
    """The bench's deck on the typical corner, with the short schedule and its divider step times share."""
    header, netlist = typical.corner_files(
        folder, "".join((typical.ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS))
    text = (typical.ROOT / "benches" / "divider.sp").read_text()
    assert text.count("tran 1p ") == 1, "the ring run's step must be 1 ps"
    for old, new in ((STEP, f"let step = {3 * share:g}p"),
                     (SCHEDULE, "compose schedule values " + " ".join(map(str, SWEEP + ALTERNATE))),
                     (".include driver.sp", f".include {typical.ROOT / 'benches' / 'driver.sp'}")):
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    # signoff puts the project's folder in place of $ROOT, which ngspice does not read from the environment
    text = text.replace("$ROOT", str(typical.ROOT))
    title, rest = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def test_divider_steps_against_half_steps(tmp_path):
    # The ring run is the 1 ps reference that every step comparison is judged against, so the divider runs
    # here take a source of its measured clock at the bench's step and at half of it, side by side.
    post = load_post()
    folders = {"fine": tmp_path / "fine", "chosen": tmp_path / "chosen"}
    decks = {"fine": short_deck(folders["fine"], 0.5), "chosen": short_deck(folders["chosen"], 1.0)}
    with ThreadPoolExecutor(2) as pool:
        for done in [pool.submit(ngspice.run, decks[name], folders[name], "divider") for name in folders]:
            done.result()

    runs = {}
    for name, folder in folders.items():
        times = post.named_values(folder / "divider_times.txt", post.TIMES)
        post.check_clock(folder, times)
        errors, fb_delay, p_delays = post.ratios(folder, 0.7, times, SWEEP, ALTERNATE)
        assert errors == 0, name
        divider_meas.check_window(p_delays, *post.P_WINDOW)
        runs[name] = {"fb_delay": fb_delay, "p_delay": p_delays.mean()}

    for figure in ("fb_delay", "p_delay"):
        assert abs(runs["chosen"][figure] - runs["fine"][figure]) < EDGE_LIMIT, figure
