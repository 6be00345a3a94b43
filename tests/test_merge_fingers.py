"""bench/merge_fingers.py: parallel fingers of an extracted netlist merged into one line each."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import merge_fingers as mf  # noqa: E402

NET = """* pll_ring, extracted by Magic
.subckt pll_ring VBP VDD VSS
X0 vr VBP VDD VDD sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=8u l=2u pre_layout=0
X1 VDD VBP vr VDD sg13_lv_pmos ad=2p pd=6u as=1p ps=4u w=8u l=2u pre_layout=0
X2 vr VBP VDD VDD sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=4u l=2u pre_layout=0
X3 n1 n3 VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0 m=2
X4 VSS n3 n1 VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0
X5 vr VSS cap_cmim l=21.07u w=21.07u
Cw0 n1 VSS 2.8e-14
Rfloat0 net_1 0 1e15
.ends
"""


def lines_of(text):
    return [ln for ln in text.splitlines() if ln.startswith("X")]


def test_fingers_merge_with_their_junctions():
    text, n_in, n_out = mf.merge(NET)
    assert (n_in, n_out) == (5, 3)
    mos = {ln.split()[5] + ln.split()[6]: ln for ln in lines_of(text) if "mos" in ln}
    # X0 and X1 (drain and source either way round) are one device: m = 2; the 4 um finger stays alone
    src = [ln for ln in lines_of(text) if " w=8u" in ln]
    assert len(src) == 1 and " m=2 " in src[0]
    w = src[0].split()
    assert w[1:5] == ["VDD", "VBP", "vr", "VDD"]         # the drain sorts first ("VDD" < "vr")
    # X0 seen from VDD: ad(VDD side) = as = 3p, X1: ad = 2p -> mean 2.5p; the vr side: 1p and 1p
    assert "ad=2.5e-12" in src[0] and "as=1e-12" in src[0]
    assert "pd=7e-06" in src[0] and "ps=4e-06" in src[0]
    assert len([ln for ln in lines_of(text) if " w=4u" in ln and " m=1 " in ln]) == 1
    # X3 (m=2) and X4 together: m = 3
    nm = [ln for ln in lines_of(text) if "nmos" in ln]
    assert len(nm) == 1 and " m=3 " in nm[0]
    assert mos
    # every other line kept as written; no two lines share a name
    assert "X5 vr VSS cap_cmim l=21.07u w=21.07u" in text and "Cw0 n1 VSS 2.8e-14" in text
    names = [ln.split()[0] for ln in lines_of(text)]
    assert len(names) == len(set(names))


def test_unlike_fingers_stay_apart():
    other = NET.replace("X1 VDD VBP vr VDD sg13_lv_pmos ad=2p pd=6u as=1p ps=4u w=8u l=2u",
                        "X1 VDD VBP vr VDD sg13_lv_pmos ad=2p pd=6u as=1p ps=4u w=8u l=1u")
    _, n_in, n_out = mf.merge(other)
    assert (n_in, n_out) == (5, 4)


@pytest.mark.parametrize("cut", [
    lambda s: s.replace("as=3p ps=8u w=8u", "as=3q ps=8u w=8u", 1),          # a garbled number
    lambda s: s.replace(" ad=1p pd=4u as=3p ps=8u w=8u", " pd=4u as=3p ps=8u w=8u", 1),   # a junction missing
    lambda s: s.replace(".ends\n", ""),                                           # no .ends
    lambda s: "* empty\n",                                                        # no device at all
    lambda s: s.replace("pre_layout=0 m=2", "pre_layout=0 stray"),               # an unparsed parameter
])
def test_garbled_netlists_fail(cut):
    with pytest.raises(mf.MergeError):
        mf.merge(cut(NET))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        mf.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert not (tmp_path / "out.spice").exists()
