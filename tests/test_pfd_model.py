import subprocess
from pathlib import Path

import pytest

MODEL = Path(__file__).resolve().parent.parent / "model"
SOURCES = [MODEL / "model_params.sv", MODEL / "pfd_model.sv", MODEL / "tb" / "pfd_model_tb.sv"]
COLUMNS = ["cycle", "offset_ps", "up_ps", "dn_ps", "up_prop_ps", "dn_prop_ps", "sign_before", "sign_after", "trip"]

# FB minus REF_D of each cycle in the testbench
OFFSETS_PS = [400, -400, 100, 100, -100, 5, -5, 1, -300, 300, 2, 4]
RESET_PS = 40.0
LIMIT_PS = 250.0
WATCHDOG_PS = 520.0


def run_bench(folder, arm, sampler_offset_ps):
    parameters = folder / "params.txt"
    parameters.write_text(f"pfd.reset_delay_s 1 {RESET_PS * 1e-12:.6e}\n"
                          f"pfd.sampler_offset_s 1 {sampler_offset_ps * 1e-12:.6e}\n"
                          f"pfd.watchdog_s 1 {WATCHDOG_PS * 1e-12:.6e}\n"
                          f"pfd.prop_limit_s 1 {LIMIT_PS * 1e-12:.6e}\n")
    output = folder / "pfd_model_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "pfd_model_tb", f"-Ppfd_model_tb.ARM={arm}", "-o", str(output)]
    built = subprocess.run(command + [str(source) for source in SOURCES], capture_output=True, text=True)
    assert built.returncode == 0 and not built.stderr.strip(), built.stdout + built.stderr
    done = subprocess.run(["vvp", "-n", str(output), f"+params={parameters}"], capture_output=True, text=True,
                          timeout=60)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    assert "pfd_model_tb done assertions 0" in text, text
    return read_rows(text)


def read_rows(text):
    lines = text.splitlines()
    start = lines.index(" ".join(COLUMNS))
    rows = []
    for line in lines[start + 1:start + 1 + len(OFFSETS_PS)]:
        words = line.split()
        assert len(words) == len(COLUMNS), line
        rows.append(dict(zip(COLUMNS, map(float, words))))
    assert [row["offset_ps"] for row in rows] == OFFSETS_PS
    return rows


@pytest.mark.parametrize("arm", [1, 0])
def test_proportional_limit_cuts_its_own_pulse(tmp_path, arm):
    for row in run_bench(tmp_path, arm, 3.0):
        up = max(row["offset_ps"], 0) + RESET_PS
        dn = max(-row["offset_ps"], 0) + RESET_PS
        assert row["up_ps"] == pytest.approx(up, abs=0.01)
        assert row["dn_ps"] == pytest.approx(dn, abs=0.01)
        # with ARM low the proportional commands follow UP and DN whole
        assert row["up_prop_ps"] == pytest.approx(min(up, LIMIT_PS) if arm else up, abs=0.01)
        assert row["dn_prop_ps"] == pytest.approx(min(dn, LIMIT_PS) if arm else dn, abs=0.01)
        assert row["trip"] == 0


@pytest.mark.parametrize("sampler_offset_ps", [3.0, -3.0])
def test_sign_is_retimed_on_the_same_cycle(tmp_path, sampler_offset_ps):
    rows = run_bench(tmp_path, 1, sampler_offset_ps)
    expected = [int(offset < sampler_offset_ps) for offset in OFFSETS_PS]
    # the pattern must change from cycle to cycle, or a late SIGN would go unseen
    assert 0 < sum(expected) < len(expected) and expected != expected[1:] + expected[:1]
    assert [row["sign_after"] for row in rows] == expected
    # SIGN holds the last cycle's sample until REF_D falls
    assert [row["sign_before"] for row in rows] == [0] + expected[:-1]


def test_garbled_output_raises():
    header = " ".join(COLUMNS)
    good = [f"{n} {offset} 1 1 1 1 0 0 0" for n, offset in enumerate(OFFSETS_PS)]
    read_rows("\n".join([header] + good))
    garbled = [good, [header] + good[:-1], [header, "0 400 1 1 x 1 0 0 0"] + good[1:], [header] + good[1:] + good[:1]]
    for lines in garbled:
        with pytest.raises((AssertionError, ValueError)):
            read_rows("\n".join(lines))
