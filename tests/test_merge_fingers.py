import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

# three fingers of one input device, the middle one drawn source-first; a second length on the
# same nets; a shorted dummy; a MIM capacitor and a wiring capacitor
EXTRACTED = """* amp, extracted by Magic
.subckt amp VDD VSS A B Y
X0 Y A tail VDD sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=0.5u pre_layout=0
X1 tail A Y VDD sg13_hv_pmos ad=3p pd=8u as=5p ps=12u w=10u l=0.5u pre_layout=0
X2 Y A tail VDD sg13_hv_pmos ad=7p pd=16u as=11p ps=22u w=10u l=0.5u pre_layout=0
X3 Y A tail VDD sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0
X4 tail tail tail tail sg13_hv_pmos ad=1p pd=4u as=0.5n ps=3m w=10u l=0.5u pre_layout=0
X5 Y B VSS VSS sg13_hv_nmos ad=1p pd=4u
+ as=1p ps=4u w=2u l=1u pre_layout=0
X6 A Y cap_cmim l=10u w=10u
Cw0 A Y 1.5e-15
.ends amp
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("XM")}


def params(words):
    return dict(word.split("=") for word in words[6:])


def test_fingers_merge_with_their_areas_on_their_own_nets():
    reduced = merge_fingers.reduce(EXTRACTED)
    found = devices(reduced)
    assert len(found) == 3
    pair = next(words for words in found.values() if params(words)["l"] == "0.5u")
    assert pair[1:6] == ["Y", "A", "tail", "VDD", "sg13_hv_pmos"]
    values = {key: merge_fingers.number(value) for key, value in params(pair).items() if key != "pre_layout"}
    # one finger's width, three copies
    assert values["w"] == pytest.approx(10e-6)
    assert values["m"] == 3
    # X1 has Y on its source side, so its as and ps join the drain's; each copy carries the mean
    assert values["ad"] == pytest.approx(13e-12 / 3)
    assert values["as"] == pytest.approx(16e-12 / 3)
    assert values["pd"] == pytest.approx(32e-6 / 3)
    assert values["ps"] == pytest.approx(36e-6 / 3)


def test_other_length_or_width_stays_apart_and_dummy_is_dropped():
    reduced = merge_fingers.reduce(EXTRACTED.replace("X3 Y A tail VDD sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=1u",
                                                     "X3 Y A tail VDD sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u"))
    widths = sorted(params(words)["w"] for words in devices(reduced).values() if words[5] == "sg13_hv_pmos")
    assert widths == ["10u", "5u"]
    lengths = sorted(params(words)["l"] for words in devices(merge_fingers.reduce(EXTRACTED)).values())
    assert lengths == ["0.5u", "1u", "1u"]
    assert "tail tail tail tail" not in reduced
    assert "1 shorted dummies dropped" in reduced


def test_continuation_line_is_read():
    nmos = next(words for words in devices(merge_fingers.reduce(EXTRACTED)).values() if words[5] == "sg13_hv_nmos")
    assert params(nmos)["as"] == "1p"


def test_numbers_with_suffixes():
    assert merge_fingers.number("0.69062n") == pytest.approx(6.9062e-10)
    assert merge_fingers.number("4.87552m") == pytest.approx(4.87552e-3)
    assert merge_fingers.number("2meg") == pytest.approx(2e6)
    assert merge_fingers.spice(1.9e-12, "p") == "1.9p"


@pytest.mark.parametrize("broken", [
    EXTRACTED.replace("w=2u l=1u", "l=1u"),
    EXTRACTED.replace("ad=7p", "ad=7q"),
    EXTRACTED.replace("ad=7p", "ad"),
    EXTRACTED.replace(".ends amp\n", ""),
    EXTRACTED.replace("Cw0 A Y", "R0 A Y"),
    EXTRACTED.replace("l=1u pre_layout=0\nX6", "l=1u m=2\nX6"),
    "* empty\n.subckt amp A\n.ends amp\n",
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.reduce(broken)


def test_missing_file_fails(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "merge_fingers" in capsys.readouterr().err
