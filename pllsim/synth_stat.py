import json
import re
import sys
from pathlib import Path

KIT_CELL = re.compile(r"^[A-Za-z0-9]+_ASAP7_75t_R$")
LATCH_CELL = re.compile(r"^(DHLx|DLLx|ICGx)|^\$_?(a?dlatch|DLATCH)", re.IGNORECASE)
FLOP_CELL = re.compile(r"^(DFF|ASYNC_DFF|SDF)")


class SynthesisError(RuntimeError):
    pass


def summary(path, top="pll_logic"):
    """Cell count, area (um^2) and flop count of one module from Yosys `stat -json -liberty`.

    Raises on a missing report, a latch, a cell outside the kit's RVT library or an empty design.
    """
    path = Path(path)
    if not path.is_file():
        raise SynthesisError(f"{path} does not exist")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SynthesisError(f"{path} is not a Yosys JSON report: {error}") from error
    modules = report.get("modules", {})
    module = modules.get(f"\\{top}") or modules.get(top)
    if module is None:
        raise SynthesisError(f"{path} has no module {top}")

    cells = module.get("num_cells_by_type", {})
    count = module.get("num_cells")
    area = module.get("area")
    if not cells or not count or area is None or not area > 0:
        raise SynthesisError(f"{path} reports no mapped cells or no area")
    if sum(cells.values()) != count:
        raise SynthesisError(f"{path} cell types add up to {sum(cells.values())}, not {count}")
    latches = sorted(name for name in cells if LATCH_CELL.search(name))
    if latches:
        raise SynthesisError(f"latches in {top}: {', '.join(latches)}")
    foreign = sorted(name for name in cells if not KIT_CELL.match(name))
    if foreign:
        raise SynthesisError(f"cells outside the kit library in {top}: {', '.join(foreign)}")
    flops = sum(number for name, number in cells.items() if FLOP_CELL.match(name))
    return {"cells": int(count), "area_um2": float(area), "flops": int(flops)}


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m pllsim.synth_stat STAT_JSON", file=sys.stderr)
        return 2
    try:
        figures = summary(argv[1])
    except SynthesisError as error:
        print(f"synthesis check failed: {error}", file=sys.stderr)
        return 1
    print(f"synth.cells = {figures['cells']}")
    print(f"synth.flops = {figures['flops']}")
    print(f"synth.area_um2 = {figures['area_um2']:.2f}")
    print("synth.latches = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
