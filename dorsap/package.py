import re
from pathlib import Path

PACKAGE = "rtl/dorsap_pkg.sv"
LATENCY = re.compile(r"^\s*(?:localparam|parameter)\s+int\s+LATENCY\s*=\s*(\d+)\s*;", re.MULTILINE)


class PackageError(ValueError):
    pass


def latency(root):
    """LATENCY of dorsap_pkg: CLK cycles from the stage-1 sampling edge to the edge that registers D."""
    path = Path(root, PACKAGE)
    text = path.read_text()
    found = LATENCY.findall(text)
    if len(found) != 1:
        raise PackageError(f"{path}: {len(found)} lines set LATENCY, expected one")
    return int(found[0])
