import pytest

from sorezo.cells.resonator import ResonatorParams, build_circuit
from sorezo.errors import SorezoError
from sorezo.netlist import Circuit, Device, lvs_netlist, sim_netlist, write_atomic


def test_bad_parameter_is_one_line_error():
    with pytest.raises(SorezoError) as e:
        ResonatorParams(gm1_l_um=0.05)
    assert "gm1_l_um" in str(e.value) and "\n" not in str(e.value)


def test_nic_side_pairs_must_be_two_to_one():
    with pytest.raises(SorezoError, match="2:1"):
        ResonatorParams(nic_side_big_nf=3, nic_side_small_nf=2)


def test_device_and_circuit_validation():
    with pytest.raises(SorezoError):
        Device("M1", "nmos", ("d", "g", "s"), 1, 0.13)
    d = Device("M1", "nmos", ("d", "g", "s", "vss"), 1, 0.13, nf=2, m=3)
    assert d.w_total_um == pytest.approx(6.0)
    with pytest.raises(SorezoError, match="pins not connected"):
        Circuit("c", ("d", "nope"), (d,))


def test_netlists_carry_total_width_and_x_instances():
    c = build_circuit(ResonatorParams())
    sim, cdl = sim_netlist(c), lvs_netlist(c)
    assert sim.count("\nX") == len(c.devices)
    assert cdl.count("\nM") == len(c.devices)
    m1 = next(d for d in c.devices if d.name == "M1P")
    assert f"W={m1.w_total_um:g}u" in cdl
    assert ".subckt resonator vdd vss inp inn outp outn ib_f0 ib_q outxp outxn" in sim


def test_write_atomic_leaves_nothing_on_failure(tmp_path):
    target = tmp_path / "v.spice"

    class Boom(str):
        def encode(self, *a):
            raise RuntimeError("boom")

    with pytest.raises(RuntimeError):
        write_atomic(target, Boom("x"))
    assert list(tmp_path.iterdir()) == []
