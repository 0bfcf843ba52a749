import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllsim import synth_stat  # noqa: E402

# ASAP7 PDK Design Rule Manual (PDK release 1p7), section 3.3 FIN Design Rules, Table 3.3.1, rule FIN.S.1
FIN_PITCH_NM = 27
# the same manual, section 3.4 GATE Design Rules, Table 3.4.1, rules GATE.S.1 and GATE.W.1; the source-drain
# contact sits between gates at this pitch, so it is the contacted gate pitch
GATE_PITCH_NM = 54
GATE_LENGTH_NM = 20

# Diffusion breaks between devices on different nets, wells, taps and local routing on M1 to M3 double the
# fin-and-gate footprint. This is an assumption for a pre-layout estimate, not a figure from the kit.
OVERHEAD = 2.0

# No source found for ASAP7 gives a MOM capacitor density (the design rule manual gives widths and spaces but
# no capacitance). Assumed: 2 fF/um^2 for interdigitated fingers in the lower metals at their 36 nm pitch.
MOM_FF_PER_UM2 = 2.0

# placement utilisation assumed for the synthesised logic
LOGIC_UTILISATION = 0.7

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SCALED = re.compile(r"^\{\s*([^*{}\s]+)\s*\*\s*(rscale|cscale)\s*\}$")
KIT_MODEL = re.compile(r"^[np]mos_(rvt|lvt|slvt|sram)$")
DEVICE_PARAMETERS = {"l", "nfin", "nf", "m"}


class AreaError(RuntimeError):
    pass


def number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise AreaError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


@dataclass
class Transistor:
    name: str
    fins: int
    length_m: float

    @property
    def gates(self):
        """Gate pitches along the channel: a longer device is drawn as 20 nm gates in series."""
        return math.ceil(round(self.length_m / (GATE_LENGTH_NM * 1e-9), 6))

    @property
    def footprint_um2(self):
        return self.fins * FIN_PITCH_NM * self.gates * GATE_PITCH_NM * 1e-6


@dataclass
class Cell:
    name: str
    path: Path
    transistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    wire_loads: int = 0
    instances: list = field(default_factory=list)


def parameters(tokens, where):
    values = {}
    for token in tokens:
        key, _, value = token.partition("=")
        if not value:
            raise AreaError(f"{where}: {token!r} is not NAME=VALUE")
        values[key.lower()] = value
    return values


def transistor(tokens, where):
    if len(tokens) < 8 or "=" in "".join(tokens[:6]):
        raise AreaError(f"{where}: a transistor needs four nodes, a model, l and nfin")
    name, model = tokens[0], tokens[5]
    if not KIT_MODEL.match(model.lower()):
        raise AreaError(f"{where}: {model} is not a kit transistor")
    values = parameters(tokens[6:], where)
    if unknown := set(values) - DEVICE_PARAMETERS:
        raise AreaError(f"{where}: unknown parameters {', '.join(sorted(unknown))}")
    if "l" not in values or "nfin" not in values:
        raise AreaError(f"{where}: a transistor needs l and nfin")
    length = number(values["l"], where)
    counts = [number(values.get(key, "1"), where) for key in ("nfin", "nf", "m")]
    if not length > 0 or any(count < 1 or count != int(count) for count in counts):
        raise AreaError(f"{where}: l must be positive and nfin, nf and m whole numbers of at least 1")
    return Transistor(name, int(counts[0] * counts[1] * counts[2]), length)


def passive(tokens, where, scale):
    if len(tokens) != 4:
        raise AreaError(f"{where}: a passive needs two nodes and one value")
    value = tokens[3]
    scaled = SCALED.match(value)
    if scaled:
        if scaled.group(2) != scale:
            raise AreaError(f"{where}: {value} is scaled by the wrong corner parameter")
        value = scaled.group(1)
    result = number(value, where)
    if not result > 0:
        raise AreaError(f"{where}: {tokens[3]} is not a positive value")
    return result


def logical_lines(path):
    lines = []
    for number_, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise AreaError(f"{path}:{number_}: a continuation line starts the file")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number_, text))
    return lines


def read_cells(path):
    """Every .subckt of one netlist file with its devices."""
    cells, cell = {}, None
    for line, text in logical_lines(path):
        where = f"{path}:{line}"
        tokens = text.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if cell is not None or len(tokens) < 2:
                raise AreaError(f"{where}: .subckt inside {cell.name}" if cell else f"{where}: .subckt has no name")
            cell = Cell(tokens[1], Path(path))
        elif head == ".ends":
            if cell is None:
                raise AreaError(f"{where}: .ends without .subckt")
            cells[cell.name] = cell
            cell = None
        elif head.startswith("."):
            continue
        elif cell is None:
            raise AreaError(f"{where}: device outside a .subckt")
        elif head[0] == "n":
            cell.transistors.append(transistor(tokens, where))
        elif head[0] == "c":
            if "cwire" in text:
                cell.wire_loads += 1
            else:
                cell.capacitors.append(passive(tokens, where, "cscale"))
        elif head[0] == "r":
            cell.resistors.append(passive(tokens, where, "rscale"))
        elif head[0] == "x":
            names = [token for token in tokens[1:] if "=" not in token]
            values = parameters([token for token in tokens[1:] if "=" in token], where)
            count = number(values.get("m", "1"), where)
            if not names or count < 1 or count != int(count):
                raise AreaError(f"{where}: an instance needs a subcircuit and a whole multiplier")
            cell.instances.append((names[-1], int(count)))
        else:
            raise AreaError(f"{where}: {tokens[0]} is no transistor, capacitor, resistor or instance")
    if cell is not None:
        raise AreaError(f"{path}: .subckt {cell.name} has no .ends")
    return cells


@dataclass
class Totals:
    transistors: int = 0
    fins: int = 0
    fin_gates: int = 0
    footprint_um2: float = 0.0
    capacitance_f: float = 0.0
    capacitors: int = 0
    resistance_ohm: float = 0.0
    resistors: int = 0
    wire_loads: int = 0

    def add(self, other, count=1):
        for name in vars(self):
            setattr(self, name, getattr(self, name) + count * getattr(other, name))

    @property
    def transistor_um2(self):
        return self.footprint_um2 * OVERHEAD

    @property
    def capacitor_um2(self):
        return self.capacitance_f * 1e15 / MOM_FF_PER_UM2

    @property
    def area_um2(self):
        return self.transistor_um2 + self.capacitor_um2


def totals(name, cells, seen=()):
    if name not in cells:
        raise AreaError(f"subcircuit {name} is instanced but defined in no netlist given")
    if name in seen:
        raise AreaError(f"subcircuit {name} instances itself")
    cell, result = cells[name], Totals()
    result.transistors = len(cell.transistors)
    result.fins = sum(device.fins for device in cell.transistors)
    result.fin_gates = sum(device.fins * device.gates for device in cell.transistors)
    result.footprint_um2 = sum(device.footprint_um2 for device in cell.transistors)
    result.capacitors, result.capacitance_f = len(cell.capacitors), sum(cell.capacitors)
    result.resistors, result.resistance_ohm = len(cell.resistors), sum(cell.resistors)
    result.wire_loads = cell.wire_loads
    for child, count in cell.instances:
        result.add(totals(child, cells, (*seen, name)), count)
    return result


def blocks(paths):
    """{block: Totals} for every file whose own cell holds devices; a file that only instances blocks is a top level."""
    cells, own = {}, {}
    for path in paths:
        found = read_cells(path)
        if twice := set(found) & set(cells):
            raise AreaError(f"{path} defines {', '.join(sorted(twice))} again")
        cells |= found
        stem = Path(path).stem
        if stem not in found:
            raise AreaError(f"{path} holds no .subckt {stem}")
        own[stem] = found[stem]
    tops = {name for name, cell in own.items()
            if not cell.transistors and not cell.capacitors and cell.instances and all(child in own for child, _ in cell.instances)}
    return {name: totals(name, cells) for name in own if name not in tops}, sorted(tops)


def table(results, tops, logic):
    lines = ["| Block | Transistors | Fins | Fin-gate sites | Transistor area (µm², estimate) | Capacitors (pF) | Capacitor area (µm², estimate) | Area (µm², estimate) |",
             "|---" * 8 + "|"]
    whole = Totals()
    for name, result in results.items():
        whole.add(result)
        lines.append(f"| {name} | {result.transistors} | {result.fins} | {result.fin_gates} | {result.transistor_um2:.2f} | "
                     f"{result.capacitance_f * 1e12:.3f} | {result.capacitor_um2:.2f} | {result.area_um2:.1f} |")
    logic_block = logic["area_um2"] / LOGIC_UTILISATION
    lines.append(f"| logic (synthesised) | {logic['cells']} cells | | | | | | {logic_block:.1f} |")
    lines.append(f"| **total** | {whole.transistors} | {whole.fins} | {whole.fin_gates} | {whole.transistor_um2:.2f} | "
                 f"{whole.capacitance_f * 1e12:.3f} | {whole.capacitor_um2:.2f} | **{whole.area_um2 + logic_block:.0f}** |")
    notes = [
        "Every area is an estimate for a design with no layout.",
        f"A transistor takes one fin pitch of {FIN_PITCH_NM} nm for each fin and one contacted gate pitch of {GATE_PITCH_NM} nm "
        f"for each {GATE_LENGTH_NM} nm of gate length, so a 40 nm device is two gates in series "
        "(ASAP7 PDK Design Rule Manual, section 3.3 FIN Design Rules, Table 3.3.1, FIN.S.1, and section 3.4 GATE Design Rules, "
        "Table 3.4.1, GATE.S.1 and GATE.W.1).",
        f"The transistor area is that footprint times an assumed overhead factor of {OVERHEAD:g} for diffusion breaks, wells, "
        "taps and local routing.",
        f"Each ideal capacitor is taken as a MOM capacitor at an assumed {MOM_FF_PER_UM2:g} fF/µm². No source found for the kit "
        "gives a MOM density: the design rule manual gives the widths and spaces of the metals (M1 to M3 at 18 nm, "
        "section 3.12, Table 3.12.1) but no capacitance.",
        f"The {whole.wire_loads} wire-load capacitors (cwire) stand for routing and are left out. "
        f"The {whole.resistors} ideal resistors ({whole.resistance_ohm / 1e6:.2f} MΩ in all) are left out, since the kit has no "
        "resistor device to size them by.",
        f"The logic is the cell area of the synthesis report ({logic['area_um2']:.2f} µm² of {logic['cells']} cells) over an "
        f"assumed placement utilisation of {LOGIC_UTILISATION:.0%}.",
    ]
    if tops:
        notes.append(f"{', '.join(tops)} only instances the blocks and is not counted again.")
    return "\n".join(lines) + "\n\n" + " ".join(notes) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="area estimate of every block from its netlist and of the logic")
    parser.add_argument("--stat", required=True, help="Yosys stat -json report of the logic")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    try:
        results, tops = blocks(args.netlists)
        logic = synth_stat.summary(args.stat)
    except (AreaError, synth_stat.SynthesisError, OSError) as error:
        print(f"area estimate failed: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(table(results, tops, logic))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
