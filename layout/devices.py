# kit PCells for the circulator core, one GDS a cell, each also mirrored about y = 0 (suffix _m)
# run: klayout -zz -r layout/devices.py -rd out=build/layout/devices
import os
import pya

devices = {
    "npn": ("npn13G2", {"Nx": 1}),
    "npn4": ("npn13G2", {"Nx": 4}),
    "rh_ibias": ("rhigh", {"w": "0.5u", "l": "46.485u", "NumberOfSegments": 6}),
    "rp_xc": ("rppd", {"w": "0.5u", "l": "54.64u", "NumberOfSegments": 6}),
    "rp_x3": ("rppd", {"w": "0.5u", "l": "50.45u", "NumberOfSegments": 2}),
    "rp_xcb": ("rppd", {"w": "0.5u", "l": "31u", "NumberOfSegments": 2}),
    "nm_tail": ("nmos", {"w": "930u", "l": "0.5u", "ng": "93"}),
    "nm_diode": ("nmos", {"w": "5u", "l": "0.5u", "ng": "1"}),
    "pm_mir0": ("pmos", {"w": "23.6u", "l": "0.5u", "ng": "2"}),
    "pm_mir1": ("pmos", {"w": "16u", "l": "0.5u", "ng": "2"}),
    "pm_mir3": ("pmos", {"w": "20u", "l": "0.5u", "ng": "2"}),
    "pm_tf": ("pmos", {"w": "10u", "l": "1u", "ng": "1"}),
    "pm_r0": ("pmos", {"w": "80u", "l": "1u", "ng": "8"}),
    "pm_r1": ("pmos", {"w": "240u", "l": "1u", "ng": "24"}),
    "pm_r2": ("pmos", {"w": "196u", "l": "1u", "ng": "20"}),
    "pm_dump": ("pmos", {"w": "60u", "l": "0.13u", "ng": "6"}),
}
for k, w in enumerate(["3.12u", "6.24u", "12.48u", "24.96u", "49.92u", "99.84u"]):
    devices[f"nm_phase{k}"] = ("nmos", {"w": w, "l": "0.13u", "ng": "2"})

# plain resistors: name, width, length (um)
for name, w, l in [
    ("rp_b0", 0.5, 3.62), ("rp_rcb", 0.5, 16.46), ("rp_bb", 0.5, 0.7), ("rp_s1", 4, 2.275),
    ("rp_e1", 4, 2.335), ("rp_c1", 4, 2.81), ("rp_e3", 8, 1.98), ("rp_l3", 4, 2.04),
    ("rp_t3", 10, 0.695), ("rp_bt3", 0.5, 1.675), ("rp_r3", 0.5, 6.055), ("rp_e5", 40, 0.81),
    ("rp_gt", 0.5, 10), ("rp_dum", 10, 1.715), ("rp_bu", 4, 0.5), ("rp_ref", 1, 7.47),
    ("rp_xb", 0.5, 2.44), ("rp_erb", 1, 9.905), ("rp_erc", 10, 1.555), ("rp_n", 4, 1.195),
    ("rp_eb", 4, 2.35), ("rp_cg", 0.5, 7.51), ("rp_st0", 10, 2.665), ("rp_st1", 10, 4.48),
    ("rp_st2", 10, 8.115), ("rp_st3", 10, 15.38), ("rp_st4", 10, 29.915), ("rp_st5", 10, 58.98),
]:
    devices[name] = ("rppd", {"w": f"{w}u", "l": f"{l}u"})

# MIM capacitors: name, side (um)
for name, side in [
    ("cm_20", 20), ("cm_10", 10), ("cm_36", 36), ("cm_18", 18), ("cm_26", 26), ("cm_n", 2.45),
    ("cm_14", 14), ("cm_pad", 3.65), ("cm_bu", 72.925), ("cm_30", 30), ("cm_big", 36.46),
    ("cm_25", 25.765), ("cm_trap", 8.93), ("cm_p0", 1.555), ("cm_p1", 2.22), ("cm_p2", 3.165),
    ("cm_p3", 4.5), ("cm_p4", 6.39), ("cm_p5", 9.06),
]:
    devices[name] = ("cmim", {"w": f"{side}u", "l": f"{side}u"})

# substrate and well ties, as long as the finger beside them; the n tie is drawn without its buried layer
for length in (1, 1.56, 3.12, 6.24, 12.48, 24.96, 49.92, 10, 5):
    devices["ptap_" + f"{length:g}".replace(".", "p")] = ("ptap1", {"w": "1u", "l": f"{length}u"})
# substrate strips along x, as long as a wide n device (qc_core.tcl, proc mos)
for length in (82.14,):
    devices["ptapx_" + f"{length:g}".replace(".", "p")] = ("ptap1", {"w": f"{length}u", "l": "1u"})
for length in (8, 9.8, 10, 11.8):
    devices["ntap_" + f"{length:g}".replace(".", "p")] = ("ntap1", {"w": "1u", "l": f"{length}u"})

out = os.path.abspath(globals().get("out", "build/layout/devices"))
os.makedirs(out, exist_ok=True)
for name, (pcell, params) in sorted(devices.items()):
    for suffix, trans in (("", pya.Trans.R0), ("_m", pya.Trans.M0)):
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        top = layout.create_cell(name + suffix)
        device = layout.create_cell(pcell, "SG13_dev", params)
        if device is None:
            raise SystemExit(f"no PCell {pcell} in SG13_dev")
        top.insert(pya.CellInstArray(device.cell_index(), pya.Trans(trans)))
        top.flatten(True)
        buried = layout.find_layer(32, 0)
        if buried is not None:
            top.shapes(buried).clear()
        layout.write(os.path.join(out, name + suffix + ".gds"))
