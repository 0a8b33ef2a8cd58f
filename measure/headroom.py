"""Post-processing of the headroom bench: collector-emitter and base-collector voltages of every HBT."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import netlist, raw

LOWER = re.compile(r"\.xql[tb](_\d+)?$")
CURRENT = re.compile(r"(i\()?@q\..*\[ic\]\)?")


def voltage(vectors, node):
    if node == "0":
        return np.zeros_like(vectors["time"])
    for name in (node, f"v({node})"):
        if name in vectors:
            return vectors[name]
    raise KeyError(f"node {node} is not in the raw file")


def figures(vectors, devices):
    """The worst collector-emitter voltage of any device, and the worst base-collector voltage of a lower cascode device."""
    if not devices:
        raise ValueError("no HBT in the netlist")
    vce = {path: float(np.max(voltage(vectors, c) - voltage(vectors, e))) for path, c, b, e in devices}
    lower = {path: float(np.max(voltage(vectors, b) - voltage(vectors, c))) for path, c, b, e in devices if LOWER.search(path)}
    if not lower:
        raise ValueError("no lower cascode device (xqlt, xqlb) in the netlist")
    worst_vce = max(vce, key=vce.get)
    worst_vbc = max(lower, key=lower.get)
    currents = {name: float(np.min(values)) for name, values in vectors.items() if CURRENT.fullmatch(name)}
    return vce[worst_vce], worst_vce, lower[worst_vbc], worst_vbc, currents


def main(folder):
    folder = Path(folder)
    log = (folder / "run.log").read_text(errors="replace")
    if "headroom: no figures" in log:
        print("headroom: the bench gave no 1-dB drive or no valid trim, so no figures")
        return 0
    vectors = raw.read(folder / "headroom.raw")
    devices = netlist.hbts(folder / "run.sp")
    vce, vce_at, vbc, vbc_at, currents = figures(vectors, devices)
    print(f"highest collector-emitter voltage at {vce_at}")
    print(f"highest lower-device base-collector voltage at {vbc_at}")
    for name, least in sorted(currents.items()):
        print(f"least collector current {least * 1e3:.3f} mA in {name}, one unit of its lower device")
    print(f"vce_max_v = {vce:.4f}")
    print(f"vbc_lower_max_v = {vbc:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ["SIGNOFF_DIR"]))
