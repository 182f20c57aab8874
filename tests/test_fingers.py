import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import fingers  # noqa: E402

HEAD = "* cell, extracted by Magic\n.subckt cell a b g vdd vss\n"
TAIL = "Cw0 a b 1.5e-15\n.ends cell\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in "xX"]


def sizes(words):
    return dict((word.split("=")[0], float(word.split("=")[1])) for word in words[6:])


def test_two_fingers_with_drain_and_source_exchanged():
    text = HEAD + (
        "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=2 l=0.15\n"
        "X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.7 ps=7 w=2 l=0.15\n") + TAIL
    merged = fingers.merge(text)
    (device,) = devices(merged)
    assert device[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    values = sizes(device)
    assert values["ad"] == pytest.approx(0.1 + 0.7)  # every junction on a
    assert values["as"] == pytest.approx(0.3 + 0.5)  # every junction on b
    assert values["pd"] == pytest.approx(1 + 7)
    assert values["ps"] == pytest.approx(3 + 5)
    assert values["w"] == pytest.approx(4)
    assert values["l"] == pytest.approx(0.15)
    assert values["nf"] == 2
    assert "Cw0 a b 1.5e-15" in merged and ".ends cell" in merged


def test_unlike_fingers_stay_apart():
    text = HEAD + (
        "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15\n"
        "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.5\n"
        "X2 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15\n"
        "X3 a b g vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15\n"
        "X4 a g b vss sky130_fd_pr__res_high_po_0p35 l=5\n") + TAIL
    merged = fingers.merge(text)
    assert len(devices(merged)) == 5
    assert all(sizes(device).get("nf", 1) == 1 for device in devices(merged) if "fet" in device[5])


def test_suffixes_are_read():
    text = HEAD + "X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=11.6 pd=80.58 as=217.2 ps=1.52906k w=40 l=4\n" + TAIL
    (device,) = devices(fingers.merge(text))
    assert sizes(device)["ps"] == pytest.approx(1529.06)


@pytest.mark.parametrize("line", [
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2\n",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15 m=2\n",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=x ps=1 w=2 l=0.15\n",
])
def test_garbled_devices_fail(line):
    with pytest.raises(fingers.NetlistError):
        fingers.merge(HEAD + line + TAIL)


def test_missing_or_empty_netlist_fails(tmp_path):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert fingers.main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
