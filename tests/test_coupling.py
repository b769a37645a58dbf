import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import coupling  # noqa: E402
from merge_fingers import NetlistError  # noqa: E402

# CIP-VON split over two capacitors and written in both node orders; f1, t1 and bx1 are the P
# side's internal nets; a MIM device and a capacitor of another cell stay out
EXTRACTED = """* charge_amp, extracted by Magic
.subckt other A CIP
Cw0 A CIP 9e-12
.ends other
.subckt charge_amp VDD VSS IB CIP CIM VOP VON VCMFB RST RSTB VCMO RNG RNGB
X0 CIP VON cap_cmim l=14.09u w=14.09u
X1 CIP bx1 cap_cmim l=14.09u w=14.09u
Cw1 CIP VON 4.5e-15
Cw2 VON CIP 1.5f
Cw3 CIM VOP 6e-15
Cw4 CIP VOP 4e-16
Cw5 VON CIM 0.4f
Cw6 CIP RST 5.6e-16
Cw7 CIM RST 5.6e-16
Cw8 CIP RSTB 1.1e-16
Cw9 RSTB CIM
+ 1.1e-16
Cw10 CIP VCMFB 2.9e-16
Cw11 CIM VCMFB 3.1e-16
Cw12 CIP VSS 8.1e-14
Cw13 CIM VSS 8.2e-14
Cw14 CIP VDD 2e-15
Cw15 CIM VDD 1.7e-15
Cw16 CIP CIM 3.2e-15
Cw17 CIP f1 2.3e-14
Cw18 CIM f2 2.29e-14
Cw19 CIP t1 3e-16
Cw20 CIM t2 3e-16
Cw21 CIP IB 1e-17
Cw22 CIP RNG 1.1e-16
Cw23 CIM RNG 1.1e-16
Cw24 CIP RNGB 2.4e-16
Cw25 RNGB CIM 2.4e-16
Cw26 CIP bx1 3.1e-15
Cw27 CIM bx2 3.2e-15
Cw28 bx2 CIP 4e-17
Cw29 CIM bx1 5e-17
Cw30 bx1 VSS 2e-15
.ends charge_amp
"""


def rows(text=EXTRACTED):
    return {name: (p, m, symmetric) for name, _, _, p, m, symmetric in coupling.table(*coupling.couplings(text))}


def run(tmp_path, text):
    path = tmp_path / "charge_amp.spice"
    path.write_text(text)
    return coupling.main([str(path)])


def test_known_answers_in_femtofarads():
    found = rows()
    assert found["own output"][:2] == pytest.approx((6.0, 6.0))
    assert found["other output"][:2] == pytest.approx((0.4, 0.4))
    assert found["RST"][:2] == pytest.approx((0.56, 0.56))
    assert found["RSTB"][:2] == pytest.approx((0.11, 0.11))
    assert found["VCMFB"][:2] == pytest.approx((0.29, 0.31))
    assert found["RNG"][:2] == pytest.approx((0.11, 0.11))
    assert found["RNGB"][:2] == pytest.approx((0.24, 0.24))
    # the bottom plates pair by side; the MIM device between CIP and bx1 stays out
    assert found["own plate"][:2] == pytest.approx((3.1, 3.2))
    assert found["other plate"][:2] == pytest.approx((0.04, 0.05))
    assert found["VSS"][:2] == pytest.approx((81.0, 82.0))
    assert found["other input"][:2] == pytest.approx((3.2, 3.2))
    # f1 is the P side's and pairs with f2; nets under 0.5 fF on both sides are left out
    assert found["f1"][:2] == pytest.approx((23.0, 22.9))
    assert "t1" not in found and "ib" not in found
    assert [name for name, (*_, symmetric) in found.items() if symmetric] == \
        ["own output", "other output", "RST", "RSTB", "RNG", "RNGB", "VCMFB", "own plate", "other plate"]


def test_symmetric_netlist_passes(tmp_path, capsys):
    assert run(tmp_path, EXTRACTED) == 0
    out = capsys.readouterr().out
    assert "CIP-VON" in out and "CIM-VOP" in out and "6.00" in out


@pytest.mark.parametrize("p, m", [("1.2e-15", "5.6e-16"), ("5.6e-16", "1.2e-15")])
def test_reset_pair_apart_fails_in_both_orders(tmp_path, p, m):
    text = EXTRACTED.replace("Cw6 CIP RST 5.6e-16", f"Cw6 CIP RST {p}").replace("Cw7 CIM RST 5.6e-16", f"Cw7 CIM RST {m}")
    assert run(tmp_path, text) == 1


@pytest.mark.parametrize("p, m", [("1.4e-15", "0.4f"), ("4e-16", "1.4f")])
def test_other_output_apart_fails_in_both_orders(tmp_path, p, m):
    text = EXTRACTED.replace("Cw4 CIP VOP 4e-16", f"Cw4 CIP VOP {p}").replace("Cw5 VON CIM 0.4f", f"Cw5 VON CIM {m}")
    assert run(tmp_path, text) == 1


@pytest.mark.parametrize("p, m", [("3.7e-15", "3.2e-15"), ("3.1e-15", "3.8e-15")])
def test_bottom_plates_apart_fail_in_both_orders(tmp_path, p, m):
    text = EXTRACTED.replace("Cw26 CIP bx1 3.1e-15", f"Cw26 CIP bx1 {p}")
    text = text.replace("Cw27 CIM bx2 3.2e-15", f"Cw27 CIM bx2 {m}")
    assert run(tmp_path, text) == 1


@pytest.mark.parametrize("p, m", [("8e-16", "2.4e-16"), ("2.4e-16", "8e-16")])
def test_range_pair_apart_fails_in_both_orders(tmp_path, p, m):
    text = EXTRACTED.replace("Cw24 CIP RNGB 2.4e-16", f"Cw24 CIP RNGB {p}")
    text = text.replace("Cw25 RNGB CIM 2.4e-16", f"Cw25 RNGB CIM {m}")
    assert run(tmp_path, text) == 1


def test_difference_under_the_limit_passes(tmp_path):
    text = EXTRACTED.replace("Cw3 CIM VOP 6e-15", "Cw3 CIM VOP 6.4e-15")
    assert rows(text)["own output"][:2] == pytest.approx((6.0, 6.4))
    assert run(tmp_path, text) == 0


def test_unlisted_pair_differing_does_not_fail(tmp_path):
    text = EXTRACTED.replace("Cw13 CIM VSS 8.2e-14", "Cw13 CIM VSS 9.2e-14")
    assert run(tmp_path, text) == 0


def test_missing_net_fails(tmp_path):
    text = EXTRACTED.replace(" RSTB VCMO", " VCMO").replace("RSTB", "rstx")
    with pytest.raises(NetlistError, match="RSTB"):
        rows(text)
    assert run(tmp_path, text) == 2


def test_missing_bottom_plate_fails(tmp_path):
    text = EXTRACTED.replace("bx2", "net17")
    with pytest.raises(NetlistError, match="BX2"):
        rows(text)
    assert run(tmp_path, text) == 2


@pytest.mark.parametrize("text", [
    EXTRACTED.replace("Cw12 CIP VSS 8.1e-14", "Cw12 CIP VSS eighty"),
    EXTRACTED.replace("Cw12 CIP VSS 8.1e-14", "Cw12 CIP VSS"),
    EXTRACTED.replace(".subckt charge_amp", ".subckt charge_am"),
    "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("Cw")),
    "",
])
def test_garbled_netlist_fails(tmp_path, text):
    assert run(tmp_path, text) == 2


def test_missing_file_fails(tmp_path):
    assert coupling.main([str(tmp_path / "absent.spice")]) == 2
