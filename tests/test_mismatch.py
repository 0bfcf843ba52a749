import numpy
import pytest

from pllsim.mismatch import MeasurementError, binary_sum, code_needed, monotonic, reach_sigma, read_seeds
from pllsim.mismatch import trim_steps, with_threshold_mismatch, worst_code, worst_deviation_pct

NETLIST = """* two cells
.subckt pump A B
Nfirst a b 0 0 nmos_lvt l=20n nfin=2 $ 2 fins: first
Nsecond b a 0 0 pmos_lvt l=20n nfin=1
R1 a b {1k*rscale}
.ends pump
.subckt other A
Nthird a a 0 0 nmos_lvt l=20n nfin=1
.ends other
"""


def test_read_seeds(tmp_path):
    path = tmp_path / "seeds.txt"
    path.write_text("# named seeds\nalder 11\n\nbirch 12\n")
    assert read_seeds(path) == {"alder": 11, "birch": 12}


@pytest.mark.parametrize("text", ["alder 11\nalder 12\n", "alder 11\nbirch 11\n", "alder eleven\n", "alder\n", "",
                                  "Alder 11\n"])
def test_read_seeds_refuses_bad_lists(tmp_path, text):
    path = tmp_path / "seeds.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_seeds(path)


def test_read_seeds_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_seeds(tmp_path / "absent.txt")


def test_project_seed_list():
    seeds = read_seeds("tests/cases/mismatch_seeds.txt")
    assert len(seeds) == 20


def test_mismatch_goes_on_the_named_cells_only():
    text, drawn = with_threshold_mismatch(NETLIST, ["pump"], 5, 0.01)
    assert sorted(drawn) == ["pump.Nfirst", "pump.Nsecond"]
    lines = text.splitlines()
    first = next(line for line in lines if line.startswith("Nfirst"))
    assert first.endswith(f"nfin=2 delvtrand={drawn['pump.Nfirst']:.6e}")
    assert "$" not in first
    assert next(line for line in lines if line.startswith("Nthird")) == "Nthird a a 0 0 nmos_lvt l=20n nfin=1"
    assert next(line for line in lines if line.startswith("R1")) == "R1 a b {1k*rscale}"


def test_mismatch_draw_follows_the_seed_and_sigma():
    _, once = with_threshold_mismatch(NETLIST, ["pump", "other"], 5, 0.01)
    _, again = with_threshold_mismatch(NETLIST, ["pump", "other"], 5, 0.01)
    _, other = with_threshold_mismatch(NETLIST, ["pump", "other"], 6, 0.01)
    assert once == again
    assert once != other
    expected = numpy.random.default_rng(5).normal(0.0, 0.01, 3)
    assert list(once.values()) == pytest.approx(list(expected), rel=1e-9)


def test_mismatch_sigma_over_many_devices():
    netlist = ".subckt big A\n" + "".join(f"N{k} a a 0 0 nmos_lvt l=20n nfin=1\n" for k in range(4000)) + ".ends big\n"
    _, drawn = with_threshold_mismatch(netlist, ["big"], 3, 0.01)
    assert numpy.std(list(drawn.values())) == pytest.approx(0.01, rel=0.05)


@pytest.mark.parametrize("cells, sigma", [(["absent"], 0.01), (["pump"], 0.0), (["pump"], -0.01)])
def test_mismatch_refuses_bad_requests(cells, sigma):
    with pytest.raises(MeasurementError):
        with_threshold_mismatch(NETLIST, cells, 5, sigma)


def test_mismatch_refuses_a_device_that_has_one():
    with pytest.raises(MeasurementError):
        with_threshold_mismatch(NETLIST.replace("nfin=1\nR1", "nfin=1 delvtrand=0.002\nR1"), ["pump"], 5, 0.01)


def test_code_needed_finds_the_nearest_code():
    ratios = [0.5 + 0.06 * code for code in range(16)]
    assert code_needed(ratios, 1.0) == 8
    assert code_needed(ratios, 0.8) == 5
    assert code_needed(ratios, 3.0) == 15
    assert code_needed(ratios, 0.1) == 0
    assert code_needed(list(reversed(ratios)), 0.8) == 10


def test_code_needed_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        code_needed([1.0], 1.0)
    with pytest.raises(MeasurementError):
        code_needed([1.0, float("nan"), 1.2], 1.0)


def test_monotonic():
    assert monotonic([1.0, 2.0, 3.0])
    assert monotonic([3.0, 2.0, 1.0])
    assert not monotonic([1.0, 3.0, 2.0])
    assert not monotonic([1.0, 1.0, 2.0])


def test_worst_deviation_keeps_its_sign_in_both_orders():
    assert worst_deviation_pct([1.02, 0.9, 1.05]) == pytest.approx(-10.0)
    assert worst_deviation_pct([0.9, 1.02, 1.12]) == pytest.approx(12.0)
    assert worst_deviation_pct([1.12, 0.9]) == pytest.approx(12.0)


def test_worst_code_in_both_orders():
    assert worst_code([8, 3, 12], 8) == 3
    assert worst_code([14, 3, 8], 8) == 14
    with pytest.raises(MeasurementError):
        worst_code([], 8)


def test_reach_sigma_of_a_known_spread():
    middle = [1.0 + 0.1 * x for x in (-1.5, -0.5, 0.5, 1.5)]
    spread = numpy.std(middle, ddof=1)
    lowest = [0.6] * 4
    highest = [1.8] * 4
    sigma, found = reach_sigma(middle, lowest, highest)
    assert found == pytest.approx(spread, rel=1e-9)
    assert sigma == pytest.approx(0.4 / spread, rel=1e-9)


def test_reach_sigma_takes_the_worse_side_and_an_offset_mean():
    middle = [1.1, 1.2, 1.3]
    spread = numpy.std(middle, ddof=1)
    sigma, _ = reach_sigma(middle, [0.5] * 3, [1.5] * 3)
    assert sigma == pytest.approx(0.3 / spread, rel=1e-9)
    sigma, _ = reach_sigma([2 - value for value in middle], [0.5] * 3, [1.5] * 3)
    assert sigma == pytest.approx(0.3 / spread, rel=1e-9)


def test_reach_sigma_goes_negative_outside_the_reach():
    sigma, _ = reach_sigma([1.6, 1.7, 1.8], [0.5] * 3, [1.5] * 3)
    assert sigma < 0


@pytest.mark.parametrize("middle, lowest, highest", [
    ([1.0, 1.0, 1.0], [0.5] * 3, [1.5] * 3),
    ([1.0, 1.1], [0.5] * 2, [1.5] * 2),
    ([1.0, 1.1, 0.9], [0.5] * 3, [1.5] * 2),
    ([1.0, 1.1, 0.9], [1.6] * 3, [1.5] * 3),
    ([1.0, float("nan"), 0.9], [0.5] * 3, [1.5] * 3),
])
def test_reach_sigma_refuses_bad_input(middle, lowest, highest):
    with pytest.raises(MeasurementError):
        reach_sigma(middle, lowest, highest)


def test_binary_sum_rebuilds_every_code():
    legs = [0.6, 1.3, 2.4, 5.1]
    values = [5.0 + sum(leg for bit, leg in enumerate(legs) if code >> bit & 1) for code in range(16)]
    assert binary_sum([values[0], values[1], values[2], values[4], values[8]]) == pytest.approx(values, rel=1e-12)


def test_trim_steps_rebuild_legs_and_a_stage_ratio():
    def current(code):
        return 14.0 * (1 + (code & 1) / 18 + (code >> 1 & 1) * 2.1 / 18 + (code >> 2 & 1) * 3.8 / 18) * (
            13 / 9 if code & 8 else 1)
    values = [current(code) for code in range(16)]
    assert trim_steps([values[0], values[1], values[2], values[4], values[8]]) == pytest.approx(values, rel=1e-12)


def test_trim_steps_tell_the_bits_apart():
    values = trim_steps([10.0, 10.5, 11.0, 12.0, 15.0])
    assert values[7] == pytest.approx(13.5, rel=1e-12)
    assert values[12] == pytest.approx(18.0, rel=1e-12)
    assert values[15] == pytest.approx(20.25, rel=1e-12)


@pytest.mark.parametrize("single", [[1.0, 2.0, 3.0, 4.0], [1.0, 2.0, float("nan"), 4.0, 5.0]])
def test_rebuilds_refuse_bad_input(single):
    with pytest.raises(MeasurementError):
        binary_sum(single)
    with pytest.raises(MeasurementError):
        trim_steps(single)


def test_trim_steps_refuse_a_dead_code():
    with pytest.raises(MeasurementError):
        trim_steps([1.0, 0.0, 1.1, 1.2, 1.4])


def case(name):
    with open(f"tests/cases/mismatch_units_{name}.sp") as text:
        return text.read()


def test_merged_units_take_the_means_of_their_unit_draws():
    _, flat = with_threshold_mismatch(case("flat"), ["pump"], 7, 0.01)
    _, merged = with_threshold_mismatch(case("merged"), ["pump"], 7, 0.01)
    assert list(merged) == ["pump.Nbias", "pump.Nmirror", "pump.Ncascode", "pump.Nsink", "pump.Nafter"]
    assert merged["pump.Nbias"] == flat["pump.Nbias"]
    assert merged["pump.Nmirror"] == pytest.approx(numpy.mean([flat[f"pump.Nmirror{u}"] for u in range(4)]), abs=1e-15)
    assert merged["pump.Ncascode"] == pytest.approx(numpy.mean([flat[f"pump.Ncascode{u}"] for u in range(4)]),
                                                    abs=1e-15)
    assert merged["pump.Nsink"] == pytest.approx((flat["pump.Nsink0"] + flat["pump.Nsink1"]) / 2, abs=1e-15)
    assert merged["pump.Nafter"] == flat["pump.Nafter"]


def test_merged_units_shrink_the_spread_by_the_root_of_their_count():
    netlist = ".subckt big A\n" + "".join(f"N{k} a a 0 0 nmos_lvt l=20n nfin=4 $ 4 units of u{k}: one fin each\n"
                                          for k in range(4000)) + ".ends big\n"
    _, drawn = with_threshold_mismatch(netlist, ["big"], 3, 0.01)
    assert numpy.std(list(drawn.values())) == pytest.approx(0.005, rel=0.05)


def test_merged_values_go_on_the_device_lines():
    text, drawn = with_threshold_mismatch(case("merged"), ["pump"], 7, 0.01)
    line = next(line for line in text.splitlines() if line.startswith("Ncascode"))
    assert line == f"Ncascode OUT IN mirror_mid VDD pmos_slvt l=20n nfin=16 delvtrand={drawn['pump.Ncascode']:.6e}"


def test_instances_are_drawn_like_the_flat_netlist():
    _, flat = with_threshold_mismatch(case("flat"), ["pump"], 7, 0.01)
    text, instances = with_threshold_mismatch(case("instances"), ["pump"], 7, 0.01)
    assert list(instances.values()) == list(flat.values())
    assert instances["pump.Xleg2.Ncascode"] == flat["pump.Ncascode2"]
    lines = text.splitlines()
    assert "Xleg2 VDD IN OUT pump_leg_pump_xleg2" in lines
    start = lines.index(".subckt pump_leg_pump_xleg2 VDD IN OUT")
    assert lines[start + 3] == (f"Ncascode OUT IN mirror_mid VDD pmos_slvt l=20n nfin=4 "
                                f"delvtrand={flat['pump.Ncascode2']:.6e}")
    assert lines[start + 4] == ".ends pump_leg_pump_xleg2"
    assert "Nmirror mirror_mid IN mirror_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: mirror unit" in lines


def test_nested_instances_are_drawn_in_order():
    netlist = """.subckt pump_pair A
Nleft a a 0 0 nmos_lvt l=20n nfin=1
Nright a a 0 0 nmos_lvt l=20n nfin=1
.ends pump_pair
.subckt pump_leg A
Nhead a a 0 0 nmos_lvt l=20n nfin=1
Xpair a pump_pair
.ends pump_leg
.subckt pump A
Xleg a pump_leg
Xbuffer a b BUFx2_ASAP7_75t_R
Ntail a a 0 0 nmos_lvt l=20n nfin=1
.ends pump
"""
    text, drawn = with_threshold_mismatch(netlist, ["pump"], 5, 0.01)
    assert list(drawn) == ["pump.Xleg.Nhead", "pump.Xleg.Xpair.Nleft", "pump.Xleg.Xpair.Nright", "pump.Ntail"]
    assert list(drawn.values()) == pytest.approx(list(numpy.random.default_rng(5).normal(0.0, 0.01, 4)), rel=1e-9)
    assert "Xpair a pump_pair_pump_xleg_xpair" in text.splitlines()
    assert "Xbuffer a b BUFx2_ASAP7_75t_R" in text.splitlines()


@pytest.mark.parametrize("old, new", [
    ("$ 4 units of mirror: self", "$ 0 units of mirror: self"),
    ("$ 2 units: 1 fin", "$ 2.5 units: 1 fin"),
    ("$ 2 units: 1 fin", "$ two units: 1 fin"),
    ("$ 4 units of mirror: self", "$ 2 units of mirror: self"),
    ("$ 4 units of mirror: self", "$ 4 units of: self"),
])
def test_garbled_unit_comments_are_refused(old, new):
    netlist = case("merged")
    assert old in netlist
    with pytest.raises(MeasurementError):
        with_threshold_mismatch(netlist.replace(old, new), ["pump"], 7, 0.01)


def test_instances_refuse_parameters_and_loops():
    netlist = case("instances")
    with pytest.raises(MeasurementError):
        with_threshold_mismatch(netlist.replace("Xleg1 VDD IN OUT pump_leg", "Xleg1 VDD IN OUT pump_leg w=2"),
                                ["pump"], 7, 0.01)
    with pytest.raises(MeasurementError):
        with_threshold_mismatch(netlist.replace("Rmirror VDD", "Xself VDD IN OUT pump_leg\nRmirror VDD"),
                                ["pump"], 7, 0.01)
    with pytest.raises(MeasurementError):
        with_threshold_mismatch(netlist.replace("Nmirror mirror_mid IN", "Nmirror mirror_mid\n+ IN"), ["pump"], 7, 0.01)


def stripped(netlist):
    return "\n".join(line.split("$", 1)[0].rstrip() for line in netlist.splitlines()) + "\n"


@pytest.mark.parametrize("name", ["merged", "instances"])
def test_stripped_netlists_take_their_units_from_the_annotated_one(name):
    _, commented = with_threshold_mismatch(case(name), ["pump"], 7, 0.01)
    _, annotated = with_threshold_mismatch(stripped(case(name)), ["pump"], 7, 0.01, annotated=case(name))
    _, bare = with_threshold_mismatch(stripped(case(name)), ["pump"], 7, 0.01)
    assert annotated == commented
    if name == "merged":
        assert bare != commented


def test_a_device_missing_from_the_annotated_netlist_is_refused():
    netlist = stripped(case("merged")).replace("Nafter OUT", "Nextra OUT OUT VSS VSS nmos_lvt l=20n nfin=1\nNafter OUT")
    with pytest.raises(MeasurementError):
        with_threshold_mismatch(netlist, ["pump"], 7, 0.01, annotated=case("merged"))
