import os
import struct
from pathlib import Path

import numpy as np
import pytest

from measure import headroom, netlist, noise_groups, raw

CASES = Path(__file__).parent / "cases"


def write_raw(path, vectors, complex_data=False):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Transient Analysis", f"Flags: {'complex' if complex_data else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Binary:")
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\n").encode() + table.tobytes())


def test_raw_reads_back_known_vectors(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "v(out)": 2 * time, "xdut.n1": -time})
    vectors = raw.read(tmp_path / "a.raw")
    assert np.array_equal(vectors["v(out)"], 2 * time)
    assert np.array_equal(vectors["xdut.n1"], -time)


def test_raw_refuses_truncated_complex_and_missing(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "out": time})
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-8])
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "cut.raw")
    write_raw(tmp_path / "c.raw", {"time": time, "out": time}, complex_data=True)
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "c.raw")
    with pytest.raises(FileNotFoundError):
        raw.read(tmp_path / "none.raw")


def test_netlist_flattens_ports_and_inner_nodes():
    found = sorted(netlist.hbts(CASES / "hbt_deck.sp"))
    assert found == [("xdut.xcore.xqlt", "out", "xdut.mid", "xdut.xcore.e"),
                     ("xdut.xq1", "out", "in", "xdut.tail")]


def test_netlist_fails_on_missing_include_and_wrong_port_count(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\n.include absent.spice\n")
    with pytest.raises(netlist.NetlistError):
        netlist.hbts(tmp_path / "deck.sp")
    (tmp_path / "bad.sp").write_text("* deck\n.subckt cell a b\nxq a b 0 0 npn13G2\n.ends\nx1 n1 cell\n")
    with pytest.raises(netlist.NetlistError):
        netlist.hbts(tmp_path / "bad.sp")


def _signals(order):
    time = np.linspace(0, 1e-9, 201)
    wave = np.sin(2 * np.pi * 3e9 * time)
    vectors = {"time": time, "a_c": 1.0 + 0.3 * wave, "b_c": 1.2 + 0.2 * wave, "b_b": 0.9 + 0.1 * wave,
               "a_b": 0.85 + 0.0 * wave, "b_e": 0.1 * np.ones_like(time),
               "@q.xdut.xqb.xcore.xq5.qnpn13g2[ic]": 4e-3 + 1e-3 * wave,
               "i(@q.xdut.xqb.xcore.xqlt.qnpn13g2[ic])": 3e-3 + 1e-3 * wave,
               "@q.xdut.xqa.xcore.xq5.qnpn13g2[ic]": 1e-3 + 1e-3 * wave,
               "@q.xdut.xgf.xqbias.qnpn13g2[ic]": 40e-6 + 39e-6 * wave}
    devices = [("xdut.xqb.xcore.xq5", "a_c", "a_b", "0"), ("xdut.xqb.xcore.xqlt", "b_c", "b_b", "b_e"),
               ("xdut.xqa.xcore.xq5", "a_b", "a_b", "0"), ("xdut.xgf.xqbias", "a_b", "a_b", "0")]
    return vectors, devices if order else devices[::-1]


@pytest.mark.parametrize("order", [True, False])
def test_headroom_picks_the_worst_in_either_order(order):
    vectors, devices = _signals(order)
    found = headroom.figures(vectors, devices)
    assert found["vce"][0] == pytest.approx(1.3, abs=1e-3)
    assert found["vce"][1] == "xdut.xqb.xcore.xq5"
    assert found["vbc"][1] == "xdut.xqb.xcore.xqlt"
    wave = np.sin(2 * np.pi * 3e9 * np.linspace(0, 1e-9, 201))
    assert found["vbc"][0] == pytest.approx(np.max(0.9 + 0.1 * wave - 1.2 - 0.2 * wave), abs=1e-9)
    assert found["least"]["xdut.xqb.xcore.xqlt"] == pytest.approx(2e-3, rel=1e-3)


@pytest.mark.parametrize("order", [True, False])
def test_headroom_ratio_is_least_over_mean_of_the_forward_path(order):
    vectors, devices = _signals(order)
    found = headroom.figures(vectors, devices)
    assert found["ratio"][1] == "xdut.xqb.xcore.xqlt"
    assert found["ratio"][0] == pytest.approx(2e-3 / 3e-3, rel=1e-2)
    assert found["ratios"]["xdut.xqb.xcore.xq5"] == pytest.approx(3e-3 / 4e-3, rel=1e-2)
    # the reverse circulator and devices below 50 uA are not judged
    assert "xdut.xqa.xcore.xq5" not in found["ratios"]
    assert "xdut.xgf.xqbias" not in found["ratios"]


@pytest.mark.parametrize("order", [True, False])
def test_headroom_groups_keep_their_worst_unit(order):
    ratios = {"x.xq5_1": 0.6, "x.xq5_2": 0.4, "x.xq5_10": 0.5, "x.xqbias": 0.9}
    items = list(ratios.items()) if order else list(ratios.items())[::-1]
    assert headroom.worst_of_groups(dict(items)) == {"x.xq5": "x.xq5_2", "x.xqbias": "x.xqbias"}


def test_headroom_fails_without_lower_device_node_or_current():
    vectors, devices = _signals(True)
    with pytest.raises(ValueError):
        headroom.figures(vectors, devices[:1])
    with pytest.raises(KeyError):
        headroom.figures(vectors, [("xdut.xqb.xcore.xqlt", "absent", "b_b", "b_e")])
    del vectors["@q.xdut.xqb.xcore.xq5.qnpn13g2[ic]"]
    with pytest.raises(KeyError):
        headroom.figures(vectors, devices)


def test_headroom_fails_without_a_biased_forward_device():
    vectors, devices = _signals(True)
    with pytest.raises(ValueError):
        headroom.figures(vectors, [devices[1][:0] + ("xdut.xqa.xcore.xqlt",) + devices[1][1:]])


def test_headroom_main_needs_its_raw_file(tmp_path):
    (tmp_path / "run.log").write_text("op1db_dbm = -3\n")
    with pytest.raises(FileNotFoundError):
        headroom.main(tmp_path)


def test_headroom_main_prints_nothing_when_the_bench_gave_no_drive(tmp_path, capsys):
    (tmp_path / "run.log").write_text("headroom: no figures\n")
    assert headroom.main(tmp_path) == 0
    assert " = " not in capsys.readouterr().out


def test_noise_groups_skip_partial_entries():
    names = {"onoise_q.xdut.xqa.xcore.xqbt_1.qnpn13g2", "onoise_q.xdut.xqa.xcore.xqbt_1.qnpn13g2_ibc",
             "onoise_n.xdut.xgf.xmdiode.nsg13_lv_pmos", "onoise_n.xdut.xgf.xmdiode.nsg13_lv_pmos_igig"}
    assert noise_groups.device_of("onoise_q.xdut.xqa.xcore.xqbt_1.qnpn13g2", names) == "xdut.xqa.xcore.xqbt_1"
    assert noise_groups.device_of("onoise_q.xdut.xqa.xcore.xqbt_1.qnpn13g2_ibc", names) is None
    assert noise_groups.device_of("onoise_n.xdut.xgf.xmdiode.nsg13_lv_pmos", names) == "xdut.xgf.xmdiode"
    assert noise_groups.device_of("onoise_n.xdut.xgf.xmdiode.nsg13_lv_pmos_igig", names) is None


@pytest.mark.parametrize("direction, device, group", [
    ("fwd", "xdut.xqa.xcore.xqut_3", "cascodes"),
    ("fwd", "xdut.xqa.xcore.xrdum", "dummy"),
    ("fwd", "xdut.xqa.xlbt", "top buffer and its resistors"),
    ("fwd", "xdut.xqa.xcore.xrsb4", "dump and trims"),
    ("fwd", "xdut.xqa.xl3", "port 3 coil and trap"),
    ("fwd", "xdut.xgf.xq1", "gain amplifier"),
    ("fwd", "xdut.xgr.xq1", "other"),
    ("fwd", "xdut.xqb.xcore.xq5_1", "transmitting circulator"),
    ("rev", "xdut.xqb.xcore.xqlb_9", "cascodes"),
    ("rev", "xdut.xqa.xcore.xq5_1", "transmitting circulator"),
    ("rev", "xdut.xgr.xrf", "gain amplifier"),
])
def test_noise_groups_follow_the_direction(direction, device, group):
    assert noise_groups.group_of(device, direction) == group


def test_noise_groups_shares_add_up_to_the_total(tmp_path):
    h = 2.0
    source = 4 * noise_groups.BOLTZMANN * 290 * 50 * h ** 2
    write_raw(tmp_path / "n.raw", {
        "frequency": np.array([29.5e9]),
        "onoise_spectrum": np.array([np.sqrt(3 * source)]),
        "onoise_q.xdut.xqa.xcore.xqut_1.qnpn13g2": np.array([np.sqrt(2 * source)]),
        "onoise_q.xdut.xqa.xcore.xqut_1.qnpn13g2_ibc": np.array([np.sqrt(2 * source)]),
        "onoise_r.xdut.xqa.xcore.xrdum.rppd": np.array([np.sqrt(source)]),
    })
    totals, total = noise_groups.shares(tmp_path / "n.raw", "fwd", h)
    assert totals == pytest.approx({"cascodes": 2.0, "dummy": 1.0})
    assert total == pytest.approx(3.0)


def test_headroom_knows_an_extracted_lower_device_by_its_emitter_net():
    vectors, devices = _signals(True)
    vectors["xdut.xqb.lct"] = vectors.pop("b_e")
    vectors["@q.xdut.xqb.xcore.x12.qnpn13g2[ic]"] = vectors.pop("i(@q.xdut.xqb.xcore.xqlt.qnpn13g2[ic])")
    devices[1] = ("xdut.xqb.xcore.x12", "b_c", "b_b", "xdut.xqb.lct")
    found = headroom.figures(vectors, devices)
    assert found["vbc"][1] == "xdut.xqb.xcore.x12"
    devices[1] = ("xdut.xqb.xcore.x12", "b_c", "b_b", "xdut.xqb.lctx")
    vectors["xdut.xqb.lctx"] = vectors["xdut.xqb.lct"]
    with pytest.raises(ValueError):
        headroom.figures(vectors, devices)
