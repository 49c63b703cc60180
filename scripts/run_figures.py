import os
import re
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")
FIGURE = re.compile(r"^(\w+) = (\S+)[ \t]*$", re.MULTILINE)
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")


class RunError(RuntimeError):
    pass


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from error


def figures(path):
    """Every 'name = number' line of a command bench's log, by name."""
    found = {}
    for name, value in FIGURE.findall(read_text(path)):
        if name in found:
            raise RunError(f"{path}: {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise RunError(f"{path}: {name} = {value} is not a number") from None
    if not found:
        raise RunError(f"{path}: no figures")
    return found


def figure(path, name):
    """One figure that a deck's log must print exactly once."""
    values = [value for found, value in FIGURE.findall(read_text(path)) if found == name]
    if len(values) != 1:
        raise RunError(f"{path}: {name} is printed {len(values)} times, not once")
    try:
        return float(values[0])
    except ValueError:
        raise RunError(f"{path}: {name} = {values[0]} is not a number") from None


def require(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{where}: no {', '.join(missing)}")
    return [found[name] for name in names]


# RUN FOLDERS
# signoff sim leaves each bench's runs in RUN/spec/BENCH/CORNER, or CORNER_sample_N under --samples.

def corner_folder(run, bench):
    """The one corner folder of a bench in a run folder, and its corner."""
    base = Path(run) / "spec" / bench
    if not base.is_dir():
        raise RunError(f"{run} holds no {bench} bench")
    folders = [folder for folder in sorted(base.iterdir()) if folder.is_dir()]
    if len(folders) != 1:
        raise RunError(f"{base} must hold exactly one corner, not {len(folders)}")
    return folders[0].name, folders[0]


def sample_folders(run, bench):
    """Corner and the sample folders of a mismatch run, by sample number."""
    base = Path(run) / "spec" / bench
    if not base.is_dir():
        raise RunError(f"{run} holds no {bench} bench")
    corners, samples = set(), {}
    for folder in base.iterdir():
        match = SAMPLE.match(folder.name)
        if folder.is_dir() and match:
            corners.add(match.group(1))
            samples[int(match.group(2))] = folder
    if len(corners) != 1:
        raise RunError(f"{base} must hold the samples of exactly one corner")
    if sorted(samples) != list(range(1, len(samples) + 1)) or len(samples) < 2:
        raise RunError(f"{base}: samples must run from 1 without a gap")
    return corners.pop(), [samples[number] for number in sorted(samples)]


def corner_order(corner):
    return CORNERS.index(corner) if corner in CORNERS else len(CORNERS)


def run_names(names):
    """Run names for a caption, sharing their prefix: model-tt, model-ss as model-{tt,ss}."""
    prefix = os.path.commonprefix(list(names))
    prefix = prefix[:prefix.rfind("-") + 1]
    if len(names) < 2 or not prefix:
        return ", ".join(names)
    return prefix + "{" + ",".join(name[len(prefix):] for name in names) + "}"
