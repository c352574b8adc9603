import numpy as np
import pytest

from hoaser import deck, netlist


def test_duty_steps_in_twos_complement(corner):
    lines = deck.duty_steps(corner, [(0.0, 3), (17.4e-9, -3)])
    sources = {line.split()[0]: line for line in lines}
    assert len(sources) == 7
    # 3 is 0000011 and -3 is 1111101
    assert sources["vduty0"].endswith("pwl(0.0000e+00 1.2)")
    assert sources["vduty1"].endswith("pwl(0.0000e+00 1.2 1.7400e-08 1.2 1.7450e-08 0)")
    assert sources["vduty5"].endswith("pwl(0.0000e+00 0 1.7400e-08 0 1.7450e-08 1.2)")
    assert sources["vduty6"].endswith("pwl(0.0000e+00 0 1.7400e-08 0 1.7450e-08 1.2)")
    with pytest.raises(ValueError):
        deck.duty_steps(corner, [(1e-9, 3)])
    with pytest.raises(ValueError):
        deck.duty_steps(corner, [(0.0, 64)])


def test_code_sources_can_leave_the_duty_pins(corner):
    codes = deck.Codes(duty=-5, tap=5, trim0=-3)
    every = deck.code_sources(corner, codes)
    assert sum(line.startswith("vduty") for line in every) == 7
    rest = deck.code_sources(corner, codes, duty=False)
    assert not any(line.startswith("vduty") for line in rest)
    assert len(every) - len(rest) == 7


def test_held_data_and_strobe_lane_ramp_with_the_supply():
    assert deck.held_data({"a_p": "{vdd}", "b_p": "{vdd-0.3}"}) == [
        "va_p a_p 0 pwl(0 0 0.5n {vdd})", "vb_p b_p 0 pwl(0 0 0.5n {vdd-0.3})"]
    lines = deck.strobe_lane(1.6e-9)
    assert lines[0] == "vs_high s_high 0 pwl(0 0 0.5n {vdd})"
    assert lines[1] == "vs_p s_src_p s_high pulse(-0.28 0 1e-09 5e-11 5e-11 7.5e-10 1.6e-09)"
    assert lines[2] == "vs_n s_src_n s_high pulse(0 -0.28 1e-09 5e-11 5e-11 7.5e-10 1.6e-09)"
    assert lines[3:] == ["rs_p s_src_p s_p 50", "rs_n s_src_n s_n 50"]


def test_pad_stage_and_comparators_join_as_the_lane(corner):
    cells = corner.cell_text()
    lines = deck.pad_stage(cells) + deck.comparator(cells, 0, ("det_p", "det_n")) + \
        deck.comparator(cells, 1, ("txp", "txn"))
    found = {item.name: item for item in netlist.instances(cells, "\n".join(lines))}
    assert found["xfinal"].pins["dmain_p"] == found["xdriver"].pins["dmain_p"] == "dmain_p"
    assert found["xdet"].pins["txp"] == "txp" and found["xdiv5"].pins["ck_p"] == "ck5_p"
    assert found["xcomp0"].pins["in_p"] == "det_p" and found["xcomp0"].pins["thr3"] == "0"
    assert found["xcomp0"].pins["trim5"] == "trim0_5" and found["xcomp1"].pins["thr6"] == "thr1_6"
    assert found["xcomp1"].pins["strobe_n"] == found["xstrobe1"].pins["strobe_n"] == "strobe1_n"
    for item in found.values():
        for port in ("vgn", "vcas", "vdd", "vdd_lv"):
            if port in item.pins:
                assert item.pins[port] == port
        if "gnd" in item.pins:
            assert item.pins["gnd"] == "0"


def test_block_refuses_an_unknown_port_or_cell(corner):
    cells = corner.cell_text()
    with pytest.raises(ValueError):
        deck.block(cells, "xdet", "duty_det", txp="txp", pad="txn")
    with pytest.raises(ValueError):
        deck.block(cells, "xnone", "nocell", a="a")


def test_aggressors_play_complementary_prbs31_on_b_sources(corner):
    lines = deck.aggressors(corner, 40, 4e-9)
    sources = {line.split()[0]: line for line in lines if line.startswith("bva")}
    assert sorted(sources) == ["bva1n", "bva1p", "bva2n", "bva2p"]
    assert not any(line.startswith("va") for line in lines)

    def levels(name):
        values = [float(x) for x in sources[name].split("pwl(time, ", 1)[1].rstrip(")").split(", ")]
        return values[0::2], values[1::2]

    times, high = levels("bva1p")
    _, low = levels("bva1n")
    # each edge starts 37 ps past a bit boundary from 4 ns and takes 25 ps
    starts = (np.array(times[1::2]) - 4.037e-9) / 100e-12
    assert times[0] == 0 and np.allclose(starts, np.round(starts), atol=1e-3)
    assert np.allclose(np.array(times[2::2]) - np.array(times[1:-1:2]), 25e-12)
    assert all(a + b == pytest.approx(2 * 2.5 - 0.6) for a, b in zip(high, low))
    assert set(high) == {1.9, 2.5}
    assert levels("bva2p")[1] != high
