import os
import re
import subprocess
from pathlib import Path

import pytest

from pllsim import logic, ngspice

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
MODELS = KIT / "ngspice" / "7nm_TT.pm"
OSDI = KIT / "osdi" / "bsimcmg.osdi"


def run_bench(tmp_path, top, sources, parameters):
    output = tmp_path / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    command += [str(RTL / source) for source in sources]
    built = subprocess.run(command, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    assert not built.stderr.strip(), built.stderr
    done = subprocess.run(["vvp", "-n", str(output)], capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    assert f"{top.removesuffix('_tb')} passed" in text, text
    assert "mismatch" not in text and "unknown" not in text, text


@pytest.mark.parametrize("frac, period", [(4096, 16), (16384, 4), (0, 0), (65535, 0), (3277, 0)])
def test_mash1(tmp_path, frac, period):
    run_bench(tmp_path, "mash1_tb", ["mash1.sv", "tb/mash1_tb.sv"], {"FRAC": frac, "PERIOD_CYCLES": period})


@pytest.mark.parametrize("gain", [2048, 2071, 0, 1, 32, 48, 4064, 4095])
def test_dtc_code(tmp_path, gain):
    run_bench(tmp_path, "dtc_code_tb", ["dtc_code.sv", "tb/dtc_code_tb.sv"], {"GAIN": gain})


P_NODES = [f"P{i}" for i in range(5)]
CODE_NODES = [f"CODE{i}" for i in range(7)]
PRESETS = {"band": 8, "trim": 8, "bal": 8}


@pytest.fixture(scope="module")
def cosim_builds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cosim")
    plain = logic.build_cosim(folder, 16, 3277, 2071, **PRESETS)
    divider = logic.build_cosim(folder, 16, 3277, 2071, divider_delay=30e-12, **PRESETS)
    return plain, divider


def test_cosim_builds_apart(cosim_builds):
    plain, divider = cosim_builds
    assert plain != divider and plain.is_file() and divider.is_file()
    assert "divider_standin" in (divider.parent / "lock_cosim_standin.sv").read_text()
    assert "divider_standin" not in (plain.parent / "lock_cosim.sv").read_text()


def cosim_ports(lines):
    cosim = next(line for line in lines if line.startswith("Acosim "))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", cosim)
    drivers = [line.split() for line in lines if line.startswith("X")]
    return inputs.split(), outputs.split(), drivers


def test_cosim_lines_order(cosim_builds):
    plain, divider = cosim_builds
    logic_inputs = ["read_trip_d", "read_sign_d", "read_ref_d", "read_reset_d", "read_fb_d"]
    logic_outputs = [f"cosim_code{i}" for i in range(6, -1, -1)] + [f"cosim_p{i}_out" for i in range(4, -1, -1)]

    lines = logic.cosim_lines(plain, "FB", "RESET_N", "REF", "SIGN", "TRIP", P_NODES, CODE_NODES, 0.7)
    inputs, outputs, drivers = cosim_ports(lines)
    assert inputs == logic_inputs
    assert outputs == logic_outputs
    nodes = P_NODES + CODE_NODES
    assert [words[4] for words in drivers] == nodes
    assert all(words == [f"Xcosim_{node}", "VDD", "VSS", f"cosim_{node}_b", node, "logic_output"]
               for words, node in zip(drivers, nodes))
    assert any(line.startswith("Aread_reset [RESET_N] [read_reset_d]") for line in lines)
    model = next(line for line in lines if line.startswith(".model lock_cosim "))
    assert f'sim_args=["{plain}"]' in model and model.endswith("delay=1e-12")

    lines = logic.cosim_lines(divider, "FB", "RESET_N", "REF", "SIGN", "TRIP", P_NODES, CODE_NODES, 0.7, ck="CK")
    inputs, outputs, drivers = cosim_ports(lines)
    assert inputs == [f"read_p{i}_d" for i in range(4, -1, -1)] + ["read_ck_d"] + logic_inputs
    assert outputs == ["cosim_fb_out"] + logic_outputs
    assert [words[4] for words in drivers] == nodes + ["FB"]
    assert [words[5] for words in drivers] == ["logic_output"] * len(nodes) + ["driver"]
    assert any(line.startswith("Aread_p3 [P3] [read_p3_d]") for line in lines)
    assert any(line.startswith("Aread_ck [CK] [read_ck_d]") for line in lines)


def test_cosim_lines_refuse_node_count(cosim_builds):
    plain, _ = cosim_builds
    with pytest.raises(ValueError):
        logic.cosim_lines(plain, "FB", "RESET_N", "REF", "SIGN", "TRIP", ["P0"], CODE_NODES, 0.7)
    with pytest.raises(ValueError):
        logic.cosim_lines(plain, "FB", "RESET_N", "REF", "SIGN", "TRIP", P_NODES, CODE_NODES[:6], 0.7)


def test_cosim_lines_need_vvp(tmp_path):
    with pytest.raises(logic.BuildError):
        logic.cosim_lines(tmp_path / "lock_cosim.vvp", "FB", "RESET_N", "REF", "SIGN", "TRIP", P_NODES,
                          CODE_NODES, 0.7)


def reference(nint, frac, gain, cycles):
    """P and CODE set after each FB edge that follows reset, from the real-valued formula."""
    accumulator = 0
    ratios, codes = [], []
    for _ in range(cycles):
        accumulator += frac
        ratios.append(nint + accumulator // 65536)
        accumulator %= 65536
        codes.append(min(127, int(gain / 32 * (1 - accumulator / 65536) + 0.5)))
    return ratios, codes


CYCLES = 6
NINT, FRAC, GAIN = 13, 13107, 4000


def cosim_deck(tmp_path, models):
    vvp = logic.build_cosim(tmp_path, NINT, FRAC, GAIN, **PRESETS)
    (tmp_path / ".spiceinit").write_text(f"osdi {OSDI}\nset num_threads=1\n")
    lines = logic.cosim_lines(vvp, "FB", "RESET_N", "REF", "SIGN", "TRIP", P_NODES, CODE_NODES, 0.7)

    # FB rises at 1 + 4k ns and RESET_N after the third rise, the FB domain leaves reset on the fourth and
    # fifth, and the first carry follows the eleventh
    samples = []
    for k in range(CYCLES + 1):
        time = 19e-9 + 4e-9 * k
        for node in P_NODES + CODE_NODES:
            samples.append(f"meas tran {node.lower()}_{k} find v({node}) at={time:.4g}")
    # breakpoints closer than minbreak are merged, and the default minbreak leaves the time grid about
    # 1e-21 s short of a source edge, where the run aborts with a time step too small
    stop = 19.1e-9 + 4e-9 * CYCLES + 0.7e-12  # off the step grid
    return "\n".join([
        "* pll_logic through d_cosim",
        f".include {models}",
        f".include {logic.DRIVER}",
        ".temp 25",
        ".param vdd=0.7 rscale=1 cscale=1 cwire=1.5e-16",
        "Vsupply VDD 0 {vdd}",
        "Vground VSS 0 0",
        "Vfb fb_source VSS pulse(0 {vdd} 1n 25p 25p 1.975n 4n)",
        "Rfb fb_source FB 300",
        "Cw_fb FB VSS {cwire}",
        "Vref ref_source VSS pulse(0 {vdd} 2.6n 25p 25p 1.975n 4n)",
        "Rref ref_source REF 300",
        "Cw_ref REF VSS {cwire}",
        "Vreset reset_source VSS pulse(0 {vdd} 10.2n 25p 25p 1 2)",
        "Rreset reset_source RESET_N 300",
        "Cw_reset RESET_N VSS {cwire}",
        "Rsign SIGN VSS 300",
        "Cw_sign SIGN VSS {cwire}",
        "Rtrip TRIP VSS 300",
        "Cw_trip TRIP VSS {cwire}",
        *lines,
        ".options method=trap klu minbreak=1e-16",
        f".tran 1p {stop:.7g} 0 2p",
        ".control",
        "set num_threads=1",
        "run",
        *samples,
        "meas tran update_delay trig v(FB) val=0.35 rise=11 targ v(P1) val=0.35 rise=1 td=12n",
        ".endc",
        ".end",
        "",
    ])


def test_cosim_deck(tmp_path):
    deck = cosim_deck(tmp_path, MODELS)
    log = ngspice.run(deck, tmp_path, "cosim")

    names = [f"{node.lower()}_{k}" for k in range(CYCLES + 1) for node in P_NODES + CODE_NODES]
    found = ngspice.values(log, names + ["update_delay"])

    def word(nodes, k):
        return sum((found[f"{node.lower()}_{k}"] > 0.35) << bit for bit, node in enumerate(nodes))

    ratios, codes = reference(NINT, FRAC, GAIN, CYCLES)
    assert [word(P_NODES, k) for k in range(CYCLES + 1)] == [NINT] + ratios
    assert [word(CODE_NODES, k) for k in range(CYCLES + 1)] == [min(127, round(GAIN / 32))] + codes
    assert 0.2e-9 < found["update_delay"] < 0.6e-9


def test_cosim_deck_needs_models(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(cosim_deck(tmp_path, tmp_path / "nokit.pm"), tmp_path, "cosim")
