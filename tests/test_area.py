import importlib.util

import pytest

from typical import ROOT

spec = importlib.util.spec_from_file_location("area", ROOT / "tools" / "area.py")
area = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area)

CASES = ROOT / "tests" / "cases"
SITE_UM2 = 27 * 54 * 1e-6


def test_one_transistor_footprint():
    short = area.transistor("Nn Y A VSS VSS nmos_rvt l=20n nfin=4".split(), "case")
    long = area.transistor("Np Y A VDD VDD pmos_rvt l=40n nfin=4".split(), "case")
    assert (short.fins, short.gates) == (4, 1)
    assert short.footprint_um2 == pytest.approx(4 * 0.027 * 0.054)
    assert long.gates == 2
    assert long.footprint_um2 == pytest.approx(2 * short.footprint_um2)


def test_block_with_units_and_passives():
    results, tops = area.blocks([CASES / "area_block.sp"])
    block = results["area_block"]
    # own devices: 4 fins, 10 fins times m=2; three area_pair units of 3 fins at two gates and 2 fins at one
    assert tops == []
    assert block.transistors == 2 + 3 * 2
    assert block.fins == 4 + 20 + 3 * 5
    assert block.fin_gates == 4 + 20 + 3 * (3 * 2 + 2)
    assert block.footprint_um2 == pytest.approx(48 * SITE_UM2)
    assert block.transistor_um2 == pytest.approx(48 * SITE_UM2 * area.OVERHEAD)
    assert block.capacitance_f == pytest.approx(500e-15)
    assert block.capacitor_um2 == pytest.approx(500 / area.MOM_FF_PER_UM2)
    assert (block.resistors, block.resistance_ohm, block.wire_loads) == (1, 40e3, 1)


def test_top_level_of_instances_is_not_counted_again(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(".subckt top A Y VDD VSS\nxblock A Y VDD VSS area_block\n.ends\n")
    results, tops = area.blocks([CASES / "area_block.sp", top])
    assert tops == ["top"] and list(results) == ["area_block"]


def test_garbled_transistor_fails():
    with pytest.raises(area.AreaError, match="area_garbled.sp:4"):
        area.blocks([CASES / "area_garbled.sp"])


@pytest.mark.parametrize("line", ["Nx Y A VSS VSS nmos_rvt l=20n", "Nx Y A VSS nmos_rvt l=20n nfin=2",
                                  "Nx Y A VSS VSS nmos_rvt l=20n nfin=2.5", "Nx Y A VSS VSS nfet l=20n nfin=2",
                                  "Nx Y A VSS VSS nmos_rvt l=20n nfin=2 w=1u"])
def test_incomplete_transistors_fail(line):
    with pytest.raises(area.AreaError):
        area.transistor(line.split(), "case")


def test_capacitor_on_the_resistor_scale_fails():
    with pytest.raises(area.AreaError, match="wrong corner parameter"):
        area.passive("C1 A B {1p*rscale}".split(), "case", "cscale")


def test_missing_synthesis_report_fails(capsys):
    assert area.main(["--stat", str(CASES / "no_such_stat.json"), str(CASES / "area_block.sp")]) == 1
    assert "does not exist" in capsys.readouterr().err
