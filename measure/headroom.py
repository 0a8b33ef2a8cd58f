"""Post-processing of the headroom bench: voltages and collector currents of every HBT at the 1-dB drive."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import netlist, raw

LOWER = re.compile(r"\.xql[tb](_\d+)?$")
# an extracted core numbers its devices, so a lower cascode device is also known by its emitter's coil net
LOWER_EMITTER = re.compile(r"\.lc[tb]$")
FORWARD = re.compile(r"^xdut\.(xgf|xqb)\.")
BIASED = 50e-6


def voltage(vectors, node):
    if node == "0":
        return np.zeros_like(vectors["time"])
    for name in (node, f"v({node})"):
        if name in vectors:
            return vectors[name]
    raise KeyError(f"node {node} is not in the raw file")


def collector_current(vectors, path):
    for name in (f"@q.{path}.qnpn13g2[ic]", f"i(@q.{path}.qnpn13g2[ic])"):
        if name in vectors:
            return vectors[name]
    raise KeyError(f"no collector current of {path} in the raw file")


def figures(vectors, devices):
    """Worst collector-emitter voltage, worst lower-cascode base-collector voltage, and the least collector current
    over its mean among the forward path's biased devices, each with the device it was found in."""
    if not devices:
        raise ValueError("no HBT in the netlist")
    vce = {path: float(np.max(voltage(vectors, c) - voltage(vectors, e))) for path, c, b, e in devices}
    lower = {path: float(np.max(voltage(vectors, b) - voltage(vectors, c))) for path, c, b, e in devices
             if LOWER.search(path) or LOWER_EMITTER.search(e)}
    if not lower:
        raise ValueError("no lower cascode device (xqlt, xqlb, or an emitter on lct, lcb) in the netlist")
    ratio, least = {}, {}
    for path, c, b, e in devices:
        if not FORWARD.search(path):
            continue
        current = collector_current(vectors, path)
        mean = float(np.mean(current))
        if mean > BIASED:
            least[path] = float(np.min(current))
            ratio[path] = least[path] / mean
    if not ratio:
        raise ValueError("no biased HBT of the forward path (xdut.xgf, xdut.xqb) in the raw file")
    worst_vce = max(vce, key=vce.get)
    worst_vbc = max(lower, key=lower.get)
    worst_ratio = min(ratio, key=ratio.get)
    return {"vce": (vce[worst_vce], worst_vce), "vbc": (lower[worst_vbc], worst_vbc),
            "ratio": (ratio[worst_ratio], worst_ratio), "least": least, "ratios": ratio}


def worst_of_groups(ratios):
    """The unit with the least ratio in each group of unit instances (names that differ only in a _N suffix)."""
    worst = {}
    for path, ratio in ratios.items():
        group = re.sub(r"_\d+$", "", path)
        if group not in worst or ratio < ratios[worst[group]]:
            worst[group] = path
    return worst


def main(folder):
    folder = Path(folder)
    log = (folder / "run.log").read_text(errors="replace")
    if "headroom: no figures" in log:
        print("headroom: the bench gave no 1-dB drive or no valid trim, so no figures")
        return 0
    vectors = raw.read(folder / "headroom.raw")
    devices = netlist.hbts(folder / "run.sp")
    found = figures(vectors, devices)
    for group, path in sorted(worst_of_groups(found["ratios"]).items()):
        print(f"least collector current {found['least'][path] * 1e3:.3f} mA, {found['ratios'][path]:.3f} of its mean, "
              f"in {path} (worst unit of {group})")
    print(f"highest collector-emitter voltage at {found['vce'][1]}")
    print(f"highest lower-device base-collector voltage at {found['vbc'][1]}")
    print(f"least collector current over its mean at {found['ratio'][1]}")
    print(f"vce_max_v = {found['vce'][0]:.4f}")
    print(f"vbc_lower_max_v = {found['vbc'][0]:.4f}")
    print(f"ic_ratio_min = {found['ratio'][0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ["SIGNOFF_DIR"]))
