# ------------------------------------------------------------------------------
# test_slice_gates.py  slice gate loads on the sense-timing lines
# ------------------------------------------------------------------------------
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
import make_mismatch_bench                     # noqa: E402
from make_netlists import TIMING_LINES, slice_gates, subckt_gates   # noqa: E402

AMP = """\
.subckt amp ml en_n dis lat out vddp vss
xme  ml  en_n sb  vddp sg13_lv_pmos w=0.7u l=0.13u  ; enable
xmd  ml  dis  vss vss  sg13_lv_nmos w=0.25u l=0.13u
xmd2 ml  dis  vss vss  sg13_lv_nmos w=0.15u l=0.13u
xlp  ln  lat  vddp vddp sg13_lv_pmos w=0.35u l=0.13u
xln  ln  lat  vss vss
+ sg13_lv_nmos w=0.2u l=0.13u
xout out ml   vss vss  sg13_lv_nmos w=2.0u l=0.13u
.ends amp
"""
PAIR = """\
.subckt pair ml out share en2 vddp vss
xmp  ml  share mid vss sg13_lv_nmos w=0.9u l=0.13u
xgp  n   en2   vddp vddp sg13_lv_pmos w=0.45u l=0.13u
xgn  n   en2   vss  vss  sg13_lv_nmos w=0.55u l=0.13u
.ends pair
"""
SLICE = """\
.subckt sense_slice ml1 ml2 en1_n dis lat1 share en2 lat2 out1 match vddp vss
xsense1 ml1 en1_n dis lat1 out1 vddp vss amp
xshare  ml1 out1 share en2 vddp vss pair
xsense2 ml2 vss dis lat2 match vddp vss amp
.ends sense_slice
"""


def cells(folder, amp=AMP, pair=PAIR, slice_text=SLICE):
    (folder / "amp.sp").write_text(amp)
    (folder / "pair.sp").write_text(pair)
    (folder / "slice.sp").write_text(slice_text)
    return folder, folder / "slice.sp"


def test_gates_are_summed_by_line_and_type(tmp_path):
    folder, path = cells(tmp_path)
    found = slice_gates(folder, path)
    expected = {"en1_n": (0.7, 0.0), "dis": (0.0, 0.8), "lat1": (0.35, 0.2), "lat2": (0.35, 0.2),
                "share": (0.0, 0.9), "en2": (0.45, 0.55)}
    assert found.keys() == expected.keys()
    for line, (pmos, nmos) in expected.items():
        assert found[line][0] == pytest.approx(pmos, rel=1e-9, abs=0), line
        assert found[line][1] == pytest.approx(nmos, rel=1e-9, abs=0), line


def test_drain_and_source_on_a_line_are_not_gate_load(tmp_path):
    gates = subckt_gates("amp", cells(tmp_path)[0])
    assert gates["ml"][0] == 0.0
    assert gates["ml"][1] == pytest.approx(2.0, rel=1e-9, abs=0)
    assert gates["out"] == [0.0, 0.0]


@pytest.mark.parametrize("amp, pair, slice_text", [
    (AMP.replace(" w=0.25u", ""), PAIR, SLICE),
    (AMP, PAIR.replace("w=0.9u", "w=900n"), SLICE),
    (AMP, PAIR.replace("sg13_lv_nmos w=0.9u", "rppd w=0.9u"), SLICE),
    (AMP, PAIR, SLICE.replace("xshare  ml1 out1 share", "xshare  ml1 share")),
    (AMP, PAIR, SLICE.replace(" amp\n", " amq\n", 1)),
    (AMP.replace(".subckt amp", ".subckt amp_x"), PAIR, SLICE),
])
def test_unread_cells_fail(tmp_path, amp, pair, slice_text):
    folder, path = cells(tmp_path, amp, pair, slice_text)
    with pytest.raises((ValueError, OSError)):
        slice_gates(folder, path)


def stand_ins(deck, line):
    """(pmos um, nmos um) of the near and the far stand-in of LINE in a generated deck."""
    found = {}
    for kind, half, width in re.findall(rf"(?m)^x([pn]){re.escape(line)}_(near|far)\s.*\sw=([\d.]+)u", deck):
        found.setdefault(half, [0.0, 0.0])[kind == "n"] += float(width)
    return found


def test_mismatch_deck_stands_in_for_the_slices_of_the_cells():
    deck = make_mismatch_bench.mismatch_deck()
    gates = slice_gates()
    for line in TIMING_LINES:
        found = stand_ins(deck, line)
        assert found.keys() == {"near", "far"}, line
        for half, count in (("near", make_mismatch_bench.NEAR_SLICES), ("far", make_mismatch_bench.FAR_SLICES)):
            for index in (0, 1):
                assert found[half][index] == pytest.approx(count * gates[line][index], rel=1e-3, abs=0), (line, half)


def test_enable_stand_in_is_eight_enable_gates():
    enable = re.search(r"(?m)^xme\s.*\sw=([\d.]+)u", (ROOT / "cells/ml_sense.sp").read_text())
    found = stand_ins(make_mismatch_bench.mismatch_deck(), "en1_n")
    assert found["near"][0] == pytest.approx(8 * float(enable[1]), rel=1e-3, abs=0)
    assert found["far"][0] == pytest.approx(7 * float(enable[1]), rel=1e-3, abs=0)


def test_model_takes_the_same_gates():
    import blocks
    assert blocks.SLICE_GATES == slice_gates()
