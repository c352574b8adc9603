import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from hoaser import lane, netlist, spice

VCE_MAX = 1.6
VBC_MAX = 0.3
LV_MAX = 1.32


@dataclass
class Device:
    name: str
    model: str
    terminals: dict


@dataclass
class Stress:
    device: str
    quantity: str
    volts: float
    limit: float

    @property
    def exceeded(self):
        return self.volts > self.limit


def flatten(text, top):
    """Kit devices below the top-level lines, with their terminals."""
    return [Device(item.name, item.cell, item.pins) for item in netlist.instances(text, top)
            if item.cell in netlist.KIT_DEVICES]


def read_last(path):
    """Node voltages at the last point of an ngspice wrdata file with a name row and one time column."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path}: no node voltages written")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path}: no data row")
    names = lines[0].split()
    values = lines[-1].split()
    if len(names) != len(values) or names[0] != "time":
        raise ValueError(f"{path}: {len(names)} names against {len(values)} values")
    volts = {"0": 0.0}
    for name, value in zip(names[1:], values[1:]):
        if name.startswith(("v(", "V(")) and name.endswith(")"):
            name = name[2:-1]
        if "#" in name or name.startswith("i(") or name == "time":
            continue
        volts[name.lower()] = float(value)
    return volts


def stresses(devices, volts):
    found = []
    for device in devices:
        try:
            v = {role: volts[node] for role, node in device.terminals.items()}
        except KeyError as missing:
            raise ValueError(f"{device.name}: no voltage for node {missing}") from None
        if device.model == "npn13g2":
            found.append(Stress(device.name, "vce", v["c"] - v["e"], VCE_MAX))
            found.append(Stress(device.name, "vbc", v["b"] - v["c"], VBC_MAX))
        else:
            values = list(v.values())
            across = max(values) - min(values)
            found.append(Stress(device.name, "lv", across, LV_MAX))
    if not found:
        raise ValueError("no kit device found to check")
    return found


def worst(found, quantity):
    chosen = [stress for stress in found if stress.quantity == quantity]
    if not chosen:
        raise ValueError(f"no {quantity} stress in the list")
    return max(chosen, key=lambda stress: stress.volts)


STATES = {"active": dict(idle=0, tap=15), "idle": dict(idle=1, tap=15)}
# powered up and clocked for this long, then every node is read at the last point
SETTLE = 6e-9


def settle_deck(corner, channel, state):
    codes = lane.Codes(**STATES[state])
    quiet = lane.np.zeros((2, lane.LANES, 4), dtype=lane.np.uint8)
    lines = [f"hoaser device limits, driver {state}, at {corner.name}"]
    lines += lane.includes(corner, channel)
    lines += lane.supplies()
    lines += lane.clock_source(corner)
    lines += lane.code_sources(corner, codes)
    lines += lane.word_sources(corner, quiet, [0.0, 1.0])
    lines += lane.lane_instance()
    lines += ["xch a1p a1n txp txn a2p a2n fa1p fa1n flp fln fa2p fa2n 0 channel"]
    lines += ["ra1p a1p vdd 50", "ra1n a1n vdd 50", "ra2p a2p vdd 50", "ra2n a2n vdd 50"]
    lines += lane.far_ends()
    lines += lane.initial_conditions(corner, "\n".join(lines))
    lines += [".options method=gear reltol=1e-3 abstol=1e-11 vntol=1e-5",
              ".control", "set wr_vecnames", "set wr_singlescale",
              f"tran 2p {SETTLE:.4e} {SETTLE - 20e-12:.4e} 2p uic",
              f"wrdata nodes_{state}.txt all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoaser.limits")
    parser.add_argument("--cells", help="cell netlist in place of $SIGNOFF_NETLIST")
    args = parser.parse_args(argv)
    corner = lane.Corner.from_environment(args.cells)
    corner.folder.mkdir(parents=True, exist_ok=True)

    from hoaser import channel as channel_model
    channel = channel_model.build(corner.folder / "channel.spice")
    text = corner.netlist.read_text() + "".join(
        (lane.ROOT / "levels" / f"{name}.spice").read_text() for name in lane.LEVELS)
    found = []
    for state in STATES:
        spice.run(settle_deck(corner, channel, state), corner.folder, f"settle_{state}")
        devices = flatten(text, "\n".join(lane.lane_instance()))
        found += stresses(devices, read_last(corner.folder / f"nodes_{state}.txt"))

    for quantity, label in (("vce", "vce_max_v"), ("vbc", "vbc_max_v"), ("lv", "lv_max_v")):
        stress = worst(found, quantity)
        print(f"* worst {quantity}: {stress.device} {stress.volts:.3f} V", flush=True)
        print(f"{label} = {stress.volts:.4g}")
    exceeded = [stress for stress in found if stress.exceeded]
    for stress in exceeded[:20]:
        print(f"* over the limit: {stress.device} {stress.quantity} {stress.volts:.3f} V > {stress.limit} V")
    print(f"limit_violations = {len(exceeded)}")
    print(f"devices_checked = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
