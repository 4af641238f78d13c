import pytest

from peakrange import fingers

NETLIST = """.subckt core d g s b
X1 d g s b sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=8u l=0.45u pre_layout=0
X2 s g d b sg13_hv_nmos ad=2p pd=6u as=1p ps=4u w=8u l=0.45u pre_layout=0
X3 d g s b sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=8u l=0.9u pre_layout=0
C1 d s 1e-15
.ends core
"""


def test_parallel_fingers_merge_in_either_orientation():
    text, before, after = fingers.merge(NETLIST)
    assert (before, after) == (3, 2)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    merged = next(line for line in lines if "l=0.45u" in line)
    assert "w=1.6e-05" in merged and "ng=2" in merged
    assert ("ad=4e-12" in merged and "as=2e-12" in merged) or ("ad=2e-12" in merged and "as=4e-12" in merged)
    assert "C1 d s 1e-15" in text


def test_other_lengths_stay_apart():
    text, _, _ = fingers.merge(NETLIST)
    assert any("l=0.9u" in line and "ng=1" in line for line in text.splitlines())


def test_garbled_netlist_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.merge("X1 d g s b sg13_hv_nmos w=8u\n")
    with pytest.raises(fingers.NetlistError):
        fingers.merge("C1 a b 1f\n")
    with pytest.raises(fingers.NetlistError):
        fingers.merge("X1 d g s b sg13_hv_nmos w=8x l=1u\n")
