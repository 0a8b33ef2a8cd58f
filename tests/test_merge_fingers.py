import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).parent / "cases"


def merged(text):
    return merge_fingers.merge(text.splitlines())


def test_fingers_of_one_device_become_one_instance():
    lines = merged((CASES / "fingers.spice").read_text())
    mos = [line for line in lines if line.startswith("XM")]
    assert len(mos) == 2
    nmos = next(line for line in mos if "sg13_lv_nmos" in line)
    assert " ng=3 " in nmos
    assert " w=4.5e-06 " in nmos
    assert " as=1.3e-12 " in nmos and " ad=1.1e-12 " in nmos


def test_other_lines_are_kept_and_the_subcircuit_closed():
    lines = merged((CASES / "fingers.spice").read_text())
    assert "Cw0 d1 gnd 1.5e-15" in lines
    assert "X4 d1 s1 gnd npn13g2 nx=1" in lines
    assert lines[-1].startswith(".ends")


def test_another_gate_or_length_is_another_device():
    text = (CASES / "fingers.spice").read_text().replace("X2 d1 g1 s1 gnd sg13_lv_nmos", "X2 d1 g2 s1 gnd sg13_lv_nmos")
    mos = [line for line in merged(text) if line.startswith("XM")]
    assert len(mos) == 3


def test_a_netlist_cut_short_fails():
    text = (CASES / "fingers.spice").read_text().replace(".ends pair", "")
    with pytest.raises(ValueError):
        merged(text)


def test_a_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(Path(merge_fingers.__file__)), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True)
    assert result.returncode != 0


def test_a_finger_without_its_length_fails():
    text = (CASES / "fingers.spice").read_text().replace(" l=0.13u pre_layout=0\nX2", " pre_layout=0\nX2")
    with pytest.raises(KeyError):
        merged(text)
