import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from hoaser import lane, spice

VCE_MAX = 1.6
VBC_MAX = 0.3
LV_MAX = 1.32
KIT_DEVICES = {"npn13g2": ("c", "b", "e", "bn"),
               "sg13_lv_nmos": ("d", "g", "s", "b"),
               "sg13_lv_pmos": ("d", "g", "s", "b")}
PASSIVE = {"rppd", "rsil", "rhigh", "cap_cmim", "cparasitic", "diodevdd_2kv", "diodevss_2kv"}
GROUNDS = {"0", "gnd!"}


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


def statements(text):
    """Netlist lines with continuations joined, comments dropped, lower case."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"continuation without a statement: {raw!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits(lines):
    cells, body, name = {}, None, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if body is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {name}")
            name = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            body = []
            cells[name] = (ports, body)
        elif words[0] == ".ends":
            if body is None:
                raise ValueError(".ends without .subckt")
            body, name = None, None
        elif body is not None:
            body.append(words)
    if body is not None:
        raise ValueError(f"subcircuit {name} is not closed")
    return cells


def flatten(text, top):
    """Kit devices below the top-level instance lines, with their terminals as ngspice names them."""
    cells = subcircuits(statements(text))
    devices = []

    def walk(words, prefix, nets):
        name = words[0]
        nodes = [word for word in words[1:] if "=" not in word]
        if not nodes:
            raise ValueError(f"instance {name} has no cell")
        cell, pins = nodes[-1], nodes[:-1]
        path = prefix + name
        if cell in KIT_DEVICES:
            roles = KIT_DEVICES[cell]
            if len(pins) != len(roles):
                raise ValueError(f"{path}: {cell} needs {len(roles)} pins, has {len(pins)}")
            devices.append(Device(path, cell, {role: nets(pin) for role, pin in zip(roles, pins)}))
            return
        if cell in PASSIVE:
            return
        if cell not in cells:
            raise ValueError(f"{path}: cell {cell} is neither defined nor a kit device")
        ports, body = cells[cell]
        if len(ports) != len(pins):
            raise ValueError(f"{path}: {cell} has {len(ports)} ports, given {len(pins)}")
        mapping = {port: nets(pin) for port, pin in zip(ports, pins)}

        def inner(net):
            if net in GROUNDS:
                return "0"
            return mapping.get(net, f"{path}.{net}")

        for line in body:
            if line[0].startswith("x"):
                walk(line, path + ".", inner)

    def top_net(net):
        return "0" if net in GROUNDS else net

    for line in statements(top):
        if line.startswith("x"):
            walk(line.split(), "", top_net)
    return devices


def read_op(path):
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path}: no operating point written")
    volts = {"0": 0.0}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        parts = [part.strip() for part in line.split("=")]
        if len(parts) != 2:
            raise ValueError(f"{path}: unreadable line {line!r}")
        if parts[0].endswith("#branch"):
            continue
        volts[parts[0].lower()] = float(parts[1])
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


def op_deck(corner, channel, state):
    codes = lane.Codes(**STATES[state])
    quiet = lane.np.zeros((2, lane.LANES, 4), dtype=lane.np.uint8)
    lines = [f"hoaser device limits, driver {state}, at {corner.name}"]
    lines += lane.includes(corner, channel)
    lines += ["vdd vdd 0 {vdd}", "vlv vdd_lv 0 {vdd_lv}", "vbench vdd_bench 0 {vdd_lv}"]
    lines += lane.clock_source(corner)
    lines += lane.code_sources(corner, codes)
    lines += lane.word_sources(corner, quiet, [0.0, 1.0])
    lines += lane.lane_instance()
    lines += ["xch a1p a1n txp txn a2p a2n fa1p fa1n flp fln fa2p fa2n 0 channel"]
    lines += ["ra1p a1p vdd 50", "ra1n a1n vdd 50", "ra2p a2p vdd 50", "ra2n a2n vdd 50"]
    lines += lane.far_ends()
    lines += [".control", "op", f"print all > op_{state}.txt", ".endc", ".end"]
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
        deck = op_deck(corner, channel, state)
        spice.run(deck, corner.folder, f"op_{state}")
        devices = flatten(text, "\n".join(lane.lane_instance()))
        found += stresses(devices, read_op(corner.folder / f"op_{state}.txt"))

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
