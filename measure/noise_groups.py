"""Noise figure shares by group from the noise bench's raw files.

usage: python3 -m measure.noise_groups RUN_FOLDER [fwd|rev]

Each share is the group's output noise power over that of the 50 ohm source,
so the shares add up to F - 1.
"""

import re
import sys

import numpy as np

from measure import raw

BOLTZMANN = 1.380649e-23

# receiving circulator, its gain amplifier and the transmitting circulator
DIRECTIONS = {"fwd": ("xqa", "xgf", "xqb"), "rev": ("xqb", "xgr", "xqa")}

# device names inside the receiving circulator, first match wins
GROUPS = [
    ("dummy", r"xrdum$"),
    ("top buffer and its resistors", r"(xqbt(_\d+)?|xrnt|xret|xlbt|xlot)$"),
    ("bottom buffer and its resistors", r"(xqbb(_\d+)?|xrnb|xreb|xlbb|xlob)$"),
    ("cascodes", r"(xq[lu][tb](_\d+)?|xlc[tb]|xlm[tb]|xrc[tb])$"),
    ("dump and trims", r"(xqd[tb](_\d+)?|xq?s[tb]|xrs[tb]\d?|xms[tb]\d|xmp[tb]\d)$"),
    ("port 3 coil and trap", r"(xl3|xltr)$"),
]


def device_of(name, names):
    """Instance path of one device's total noise vector, or None for a partial entry."""
    path = name[len("onoise_"):]
    parts = path.split(".")
    if len(parts) < 2:
        return None
    stem = name.rsplit("_", 1)[0]
    while stem != "onoise":
        if stem in names:
            return None
        stem = stem.rsplit("_", 1)[0]
    return ".".join(parts[1:-1])


def group_of(device, direction):
    receive, gain, transmit = DIRECTIONS[direction]
    parts = device.split(".")
    if len(parts) < 2 or parts[0] != "xdut":
        return "other"
    block = parts[1]
    if block == gain:
        return "gain amplifier"
    if block == transmit:
        return "transmitting circulator"
    if block != receive:
        return "other"
    for label, pattern in GROUPS:
        if re.fullmatch(r"(xcore\.)?" + pattern, ".".join(parts[2:])):
            return label
    return "other"


def shares(path, direction, gain):
    vectors = raw.read(path)
    source = 4 * BOLTZMANN * 290 * 50 * gain ** 2
    totals = {}
    for name, values in vectors.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = device_of(name, vectors)
        if device is None:
            continue
        label = group_of(device, direction)
        totals[label] = totals.get(label, 0.0) + float(values[0]) ** 2 / source
    total = float(vectors["onoise_spectrum"][0]) ** 2 / source
    return totals, total


def main(argv):
    folder, direction = argv[1], argv[2] if len(argv) > 2 else "fwd"
    log = open(f"{folder}/run.log").read()
    gain = float(re.search(rf"^h_{direction} = ([-\d.eE+]+)", log, re.M).group(1))
    totals, total = shares(f"{folder}/noise_{direction}.raw", direction, gain)
    print(f"{'group':34s} {'F share':>8s}")
    print(f"{'antenna (source)':34s} {1.0:8.2f}")
    for label, value in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"{label:34s} {value:8.2f}")
    print(f"{'F':34s} {1 + total:8.2f}  NF {10 * np.log10(1 + total):.2f} dB")
    unassigned = total - sum(totals.values())
    if abs(unassigned) > 0.01 * total:
        print(f"{'not assigned to a device':34s} {unassigned:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
