import pytest

import merge_fingers

HEAD = ".subckt core a b c vss\n"
TAIL = "C1 a vss 1f\n.ends core\n"


def test_fingers_either_way_round_join():
    text = HEAD + ("X1 a g b vss sg13_hv_nmos ad=0.3p pd=2u as=0.2p ps=1u w=1.5u l=2u pre_layout=0\n"
                   "X2 b g a vss sg13_hv_nmos ad=0.1p pd=1u as=0.3p ps=2u w=1.5u l=2u pre_layout=0\n") + TAIL
    merged = merge_fingers.merge(text)
    lines = [line for line in merged.splitlines() if "sg13_hv_nmos" in line]
    assert lines == ["X1 a g b vss sg13_hv_nmos w=3e-06 ad=4e-13 as=5e-13 pd=3e-06 ps=3e-06 l=2u ng=2 pre_layout=0"]
    assert "C1 a vss 1f" in merged and ".ends core" in merged


def test_unlike_fingers_stay_apart():
    text = HEAD + ("X1 a g b vss sg13_hv_nmos w=1u l=2u\n"
                   "X2 a h b vss sg13_hv_nmos w=1u l=2u\n"
                   "X3 a g b vss sg13_hv_nmos w=1u l=1u\n"
                   "X4 a g c vss sg13_hv_nmos w=1u l=2u\n"
                   "X5 a g b vss sg13_hv_pmos w=1u l=2u\n") + TAIL
    merged = merge_fingers.merge(text)
    assert sum("ng=1" in line for line in merged.splitlines()) == 5


def test_garbled_lines_fail():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(HEAD + "X1 a g b vss sg13_hv_nmos w=1u l=2x\nX2 a g b vss sg13_hv_nmos w=1u l=2x\n")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(HEAD + "X1 a g b vss sg13_hv_nmos w=1q l=2u\n")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(HEAD + "X1 a g b vss sg13_hv_nmos l=2u\n")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(HEAD + "X1 a g b vss sg13_hv_nmos w=2u l=2u ng=2\n")


def test_small_coupling_goes_to_ground_on_both_nets():
    text = HEAD + "C1 a b 0.4f\nC2 a b 2.5f\nC3 c vss 0.2f\n.ends core\n"
    merged = merge_fingers.merge(text).splitlines()
    assert "C1a a 0 0.4f" in merged and "C1b b 0 0.4f" in merged
    assert "C2 a b 2.5f" in merged and "C3 c vss 0.2f" in merged
    assert not any(line.startswith("C1 ") for line in merged)


def test_garbled_capacitors_fail():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(HEAD + "C1 a b\n")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(HEAD + "C1 a b 0.4q\n")
