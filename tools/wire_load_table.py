import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
CWIRE = re.compile(r"(?:^|\s)cwire=(\S+)")

RULE = ("The margin is the distance from the figure to the nearer limit, positive inside. "
        "The margin lost is the margin at the corner's own wire load less the margin at the doubled load, "
        "as a share of the margin at the corner's own load, so that rows in different units compare. "
        "A row with no margin at its own load that loses more counts as losing all of it. "
        "The row that loses most is the one with the largest share lost.")


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Limit:
    name: str
    unit: str
    low: float = None
    high: float = None

    def margin(self, value):
        sides = []
        if self.low is not None:
            sides.append(value - self.low)
        if self.high is not None:
            sides.append(self.high - value)
        return min(sides)

    def loss(self, before, after):
        margin, lost = self.margin(before), self.margin(before) - self.margin(after)
        if margin > 0:
            return lost / margin
        return math.copysign(math.inf, lost) if lost else 0.0

    def text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        return f"at most {self.high:g}"


def read_limits(paths):
    """Every [[spec]] row with a min or max, from the locked limits and the project's configuration."""
    limits = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise TableError(f"cannot read {path}: {error}") from error
        try:
            document = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path} is not TOML: {error}") from error
        for row in document.get("spec", []):
            if "min" not in row and "max" not in row:
                continue
            if row["name"] in limits:
                raise TableError(f"row {row['name']} is given twice")
            limits[row["name"]] = Limit(row["name"], row.get("unit", ""), row.get("min"), row.get("max"))
    if not limits:
        raise TableError(f"no row with a limit in {', '.join(map(str, paths))}")
    return limits


def read_corners(path):
    """Corner names in their order and the wire load that they share."""
    corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    loads = {corner.get("params", {}).get("cwire") for corner in corners}
    if len(loads) != 1 or None in loads:
        raise TableError(f"the corners of {path} do not share one cwire: {sorted(map(str, loads))}")
    return [corner["name"] for corner in corners], float(loads.pop())


def read_values(folder):
    """{(row, corner): (value, cwire or None)} from every run's spec/values.csv under folder."""
    folder = Path(folder)
    files = sorted(folder.glob("*/spec/values.csv"))
    if not files:
        raise TableError(f"no run under {folder} left a spec/values.csv")
    values = {}
    for path in files:
        with open(path, newline="") as stream:
            table = list(csv.reader(stream))
        if not table or table[0] != HEADER:
            raise TableError(f"{path} does not start with the header {','.join(HEADER)}")
        if len(table) == 1:
            raise TableError(f"{path} holds no value: its bench gave no row figure")
        for line, entry in enumerate(table[1:], start=2):
            if len(entry) != len(HEADER):
                raise TableError(f"{path} line {line} has {len(entry)} fields, not {len(HEADER)}")
            row, where, text = entry[0], entry[1], entry[2]
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path} line {line}: {row} has no number ({text!r})") from None
            if not math.isfinite(value):
                raise TableError(f"{path} line {line}: {row} is {text}")
            corner = where.split()[0] if where.split() else ""
            if not corner:
                raise TableError(f"{path} line {line}: {row} names no corner")
            found = CWIRE.search(where)
            cwire = float(found.group(1)) if found else None
            values.setdefault((row, corner), []).append((value, cwire))
    return values


def worst(limit, entries):
    """The value with the least margin where a run printed a row more than once."""
    return min(entries, key=lambda entry: limit.margin(entry[0]))


@dataclass
class Line:
    limit: Limit
    corner: str
    before: float
    after: float

    @property
    def loss(self):
        return self.limit.loss(self.before, self.after)


def compare(limits, default, doubled, corners, base_cwire):
    keys = set(default) | set(doubled)
    for row, corner in keys:
        if row not in limits:
            raise TableError(f"row {row} has no min or max in the limits or the configuration")
        if corner not in corners:
            raise TableError(f"{row} was measured at {corner}, which is no corner of the limits")
    lines, loads = [], set()
    for row, corner in sorted(keys, key=lambda key: (list(limits).index(key[0]), corners.index(key[1]))):
        if (row, corner) not in default:
            raise TableError(f"{row} at {corner} was measured at the doubled load only")
        if (row, corner) not in doubled:
            raise TableError(f"{row} at {corner} was measured at the default load only")
        limit = limits[row]
        before, before_cwire = worst(limit, default[(row, corner)])
        after, after_cwire = worst(limit, doubled[(row, corner)])
        if before_cwire not in (None, base_cwire):
            raise TableError(f"{row} at {corner} of the default runs was run at cwire={before_cwire:g}")
        if after_cwire is None or after_cwire == base_cwire:
            raise TableError(f"{row} at {corner} of the doubled runs was run at the default cwire")
        loads.add(after_cwire)
        lines.append(Line(limit, corner, before, after))
    if len(loads) != 1:
        raise TableError(f"the doubled runs were made at more than one cwire: {sorted(loads)}")
    return lines, loads.pop()


def femtofarads(farads):
    return f"{farads * 1e15:.2f} fF"


def table(lines, base_cwire, doubled_cwire):
    before, after = femtofarads(base_cwire), femtofarads(doubled_cwire)
    text = [f"| Row | Corner | Limit | Unit | At {before} | At {after} | Margin at {before} | Margin at {after} | Move | Margin lost |",
            "|---" * 10 + "|"]
    for line in lines:
        limit = line.limit
        text.append(f"| {limit.name} | {line.corner} | {limit.text()} | {limit.unit} | {line.before:.5g} | {line.after:.5g} | "
                    f"{limit.margin(line.before):.4g} | {limit.margin(line.after):.4g} | {line.after - line.before:+.4g} | "
                    f"{100 * line.loss:+.3g} % |")
    most = max(lines, key=lambda line: line.loss)
    moved = abs(most.limit.margin(most.before) - most.limit.margin(most.after))
    amount = f"{moved:.4g} {most.limit.unit}, {100 * abs(most.loss):.3g} % of its margin"
    if most.loss > 0:
        verdict = f"The row that loses most margin is {most.limit.name} at {most.corner}, {amount}."
    else:
        verdict = f"No row loses margin. The least gain is that of {most.limit.name} at {most.corner}, {amount}."
    text += ["", RULE, "", verdict]
    return "\n".join(text) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="margins of every row at the default and the doubled wire load")
    parser.add_argument("--limits", required=True)
    parser.add_argument("--config", required=True)
    parser.add_argument("--default", required=True, help="folder of the runs at the corners' own wire load")
    parser.add_argument("--doubled", required=True, help="folder of the runs at the doubled wire load")
    args = parser.parse_args(argv)
    try:
        limits = read_limits([args.limits, args.config])
        corners, base_cwire = read_corners(args.limits)
        lines, doubled_cwire = compare(limits, read_values(args.default), read_values(args.doubled), corners, base_cwire)
    except TableError as error:
        print(f"wire load table failed: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(table(lines, base_cwire, doubled_cwire))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
