# ------------------------------------------------------------------------------
# test_extracted_loads.py  known answers for the extracted wire loads
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import extracted_loads   # noqa: E402

NETLIST = """\
.subckt sense_core ml1 ml2 vss
X0 ml1 dis vss vss sg13_lv_nmos w=0.5u l=0.13u
C0 ml1 vss 2e-15
C1 ml1 xsense1_s 1.5f
C2 ml2 vss 3.0f
C3 xsense2_s vss 500a
C4 ml2 ml1 1e-16
C5 xsense1_sa vddml 8f
C6 xsense2_sa xsense1_sa 2f
C7 xsense2_sa xbias_ra 0.25f
C8 ml1 xdigit2_d1b 0.5f
C9 ml1 xdigit2_nc1 0.5f
.ends
"""


def test_capacitance_to_nets_that_hold_still_only():
    values = extracted_loads.loads(NETLIST)
    assert values["ml1_wire"] == pytest.approx(2.5)
    assert values["ml2_core"] == pytest.approx(3.0)
    assert values["sense1_wire"] == pytest.approx(0.0)
    assert values["sense2_wire"] == pytest.approx(0.5)
    assert values["source1_wire"] == pytest.approx(8.0)
    assert values["source2_wire"] == pytest.approx(0.25)


def test_a_capacitor_counts_on_the_signal_net_whichever_side_it_is_written():
    flipped = NETLIST.replace("C0 ml1 vss 2e-15", "C0 vss ml1 2e-15")
    assert extracted_loads.loads(flipped)["ml1_wire"] == pytest.approx(2.5)


def test_the_include_holds_each_load_once():
    text = extracted_loads.include(extracted_loads.loads(NETLIST))
    assert text.count(".param ml1_wire") == 1
    assert "2.500f" in text and "0.500f" in text


def test_a_missing_net_fails():
    with pytest.raises(extracted_loads.Unreadable):
        extracted_loads.loads(NETLIST.replace("xsense2_s", "other"))


def test_a_garbled_value_fails():
    with pytest.raises(extracted_loads.Unreadable):
        extracted_loads.loads(NETLIST.replace("500a", "five"))


def test_a_netlist_without_capacitors_fails():
    with pytest.raises(extracted_loads.Unreadable):
        extracted_loads.loads(".subckt sense_core ml1\n.ends\n")
