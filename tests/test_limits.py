import pytest

from hoaser import limits

CELLS = """
.subckt pair inp inn out vdd gnd
xq1 out inp tail gnd npn13G2 Nx=1
xq2 vdd inn tail gnd npn13G2 Nx=1
xm1 tail bias gnd gnd sg13_lv_nmos w=5u l=0.5u
xr1 vdd out gnd rppd w=1u l=4u
.ends pair
.subckt top a b y vdd gnd
xp a b y vdd gnd pair
.ends top
"""


def volts(**overrides):
    table = {"0": 0.0, "vdd": 2.5, "ina": 2.4, "inb": 2.2, "y": 2.2,
             "xt.xp.tail": 1.55, "xt.xp.bias": 0.7}
    table.update(overrides)
    return table


def devices():
    return limits.flatten(CELLS, "xt ina inb y vdd 0 top")


def test_hierarchy_names():
    found = {device.name: device for device in devices()}
    assert set(found) == {"xt.xp.xq1", "xt.xp.xq2", "xt.xp.xm1"}
    assert found["xt.xp.xq1"].terminals == {"c": "y", "b": "ina", "e": "xt.xp.tail", "bn": "0"}
    assert found["xt.xp.xm1"].terminals["g"] == "xt.xp.bias"


def test_known_stresses():
    found = limits.stresses(devices(), volts())
    by = {(stress.device, stress.quantity): stress.volts for stress in found}
    assert by[("xt.xp.xq1", "vce")] == pytest.approx(0.65)
    assert by[("xt.xp.xq1", "vbc")] == pytest.approx(0.2)
    assert by[("xt.xp.xq2", "vce")] == pytest.approx(0.95)
    assert by[("xt.xp.xm1", "lv")] == pytest.approx(1.55)
    assert not any(stress.exceeded for stress in found if stress.quantity != "lv")
    assert [stress.device for stress in found if stress.exceeded] == ["xt.xp.xm1"]


def test_forward_bias_sign():
    # base above collector by 0.4 V is over the limit, collector above base is not
    found = limits.stresses(devices(), volts(y=2.0))
    vbc = {stress.device: stress for stress in found if stress.quantity == "vbc"}
    assert vbc["xt.xp.xq1"].volts == pytest.approx(0.4)
    assert vbc["xt.xp.xq1"].exceeded
    assert vbc["xt.xp.xq2"].volts == pytest.approx(-0.3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    found = limits.stresses(devices(), volts())
    worst = limits.worst(found[::order], "vce")
    assert worst.device == "xt.xp.xq2"
    assert worst.volts == pytest.approx(0.95)


def test_missing_node_fails():
    table = volts()
    del table["xt.xp.tail"]
    with pytest.raises(ValueError):
        limits.stresses(devices(), table)


def test_unknown_cell_fails():
    with pytest.raises(ValueError):
        limits.flatten(CELLS.replace("sg13_lv_nmos", "nokit_nmos"), "xt ina inb y vdd 0 top")


def test_port_count_mismatch_fails():
    with pytest.raises(ValueError):
        limits.flatten(CELLS, "xt ina inb y vdd top")


def test_last_point(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(" time  vdd  xt.xp.tail  i(vdd)  n.xt.xm1#gp\n"
                    " 1.0e-9  2.5  1.40  -1e-3  0.7\n"
                    " 1.1e-9  2.5  1.55  -1e-3  0.7\n")
    table = limits.read_last(path)
    assert table["xt.xp.tail"] == pytest.approx(1.55)
    assert "i(vdd)" not in table and "n.xt.xm1#gp" not in table


def test_last_point_garbled(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(" time vdd tail\n 1.0e-9 2.5\n")
    with pytest.raises(ValueError):
        limits.read_last(path)
    path.write_text(" time vdd\n")
    with pytest.raises(ValueError):
        limits.read_last(path)
    with pytest.raises(Exception):
        limits.read_last(tmp_path / "absent.txt")


def test_rows_at_two_times(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(" time  vdd  txp\n"
                    " 5.98e-9  2.5  2.20\n"
                    " 6.00e-9  2.5  2.21\n"
                    " 7.00e-9  2.5  2.45\n"
                    " 8.00e-9  2.5  2.50\n")
    idle, active = limits.read_rows(path, [8e-9, 6e-9])
    assert active["txp"] == pytest.approx(2.21)
    assert idle["txp"] == pytest.approx(2.50)
    with pytest.raises(ValueError):
        limits.read_rows(path, [5e-9])
