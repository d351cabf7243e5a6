import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class DeckError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"{name} is not set, so this must run as a signoff command bench")
    return value


def expand(path, root):
    """The deck's text with the project's own includes inlined and $ROOT set."""
    lines = []
    for line in Path(root, path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not Path(match.group(1)).is_absolute():
            lines.append(f"* {line.strip()}")
            lines.extend(expand(match.group(1), root))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def write(name, body, folder, root, options="reltol=1e-4", parameters=None):
    """Write NAME.sp in FOLDER: the body's title, signoff's header and cells, then the body."""
    text = expand(body, root)
    title, rest = text[0], text[1:]
    header = [
        title,
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".option {options}",
    ]
    header += [f".param {key} = {value}" for key, value in (parameters or {}).items()]
    deck = Path(folder, f"{name}.sp")
    deck.write_text("\n".join(header + rest) + "\n")
    return deck


def run(deck, folder, root, timeout=1800):
    """Run one deck in FOLDER with one thread; its log's figures, or DeckError."""
    Path(folder, ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{root}' )\n")
    log = Path(deck).with_suffix(".log")
    with open(log, "w") as output:
        try:
            status = subprocess.run(
                ["ngspice", "-b", str(Path(deck).name)],
                cwd=folder,
                stdout=output,
                stderr=subprocess.STDOUT,
                timeout=timeout,
            ).returncode
        except subprocess.TimeoutExpired:
            raise DeckError(f"{deck}: ngspice ran past {timeout} s") from None
    text = log.read_text(errors="replace")
    if status != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise DeckError(f"{deck}: ngspice exited with {status}\n{tail}")
    if "transient op" in text.lower():
        raise DeckError(f"{deck}: the operating point fell back to a transient one")
    return text


def figures(text, names, source):
    """The named 'name = number' lines of a log; every one must be there once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise DeckError(f"{source}: {match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise DeckError(f"{source}: {match.group(1)} = {match.group(2)} is not a number") from None
            if not math.isfinite(value):
                raise DeckError(f"{source}: {match.group(1)} is {match.group(2)}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DeckError(f"{source}: no figure for {', '.join(missing)}")
    return found
