"""Merge the MOS fingers of an extracted netlist back into one instance a device.

Magic extracts every finger as its own instance; a 93-finger tail source then costs ngspice
93 PSP evaluations. Fingers with the same gate, bulk, model and length and the same pair of
source and drain nets are one device: their widths and junction areas add and ng counts them.
Every other line, the wiring capacitances included, is copied unchanged.

usage: python3 layout/merge_fingers.py EXTRACTED.spice OUT.spice
"""
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def number(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def merge(lines):
    groups = {}
    order = []
    kept = []
    end = None
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "xX" and len(fields) > 5 and fields[5] in MOS:
            drain, gate, source, bulk, model = fields[1:6]
            params = dict(item.split("=", 1) for item in fields[6:])
            key = (frozenset((drain, source)), gate, bulk, model, params["l"])
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((drain, source, params))
            continue
        if fields and fields[0].lower().startswith(".ends"):
            end = line
            continue
        kept.append(line)
    if end is None:
        raise ValueError("no .ends line: the netlist is cut short")
    if not order:
        raise ValueError("no MOS instance found")

    merged = []
    for index, key in enumerate(order):
        fingers = groups[key]
        drain, source, params = fingers[0]
        _, gate, bulk, model, length = key
        total = {name: sum(number(f[2][name]) for f in fingers) for name in ("w", "ad", "as", "pd", "ps")}
        merged.append(
            f"XM{index} {drain} {gate} {source} {bulk} {model} w={total['w']:.6g} l={length} "
            f"ng={len(fingers)} ad={total['ad']:.6g} as={total['as']:.6g} "
            f"pd={total['pd']:.6g} ps={total['ps']:.6g}")
    return kept + merged + [end]


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    with open(argv[1]) as source:
        lines = source.read().splitlines()
    with open(argv[2], "w") as target:
        target.write("\n".join(merge(lines)) + "\n")


if __name__ == "__main__":
    main(sys.argv)
