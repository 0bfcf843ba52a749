import os
from pathlib import Path


def parse(stat):
    """Name, parent and CPU ticks (user and system) of a process from its /proc stat line."""
    try:
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        return name, int(fields[1]), int(fields[11]) + int(fields[12])
    except (ValueError, IndexError):
        raise ValueError(f"not a /proc stat line: {stat[:80]!r}") from None


def ngspice_seconds(pid):
    """CPU seconds of the nearest ngspice process at or above pid."""
    while pid > 1:
        name, above, ticks = parse(Path(f"/proc/{pid}/stat").read_text())
        if name == "ngspice":
            return ticks / os.sysconf("SC_CLK_TCK")
        pid = above
    raise ValueError("no ngspice process above this one")


# ngspice's rusage gives wall time only, so a deck's shell command reads the CPU time of the ngspice
# process above it
if __name__ == "__main__":
    print(f"cpu_s = {ngspice_seconds(os.getppid()):.1f}")
