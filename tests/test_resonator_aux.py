"""The optional subtracting auxiliary pairs of the resonator (PORTING.md item 17): off by default (the drawn
cell has none), and when enabled each is crossed against its main pair with its own tail from ib_f0."""
from dataclasses import replace

import pytest

from sorezo.cells import resonator as R
from sorezo.errors import SorezoError


def _devs(p):
    return {d.name: d for d in R.build_circuit(p).devices}


def test_default_cell_has_no_aux_pairs():
    names = set(_devs(R.ResonatorParams()))
    assert not {"A1P", "A1N", "A2P", "A2N", "TA1", "TA2"} & names
    # T1 keeps tail_nf when tail1_nf is 0
    p = R.ResonatorParams()
    t1 = sum(d.nf for n, d in _devs(p).items() if n.startswith("T1"))
    assert t1 == p.tail_nf


def test_aux_pairs_are_crossed_against_the_main_pairs():
    p = replace(R.ResonatorParams(), a1_nf=20, a1_tail_nf=7, a2_nf=26, a2_tail_nf=7, aux_w_um=1.5, aux_l_um=0.13,
                tail1_nf=60)
    d = _devs(p)
    # main M1P: drain outxp, gate outn. The aux device on the same gate drives the other node
    assert d["M1P"].nets[:2] == ("outxp", "outn")
    assert d["A1P"].nets[:3] == ("outxn", "outn", "ta1")
    assert d["A1N"].nets[:3] == ("outxp", "outp", "ta1")
    # main M2P: gate outxp, drain cp (-> M3P -> outp); aux on outxp drives outn directly
    assert d["M2P"].nets[1] == "outxp"
    assert d["A2P"].nets[:3] == ("outn", "outxp", "ta2")
    assert d["A2N"].nets[:3] == ("outp", "outxn", "ta2")
    assert d["TA1"].nets[:3] == ("ta1", "ib_f0", "vss") and d["TA1"].nf == 7
    assert sum(x.nf for n, x in d.items() if n[:2] == "T1" and n[2:] in ("A", "B", "C", "D")) == 60


def test_tail1_must_split_evenly():
    with pytest.raises(SorezoError):
        replace(R.ResonatorParams(), tail1_nf=61)
