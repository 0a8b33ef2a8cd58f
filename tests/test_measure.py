import os
import struct
from pathlib import Path

import numpy as np
import pytest

from measure import headroom, netlist, raw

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
               "a_b": 0.85 + 0.0 * wave, "i(@q.x.xqlt.qnpn13g2[ic])": 3e-3 + 1e-3 * wave}
    devices = [("x.xq5", "a_c", "a_b", "0"), ("x.xqlt", "b_c", "b_b", "b_e")]
    vectors["b_e"] = 0.1 * np.ones_like(time)
    return vectors, devices if order else devices[::-1]


@pytest.mark.parametrize("order", [True, False])
def test_headroom_picks_the_worst_in_either_order(order):
    vectors, devices = _signals(order)
    vce, at, vbc, vbc_at, currents = headroom.figures(vectors, devices)
    assert vce == pytest.approx(1.3, abs=1e-3)
    assert at == "x.xq5"
    assert vbc_at == "x.xqlt"
    assert vbc == pytest.approx(max(0.9 + 0.1 * s - 1.2 - 0.2 * s for s in np.sin(2 * np.pi * 3e9 * np.linspace(0, 1e-9, 201))), abs=1e-9)
    assert currents["i(@q.x.xqlt.qnpn13g2[ic])"] == pytest.approx(2e-3, rel=1e-3)


def test_headroom_fails_without_lower_device_or_node():
    vectors, devices = _signals(True)
    with pytest.raises(ValueError):
        headroom.figures(vectors, devices[:1] if devices[0][0] == "x.xq5" else devices[1:])
    with pytest.raises(KeyError):
        headroom.figures(vectors, [("x.xqlt", "absent", "b_b", "b_e")])


def test_headroom_main_needs_its_raw_file(tmp_path):
    (tmp_path / "run.log").write_text("op1db_dbm = -3\n")
    with pytest.raises(FileNotFoundError):
        headroom.main(tmp_path)


def test_headroom_main_prints_nothing_when_the_bench_gave_no_drive(tmp_path, capsys):
    (tmp_path / "run.log").write_text("headroom: no figures\n")
    assert headroom.main(tmp_path) == 0
    assert " = " not in capsys.readouterr().out
