from pathlib import Path


def find(folder, name):
    """The one file of that name in a run folder, with the corner named by the folder that holds it."""
    found = sorted(Path(folder).rglob(name))
    if len(found) != 1:
        raise SystemExit(f"{folder} holds {len(found)} files {name}, not 1")
    return found[0]
