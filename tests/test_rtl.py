import json
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pllsim import logic_cases, rtl_run, synth_stat
from pllsim.logic import BuildError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
LOGIC = ["mash1.sv", "dtc_lms.sv", "lock_detect.sv", "ref_monitor.sv", "ref_window.sv", "pll_regs.sv",
         "pll_seq.sv", "pll_logic.sv"]


def run_bench(tmp_path, top, sources, parameters=None, timeout=300):
    output = tmp_path / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)]
    command += [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    command += [str(RTL / source) for source in sources]
    built = subprocess.run(command, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    assert not built.stderr.strip(), built.stderr
    done = subprocess.run(["vvp", "-n", str(output)], capture_output=True, text=True, timeout=timeout)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    assert f"{top.removesuffix('_tb')} passed" in text, text
    assert "mismatch" not in text and "unknown" not in text and "ERROR" not in text, text
    return text


@pytest.mark.parametrize("frac", [1, 819, 3277, 16384, 32768, 61000, 65535])
def test_mash1_averages(tmp_path, frac):
    run_bench(tmp_path, "mash1_tb", ["mash1.sv", "tb/mash1_tb.sv"],
              {"FRAC": frac, "CYCLES": 4096, "PERIOD_CYCLES": 65536 // frac if 65536 % frac == 0 else 0})


@pytest.mark.parametrize("frac, true_gain", [(3277, 70.0), (13107, 61.5), (40000, 90.0)])
def test_dtc_lms(tmp_path, frac, true_gain):
    run_bench(tmp_path, "dtc_lms_tb", ["dtc_lms.sv", "tb/dtc_lms_tb.sv"],
              {"FRAC": frac, "TRUE_GAIN": true_gain, "START_GAIN": int(true_gain * 32 * 0.8)})


def test_lock_detect(tmp_path):
    run_bench(tmp_path, "lock_detect_tb", ["lock_detect.sv", "tb/lock_detect_tb.sv"])


def test_ref_monitor(tmp_path):
    run_bench(tmp_path, "ref_monitor_tb", ["ref_monitor.sv", "tb/ref_monitor_tb.sv"])


def test_pll_regs(tmp_path):
    run_bench(tmp_path, "pll_regs_tb", ["pll_regs.sv", "tb/pll_regs_tb.sv"])


@pytest.mark.parametrize("nint, frac, stop", [
    (16, 3277, 0),     # 4.0125 GHz, within 1/16 of 16, so calibrated at 16.175
    (16, 0, 0),        # integer channel, no calibration
    (12, 819, 0),      # 3.003125 GHz
    (16, 13107, 0),    # 4.05 GHz, calibrated at the channel
    (17, 62259, 0),    # 4.4875 GHz
    (18, 0, 0),        # 4.5 GHz
    (12, 1, 0),        # frac = 2^-16
    (16, 32768, 1),    # reference stop inside a band count
    (13, 9999, 2),     # reference stop inside a gain count window
])
def test_pll_seq(tmp_path, nint, frac, stop):
    text = run_bench(tmp_path, "pll_seq_tb", LOGIC + ["tb/pll_seq_tb.sv"],
                     {"NINT": nint, "FRAC": frac, "STOP_IN": stop})
    assert "pll_seq figures" in text


@pytest.mark.parametrize("nint, frac", [(16, 0), (16, 13107), (12, 819)])
def test_pll_seq_sign_stuck(tmp_path, nint, frac):
    run_bench(tmp_path, "pll_seq_tb", LOGIC + ["tb/pll_seq_tb.sv"],
              {"NINT": nint, "FRAC": frac, "SIGN_STUCK": 1})


@pytest.mark.parametrize("gain, step", [(0.118, 1.0473), (0.157, 1.0473), (0.215, 1.0473),
                                        (0.125, 1.065), (0.2, 1.04)])
def test_pll_seq_gain_count(tmp_path, gain, step):
    # a TRIM step off the nominal 2^(1/15) needs the correction after the second count
    text = run_bench(tmp_path, "pll_seq_tb", LOGIC + ["tb/pll_seq_tb.sv"],
                     {"NINT": 15, "FRAC": 20000, "PROPORTIONAL_GAIN": gain, "TRIM_STEP": step})
    assert "pll_seq figures" in text


@pytest.mark.parametrize("parameters", [{}, {"RESET_MANUAL": 1}, {"RESET_START": 1},
                                        {"RESET_NINT": 12, "RESET_FRAC": 819, "RESET_GAIN": 2760}])
def test_reset_unknowns(tmp_path, parameters):
    assert rtl_run.reset_unknowns(tmp_path, parameters) == 0


def test_reset_unknowns_counts_an_unreset_flop(tmp_path):
    source = (RTL / "pll_regs.sv").read_text()
    patched = source.replace("            reg_rdata <= '0;\n", "            reg_rdata <= reg_rdata;\n", 1)
    assert patched != source
    copy = tmp_path / "pll_regs.sv"
    copy.write_text(patched)
    sources = [copy if path.name == "pll_regs.sv" else path for path in rtl_run.SOURCES]
    assert rtl_run.reset_unknowns(tmp_path, sources=sources) > 0


def test_reset_unknowns_refuses_a_bad_channel(tmp_path):
    with pytest.raises(BuildError):
        rtl_run.reset_unknowns(tmp_path, {"RESET_NINT": 19})


def test_reset_unknowns_needs_its_sources(tmp_path):
    with pytest.raises(BuildError):
        rtl_run.reset_unknowns(tmp_path, sources=[tmp_path / "nothing.sv"])


def test_model_builds_with_the_period_monitor(tmp_path):
    assert rtl_run.build_model(tmp_path).is_file()
    with pytest.raises(BuildError):
        rtl_run.build_model(tmp_path / "other", monitor=tmp_path / "nothing.sv")


def test_period_monitor_known_answer(tmp_path):
    output = tmp_path / "monitor.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", "pll_model", "-s", "output_period_monitor", "-o", str(output),
                            str(ROOT / "tests" / "cases" / "output_period_stub.sv"), str(rtl_run.PERIOD_MONITOR)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    done = subprocess.run(["vvp", "-n", str(output)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr

    class Log:
        log = done.stdout

    start, shortest, longest = logic_cases.gap_periods(Log)
    # one line a reference period from the stop until the stub ends at 200 ns, in ps, with the gate open
    assert np.allclose(start * 1e9, 100 + 4 * np.arange(start.size), atol=1e-6) and start.size == 24
    assert logic_cases.gate_open_slots(Log).tolist() == (100e-9 + 4e-9 * np.arange(24)).round(15).tolist()
    assert np.allclose(shortest[:4] * 1e12, 250, atol=0.01) and np.allclose(longest[:4] * 1e12, 250, atol=0.01)
    # the slot from 116 ns holds periods from both sides of the step at 118.5 ns, and 1 / 4.08 GHz is 245.10 ps
    assert shortest[4] * 1e12 == pytest.approx(245.10, abs=0.01) and longest[4] * 1e12 == pytest.approx(250, abs=0.01)
    assert np.allclose(shortest[5:] * 1e12, 245.10, atol=0.01) and np.allclose(longest[5:] * 1e12, 245.10, atol=0.01)


@pytest.mark.parametrize("nint, frac, gain", [(16, 3277, 2071), (12, 819, 2760), (18, 0, 1846), (13, 65535, 4095)])
def test_cosim_wrapper(tmp_path, nint, frac, gain):
    run_bench(tmp_path, "pll_logic_cosim_tb", LOGIC + ["pll_logic_cosim.sv", "tb/pll_logic_cosim_tb.sv"],
              {"NINT": nint, "FRAC": frac, "GAIN": gain})
    text = (RTL / "pll_logic_cosim.sv").read_text()
    assert text.startswith("`timescale 1ns/1ps")
    assert "input  logic [4:0]  din" in text and "output logic [42:0] dout" in text


def stat_report(path, cells, area=123.4):
    report = {"modules": {"\\pll_logic": {"num_cells": sum(cells.values()), "area": area,
                                          "num_cells_by_type": cells}}}
    path.write_text(json.dumps(report))
    return path


def test_synth_stat_figures(tmp_path):
    cells = {"DFFASRHQNx1_ASAP7_75t_R": 7, "INVx1_ASAP7_75t_R": 3, "NAND2x1_ASAP7_75t_R": 11}
    figures = synth_stat.summary(stat_report(tmp_path / "stat.json", cells, 56.25))
    assert figures == {"cells": 21, "area_um2": pytest.approx(56.25, rel=1e-9), "flops": 7}


@pytest.mark.parametrize("cell", ["DHLx1_ASAP7_75t_R", "DLLx2_ASAP7_75t_R", "$_DLATCH_P_", "$dlatch",
                                  "ICGx1_ASAP7_75t_R"])
def test_synth_stat_refuses_a_latch(tmp_path, cell):
    with pytest.raises(synth_stat.SynthesisError):
        synth_stat.summary(stat_report(tmp_path / "stat.json", {"INVx1_ASAP7_75t_R": 2, cell: 1}))


@pytest.mark.parametrize("cell", ["$_AND_", "$_DFF_PN0_", "INVx1_ASAP7_75t_L", "nokit_inv", "nokit_pll_top"])
def test_synth_stat_refuses_a_foreign_cell(tmp_path, cell):
    with pytest.raises(synth_stat.SynthesisError):
        synth_stat.summary(stat_report(tmp_path / "stat.json", {"INVx1_ASAP7_75t_R": 2, cell: 1}))


def test_synth_stat_refuses_missing_or_empty(tmp_path):
    with pytest.raises(synth_stat.SynthesisError):
        synth_stat.summary(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text("{\"modules\": ")
    with pytest.raises(synth_stat.SynthesisError):
        synth_stat.summary(tmp_path / "garbled.json")
    with pytest.raises(synth_stat.SynthesisError):
        synth_stat.summary(stat_report(tmp_path / "empty.json", {}, 0.0))
    report = json.loads(stat_report(tmp_path / "short.json", {"INVx1_ASAP7_75t_R": 2}).read_text())
    report["modules"]["\\pll_logic"]["num_cells"] = 5
    (tmp_path / "short.json").write_text(json.dumps(report))
    with pytest.raises(synth_stat.SynthesisError):
        synth_stat.summary(tmp_path / "short.json")


def test_synth_stat_exit_codes(tmp_path, capsys):
    good = stat_report(tmp_path / "good.json", {"INVx1_ASAP7_75t_R": 4}, 1.5)
    assert synth_stat.main(["synth_stat", str(good)]) == 0
    assert "synth.cells = 4" in capsys.readouterr().out
    bad = stat_report(tmp_path / "bad.json", {"DHLx1_ASAP7_75t_R": 1})
    assert synth_stat.main(["synth_stat", str(bad)]) == 1
    assert synth_stat.main(["synth_stat"]) == 2


def test_synthesis_reads_every_logic_source():
    script = (ROOT / "synth" / "synth.ys").read_text()
    makefile = (ROOT / "Makefile").read_text()
    for source in rtl_run.SOURCES:
        assert f"rtl/{source.name}" in script
        assert source.stem + ".sv" in makefile
