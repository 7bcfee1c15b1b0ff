"""Committed characterisation results"""

import hashlib
import json
import pathlib
import re

FOLDER = pathlib.Path("doc/results")
SHA256 = re.compile(r"^[0-9a-f]{64}$")

# Keys that would make a result change from run to run
UNSTABLE = ("date", "today", "timing", "wall_s", "cpu_s")


class ResultError(Exception):
    """A result cannot be written or read, or an input cannot be hashed."""


def path(name, folder=FOLDER):
    """Return the file of the committed result NAME, folder/NAME.json."""
    return pathlib.Path(folder) / f"{name}.json"


def cell_inputs(cells, layout=True):
    """Return the built files of the named cells that a run on them reads.

    Every cell gives its schematic netlist, build/netlist/CELL.spice. With
    layout, for runs on extracted netlists, it also gives build/gds/CELL.gds,
    which cesura.draw writes without timestamps, so that an unchanged cell
    keeps its hash from build to build.
    """
    files = [f"build/netlist/{cell}.spice" for cell in cells]
    if layout:
        files += [f"build/gds/{cell}.gds" for cell in cells]
    return files


def hashes(paths, root="."):
    """Return {path: sha256 in hex} of the given files, sorted by path.

    Paths are kept as given, relative to root (the project's root). A missing
    or unreadable file raises ResultError.
    """
    found = {}
    for name in sorted(set(map(str, paths))):
        try:
            found[name] = hashlib.sha256((pathlib.Path(root) / name).read_bytes()).hexdigest()
        except OSError as error:
            raise ResultError(f"cannot hash {name}: {error}") from None
    if not found:
        raise ResultError("a result needs at least one input")
    return found


def stale(result, root="."):
    """Return {path: "changed" or "missing"} for the inputs of result that no longer match.

    result is a dict with an "inputs" section of {path: sha256}, as read()
    returns it (a signoff report.json has the same section). An empty dict
    means that every input is as it was when the result was made.
    """
    inputs = inputs_of(result, "the result")
    found = {}
    for name, digest in inputs.items():
        file = pathlib.Path(root) / name
        if not file.is_file():
            found[name] = "missing"
        elif hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            found[name] = "changed"
    return found


def write(name, command, inputs, figures, folder=FOLDER, root="."):
    """Write folder/NAME.json as {"command", "inputs", **figures} and return its path.

    command is the command line that refreshes the result. inputs is the
    {path: sha256} that hashes() gave before the run, and every file is hashed
    again here, so that an input that changed during the run raises
    ResultError. figures holds no date, wall time or CPU time, so that a rerun
    on the same inputs writes the same bytes; print timings, or write them
    under build/.
    """
    if not isinstance(command, str) or not command.strip():
        raise ResultError(f"{name}: no command")
    inputs_of({"inputs": inputs}, name)
    moved = stale({"inputs": inputs}, root)
    if moved:
        raise ResultError(f"{name}: inputs changed during the run: {', '.join(sorted(moved))}")
    if not isinstance(figures, dict) or {"command", "inputs"} & set(figures):
        raise ResultError(f"{name}: figures must be a dict without command or inputs")
    unstable = sorted(set(keys(figures)) & set(UNSTABLE))
    if unstable:
        raise ResultError(f"{name}: a result holds no {', '.join(unstable)}")
    data = {"command": command, "inputs": dict(sorted(inputs.items())), **figures}
    try:
        text = json.dumps(data, indent=1, allow_nan=False) + "\n"
    except ValueError as error:
        raise ResultError(f"{name}: {error}") from None
    out = path(name, folder)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_suffix(".json.partial")
    partial.write_text(text)
    partial.replace(out)
    return out


def read(source):
    """Return the result in the JSON file source, with its command and inputs checked.

    A missing or garbled file, a missing or empty command, and an inputs
    section that is missing, empty or not {path: sha256} raise ResultError.
    """
    source = pathlib.Path(source)
    try:
        data = json.loads(source.read_text(), parse_constant=refuse_constant)
    except (OSError, ValueError) as error:
        raise ResultError(f"{source}: {error}") from None
    if not isinstance(data, dict):
        raise ResultError(f"{source}: not a JSON object")
    command = data.get("command")
    if not isinstance(command, str) or not command.strip():
        raise ResultError(f"{source}: no command")
    inputs_of(data, source)
    return data


def inputs_of(result, where="the result"):
    """Return the {path: sha256} section of result, or raise ResultError when it is missing or bad."""
    inputs = result.get("inputs") if isinstance(result, dict) else None
    if not isinstance(inputs, dict) or not inputs:
        raise ResultError(f"{where}: no inputs section")
    for name, digest in inputs.items():
        if not isinstance(name, str) or not name or not isinstance(digest, str) \
                or not SHA256.match(digest):
            raise ResultError(f"{where}: input {name!r} has no sha256 ({digest!r})")
    return inputs


def keys(value):
    """Yield every key of every dict inside value."""
    if isinstance(value, dict):
        for key, item in value.items():
            yield key
            yield from keys(item)
    elif isinstance(value, list):
        for item in value:
            yield from keys(item)


def refuse_constant(name):
    raise ValueError(f"{name} is not a figure")

