import pytest

from hoaser import deck, limits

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
    by = {(stress.device, stress.quantity): stress.value for stress in found}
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
    assert vbc["xt.xp.xq1"].value == pytest.approx(0.4)
    assert vbc["xt.xp.xq1"].exceeded
    assert vbc["xt.xp.xq2"].value == pytest.approx(-0.3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    found = limits.stresses(devices(), volts())
    worst = limits.worst(found[::order], "vce")
    assert worst.device == "xt.xp.xq2"
    assert worst.value == pytest.approx(0.95)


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


# emitter units and collector current

SIZED = """
.subckt unit c b e
xq c b e gnd npn13G2 Nx=2
.ends unit
.subckt sized c b e
xa c b e gnd npn13G2 Nx=4
xb c b e gnd npn13G2
xc c b e gnd npn13G2 Nx=1 m=3
xd c b e unit m=2
.ends sized
"""


def sized(text=SIZED):
    return {device.name: device for device in limits.flatten(text, "xs c b e sized")}


def currents(**amps):
    return {limits.probe(f"xs.{name}", "ic"): value for name, value in amps.items()}


def test_emitter_units():
    units = {name: device.units for name, device in sized().items()}
    assert units == {"xs.xa": 4, "xs.xb": 1, "xs.xc": 3, "xs.xd.xq": 4}


def test_garbled_size_fails():
    with pytest.raises(ValueError):
        sized(SIZED.replace("Nx=4", "Nx=four"))
    with pytest.raises(ValueError):
        sized(SIZED.replace("unit m=2", "unit m={k}"))


def test_current_an_emitter_unit():
    table = currents(xa=8e-3, xb=2e-3, xc=9e-3, **{"xd.xq": 16e-3})
    found = {stress.device: stress for stress in limits.densities(sized().values(), table)}
    assert found["xs.xa"].value == pytest.approx(2e-3)
    assert found["xs.xb"].value == pytest.approx(2e-3)
    assert found["xs.xc"].value == pytest.approx(3e-3)
    assert found["xs.xd.xq"].value == pytest.approx(4e-3)
    assert [name for name, stress in found.items() if stress.exceeded] == ["xs.xd.xq"]


def test_reverse_collector_current_counts():
    table = currents(xa=-16e-3, xb=1e-3, xc=1e-3, **{"xd.xq": 1e-3})
    found = {stress.device: stress for stress in limits.densities(sized().values(), table)}
    assert found["xs.xa"].value == pytest.approx(4e-3)
    assert found["xs.xa"].exceeded


@pytest.mark.parametrize("order", [1, -1])
def test_worst_current_in_both_orders(order):
    table = currents(xa=12e-3, xb=3.2e-3, xc=3e-3, **{"xd.xq": 4e-3})
    worst = limits.worst(limits.densities(list(sized().values())[::order], table), "ic")
    assert worst.device == "xs.xb"
    assert worst.value == pytest.approx(3.2e-3)


def test_missing_current_fails():
    table = currents(xa=1e-3, xb=1e-3, xc=1e-3)
    with pytest.raises(ValueError):
        limits.densities(sized().values(), table)


# reverse base-emitter voltage

def test_reverse_vbe():
    # xq1's emitter 1.1 V over its base is over BVEBO, xq2 forward biased is not
    found = limits.stresses(devices(), volts(ina=0.5, **{"xt.xp.tail": 1.6}))
    veb = {stress.device: stress for stress in found if stress.quantity == "veb"}
    assert veb["xt.xp.xq1"].value == pytest.approx(1.1)
    assert veb["xt.xp.xq1"].exceeded
    assert veb["xt.xp.xq2"].value == pytest.approx(-0.6)
    assert not veb["xt.xp.xq2"].exceeded


def test_base_on_emitter_has_no_reverse_vbe():
    shorted = [limits.Device("xn", "npn13g2", {"c": "vdd", "b": "e", "e": "e", "bn": "0"})]
    found = limits.stresses(devices() + shorted, volts(e=1.0))
    assert {stress.quantity for stress in found if stress.device == "xn"} == {"vce", "vbc"}
    with pytest.raises(ValueError):
        limits.worst(limits.stresses(shorted, {"0": 0.0, "vdd": 2.5, "e": 1.0}), "veb")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_reverse_vbe_in_both_orders(order):
    found = limits.stresses(devices(), volts(ina=1.0, inb=1.2, **{"xt.xp.tail": 1.6}))
    worst = limits.worst(found[::order], "veb")
    assert worst.device == "xt.xp.xq1"
    assert worst.value == pytest.approx(0.6)


# resistance on the base

def follower_table(ic=1e-3, ib=1e-5):
    return {limits.probe("xt.xf", "ic"): ic, limits.probe("xt.xf", "ib"): ib,
            limits.probe("xt.xq", "ic"): 1e-3, limits.probe("xt.xq", "ib"): 1e-5}


def base_devices(base, emitter="e"):
    return [limits.Device("xt.xq", "npn13g2", {"c": "vdd", "b": base, "e": emitter, "bn": "0"}),
            limits.Device("xt.xf", "npn13g2", {"c": "vdd", "b": "vdd", "e": "f", "bn": "0"}),
            limits.Device("xt.xm", "sg13_lv_nmos", {"d": "b", "g": "vdd", "s": "0", "b": "0"})]


def test_base_on_a_divider():
    wires = [("vdd", "b", 10e3), ("b", "0", 10e3)]
    devices = base_devices("b")
    ohms = limits.base_resistance(devices[0], devices, wires, {"0", "vdd"}, follower_table(), 27)
    assert ohms == pytest.approx(5e3, rel=1e-6)


def test_base_on_a_follower():
    # 2 kohm to an emitter at 1 mA and 10 uA: 2000 + Vt / 1.01 mA
    wires = [("b", "f", 2e3)]
    devices = base_devices("b")
    thermal = limits.BOLTZMANN_OVER_CHARGE * 300.15
    ohms = limits.base_resistance(devices[0], devices, wires, {"0", "vdd"}, follower_table(), 27)
    assert ohms == pytest.approx(2e3 + thermal / 1.01e-3, rel=1e-4)
    hot = limits.base_resistance(devices[0], devices, wires, {"0", "vdd"}, follower_table(2e-3, 2e-5), 27)
    assert hot == pytest.approx(2e3 + thermal / 2.02e-3, rel=1e-4)


def test_base_on_a_shunt():
    # a collector on the node and 1.5 kohm back to its own base, as vcas is held:
    # (1 + R gpi) / (gm + gpi) at 1 mA and 10 uA
    devices = [limits.Device("xt.xq", "npn13g2", {"c": "vdd", "b": "v", "e": "e", "bn": "0"}),
               limits.Device("xt.xf", "npn13g2", {"c": "v", "b": "b", "e": "0", "bn": "0"})]
    thermal = limits.BOLTZMANN_OVER_CHARGE * 300.15
    gm, gpi = 1e-3 / thermal, 1e-5 / thermal
    ohms = limits.base_resistance(devices[0], devices, [("v", "b", 1.5e3)], {"0", "vdd"}, follower_table(), 27)
    assert ohms == pytest.approx((1 + 1.5e3 * gpi) / (gm + gpi), rel=1e-4)
    assert 35 < ohms < 45


def test_base_on_a_source_or_its_emitter():
    devices = base_devices("vdd")
    assert limits.base_resistance(devices[0], devices, [], {"0", "vdd"}, follower_table(), 27) == 0
    devices = base_devices("e", emitter="e")
    assert limits.base_resistance(devices[0], devices, [("e", "0", 1e3)], {"0", "vdd"},
                                  follower_table(), 27) == 0


def test_open_base_reads_high():
    devices = base_devices("b")
    ohms = limits.base_resistance(devices[0], devices, [("vdd", "x", 1e3)], {"0", "vdd"}, follower_table(), 27)
    assert ohms > 1e9


def test_base_network_missing_current_fails():
    devices = base_devices("b")
    table = follower_table()
    del table[limits.probe("xt.xf", "ib")]
    with pytest.raises(ValueError):
        limits.base_resistance(devices[0], devices, [("b", "f", 2e3)], {"0", "vdd"}, table, 27)


RESISTED = """
.subckt pair a b gnd
xr1 a b gnd rppd w=1u l=4u
xr2 a gnd gnd rhigh w=1u l=4u m=2
xc1 a gnd cap_cmim w=5u l=5u
.ends pair
"""


def test_resistor_values():
    resistors = limits.resistances(RESISTED, "xp n1 n2 0 pair m=2")
    assert resistors == [("xp.xr1", "n1", "n2", 2), ("xp.xr2", "n1", "0", 4)]
    with pytest.raises(ValueError):
        limits.resistances(RESISTED, "xp n1 n2 0 pair m={k}")
    printed = {"@n.xp.xr1.nr1[r_ac]": 1e3, "@n.xp.xr2.nr1[r_ac]": 8e3}
    assert limits.resistor_values(printed, resistors) == [("n1", "n2", 500.0), ("n1", "0", 2000.0)]
    for bad in ({"@n.xp.xr1.nr1[r_ac]": 1e3}, dict(printed, **{"@n.xp.xr2.nr1[r_ac]": float("nan")}),
                dict(printed, **{"@n.xp.xr2.nr1[r_ac]": -8e3})):
        with pytest.raises(ValueError):
            limits.resistor_values(bad, resistors)


PRINTED = """Note: No compatibility mode selected!
limits_printed
@n.xp.xr1.nr1[r_ac] = 2.107957e+03
@n.xp.xr2.nr1[r_ac] = 8.000000e+03
"""


def test_printed_values():
    printed = limits.read_printed(PRINTED)
    assert printed == {"@n.xp.xr1.nr1[r_ac]": pytest.approx(2107.957), "@n.xp.xr2.nr1[r_ac]": 8000.0}


@pytest.mark.parametrize("garbled", [
    PRINTED.replace("limits_printed\n", ""),
    PRINTED.replace("2.107957e+03", "2.1e+03x"),
    PRINTED.replace("limits_printed\n", "@n.xq.nr1[r_ac] = 1.0\nlimits_printed\n"),
    PRINTED + "limits_printed\n"])
def test_printed_values_garbled(garbled):
    with pytest.raises(ValueError):
        limits.read_printed(garbled)


def test_saved_currents_read(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(" time  @q.xs.xa.qnpn13g2[ic]  vdd  time  q.xs.xa.qnpn13g2#collci\n"
                    " 1.0e-9  2.5e-3  2.5  1.0e-9  2.4\n")
    table = limits.read_last(path)
    assert table[limits.probe("xs.xa", "ic")] == pytest.approx(2.5e-3)
    assert set(table) == {"0", "vdd", "@q.xs.xa.qnpn13g2[ic]"}


def test_top_level_sources_and_resistors():
    top = "vdd vdd 0 2.5\nvtap0 tap0 0 0\nrckp ckp_src ck5in_p 50\nxlane ck5in_p tap0 vdd 0 lane\n"
    assert limits.held_nodes(top) == {"0", "vdd", "tap0"}
    assert limits.top_resistors(top) == [("ckp_src", "ck5in_p", 50.0)]
    with pytest.raises(ValueError):
        limits.top_resistors("rckp ckp_src ck5in_p fifty\n")


def test_deck_saves_every_current_and_prints_every_resistor(corner, tmp_path):
    text = limits.settle_deck(corner, tmp_path / "channel.spice")
    lines = text.splitlines()
    lane = "\n".join(deck.lane_instance())
    npn = [device for device in limits.flatten(corner.cell_text(), lane) if device.model == "npn13g2"]
    resistors = limits.resistances(corner.cell_text(), lane)
    saves = [line for line in lines if line.startswith("save @q.")]
    ohms = [line for line in lines if line.startswith("print @n.")]
    assert len(saves) == len(npn) > 100 and len(ohms) == len(resistors) > 100
    assert "save @q.xlane.xdriver.xq_sink_tap0.qnpn13g2[ic] @q.xlane.xdriver.xq_sink_tap0.qnpn13g2[ib]" in lines
    assert "print @n.xlane.xdriver.xr_dump_top.nr1[r_ac]" in lines
    # every node and the currents are saved before the run, the resistors printed after it
    tran = next(position for position, line in enumerate(lines) if line.startswith("tran "))
    assert lines.index("save all") < lines.index(saves[-1]) < tran
    assert tran < lines.index("echo limits_printed") < lines.index(ohms[0])
