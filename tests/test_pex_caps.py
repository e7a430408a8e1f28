"""restore_coupling_caps (flows/pex.py): Magic's extresist moves every coupling capacitor to ground and keeps
(part of) the coupling too (magic issue #550). Golden values by hand on two small raw netlists."""
import pytest

from sorezo.errors import SorezoError
from sorezo.flows.pex import restore_coupling_caps, _value

# C-only extraction: net a has 1 fF to ground (vss) and 3 fF to b; b has 2 fF to ground; the net
# a_5_6# (written with '#') has 0.5 fF to ground and 0.4 fF to b.
C_ONLY = """.subckt t a b vss
X0 a b vss vss sg13_lv_nmos w=1u l=0.13u
X1 a_5_6# b vss vss sg13_lv_nmos w=1u l=0.13u
C0 a vss 1f
C1 a b 3f
C2 b vss 2f
C3 a_5_6# vss 0.5f
C4 a_5_6# b 0.4f
.ends
"""
# the same after extresist: a's ground caps hold ground + coupling (1 + 3 = 4 fF) spread 3:1 over its two
# nodes, 2 fF of the 3 fF coupling kept; b holds 2 + 3 + 0.4; a_5_6 lost its name (nodes .t0/.t1, 3:2)
# and its coupling card
RC = """.subckt t a b vss
X0 a.t0 b.t0 vss vss sg13_lv_nmos w=1u l=0.13u
X1 a_5_6.t1 b.t0 vss vss sg13_lv_nmos w=1u l=0.13u
R0 a a.t0 10
R1 a_5_6.t0 a_5_6.t1 5
R2 b b.t0 3
C0 a.t0 vss 3f
C1 a vss 1f
C2 a b 2f
C3 b vss 5.4f
C4 a_5_6.t0 vss 0.54f
C5 a_5_6.t1 vss 0.36f
C6 vss.t2 vss 1f
.ends
"""


def _caps(text):
    out = {}
    for l in text.splitlines():
        t = l.split()
        if t and t[0][0] == "C":
            k = tuple(sorted(t[1:3]))
            out[k] = out.get(k, 0.0) + _value(t[3])
    return out


def test_capacitors_follow_the_c_only_extraction():
    text, st = restore_coupling_caps(RC, C_ONLY)
    c = _caps(text)
    assert st["ground_node"] == "vss"
    assert c[("a.t0", "vss")] == pytest.approx(0.75e-15, rel=1e-5)     # 1 fF in the RC proportions 3:1
    assert c[("a", "vss")] == pytest.approx(0.25e-15, rel=1e-5)
    assert c[("a", "b")] == pytest.approx(3e-15, rel=1e-5)             # the C-only coupling, once
    assert c[("b", "vss")] == pytest.approx(2e-15, rel=1e-5)
    assert c[("a_5_6.t0", "vss")] == pytest.approx(0.3e-15, rel=1e-5)  # 0.5 fF split 3:2
    assert c[("a_5_6.t1", "vss")] == pytest.approx(0.2e-15, rel=1e-5)
    assert c[("a_5_6.t0", "b")] == pytest.approx(0.4e-15, rel=1e-5)    # lost name: its largest node
    assert sum(c.values()) == pytest.approx(st["c_only_total_f"], rel=1e-9)
    assert st["c_only_total_f"] == pytest.approx(6.9e-15, rel=1e-9)
    assert st["rc_cap_total_f"] == pytest.approx(14.3e-15, rel=1e-9)
    assert "R0 a a.t0 10" in text and "X1 a_5_6.t1 b.t0" in text         # devices and resistors kept


def test_no_ground_node_in_the_c_only_extraction_is_an_error():
    with pytest.raises(SorezoError):
        restore_coupling_caps(RC, C_ONLY.replace("vss", "gnd"))
