import importlib.util
import shutil

import pytest

from typical import ROOT

spec = importlib.util.spec_from_file_location("wire_load_table", ROOT / "tools" / "wire_load_table.py")
wire_load_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wire_load_table)

CASES = ROOT / "tests" / "cases" / "wire_loads"
HEADER = "row,where,value,unit,netlist\n"


def arguments(doubled, default=CASES / "default"):
    return ["--limits", str(CASES / "limits.toml"), "--config", str(CASES / "config.toml"),
            "--default", str(default), "--doubled", str(doubled)]


def lines_of(default, doubled):
    limits = wire_load_table.read_limits([CASES / "limits.toml", CASES / "config.toml"])
    corners, cwire = wire_load_table.read_corners(CASES / "limits.toml")
    lines, doubled_cwire = wire_load_table.compare(limits, wire_load_table.read_values(default),
                                                   wire_load_table.read_values(doubled), corners, cwire)
    assert (cwire, doubled_cwire) == (1.5e-16, 3e-16)
    return {(line.limit.name, line.corner): line for line in lines}


def test_margins_and_losses_of_the_cases():
    lines = lines_of(CASES / "default", CASES / "doubled")
    high = lines[("output_high", "typical")]
    assert high.limit.margin(high.before) == pytest.approx(3.38)
    assert high.limit.margin(high.after) == pytest.approx(2.60)
    assert high.loss == pytest.approx(0.78 / 3.38)
    assert lines[("output_high", "slow")].loss == pytest.approx(0.369 / 0.869)
    assert lines[("bandwidth", "typical")].loss == pytest.approx(0.28 / 1.28)
    zero = lines[("pfd_pump_zero", "typical")]
    assert zero.limit.margin(zero.before) == pytest.approx(1.83)
    assert zero.limit.margin(zero.after) == pytest.approx(1.10)
    assert zero.loss == pytest.approx(0.73 / 1.83)


def test_table_names_the_row_that_loses_most(capsys):
    assert wire_load_table.main(arguments(CASES / "doubled")) == 0
    text = capsys.readouterr().out
    assert "| output_high | typical | at least 4.5 | GHz | 7.88 | 7.1 | 3.38 | 2.6 | -0.78 | +23.1 % |" in text
    assert "| At 0.15 fF | At 0.30 fF |" in text
    assert "loses most margin is output_high at slow, 0.369 GHz, 42.5 % of its margin" in text


def write_run(folder, run, lines):
    (folder / run / "spec").mkdir(parents=True)
    (folder / run / "spec" / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))


@pytest.mark.parametrize("order", [("bandwidth", "pfd_pump_zero"), ("pfd_pump_zero", "bandwidth")])
def test_worst_follows_the_larger_loss_in_both_orders(tmp_path, capsys, order):
    shifted = {"bandwidth": ("9.28", "8.48"), "pfd_pump_zero": ("0.17", "1.37")}
    small = {"bandwidth": ("9.28", "9.08"), "pfd_pump_zero": ("0.17", "0.37")}
    units = {"bandwidth": "MHz", "pfd_pump_zero": "ps"}
    for index, row in enumerate(order):
        before, after = (shifted if index == 0 else small)[row]
        write_run(tmp_path / "default", f"{row}-typical", [f"{row},typical,{before},{units[row]},schematic"])
        write_run(tmp_path / "doubled", f"{row}-typical", [f"{row},typical cwire=3e-16,{after},{units[row]},schematic"])
    assert wire_load_table.main(arguments(tmp_path / "doubled", tmp_path / "default")) == 0
    assert f"loses most margin is {order[0]} at typical" in capsys.readouterr().out


def test_repeated_row_takes_its_least_margin(tmp_path):
    write_run(tmp_path / "default", "pfd_pump-typical", ["pfd_pump_zero,typical,0.1,ps,schematic",
                                                         "pfd_pump_zero,typical,-1.5,ps,schematic"])
    write_run(tmp_path / "doubled", "pfd_pump-typical", ["pfd_pump_zero,typical cwire=3e-16,0.2,ps,schematic"])
    lines = lines_of(tmp_path / "default", tmp_path / "doubled")
    assert lines[("pfd_pump_zero", "typical")].before == -1.5


def test_empty_values_fail(capsys):
    assert wire_load_table.main(arguments(CASES / "doubled_missing")) == 1
    assert "pfd_pump-typical" in capsys.readouterr().err


def test_run_missing_at_one_load_fails(tmp_path):
    shutil.copytree(CASES / "doubled", tmp_path / "doubled")
    shutil.rmtree(tmp_path / "doubled" / "ring-slow")
    with pytest.raises(wire_load_table.TableError, match="output_high at slow was measured at the default load only"):
        lines_of(CASES / "default", tmp_path / "doubled")


def test_nan_value_fails():
    with pytest.raises(wire_load_table.TableError, match="is nan"):
        wire_load_table.read_values(CASES / "doubled_nan")


def test_doubled_runs_at_the_default_load_fail(tmp_path):
    write_run(tmp_path / "default", "pfd_pump-typical", ["pfd_pump_zero,typical,0.1,ps,schematic"])
    write_run(tmp_path / "doubled", "pfd_pump-typical", ["pfd_pump_zero,typical,0.2,ps,schematic"])
    with pytest.raises(wire_load_table.TableError, match="default cwire"):
        lines_of(tmp_path / "default", tmp_path / "doubled")


def test_no_loss_is_said_as_such(tmp_path, capsys):
    write_run(tmp_path / "default", "pfd_pump-typical", ["pfd_pump_zero,typical,0.9,ps,schematic"])
    write_run(tmp_path / "doubled", "pfd_pump-typical", ["pfd_pump_zero,typical cwire=3e-16,0.5,ps,schematic"])
    assert wire_load_table.main(arguments(tmp_path / "doubled", tmp_path / "default")) == 0
    assert "No row loses margin. The least gain is that of pfd_pump_zero at typical, 0.4 ps, 36.4 % of its margin." in capsys.readouterr().out
