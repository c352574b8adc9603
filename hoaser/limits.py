import argparse
import math
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

from hoaser import deck, netlist, spice

# npn13G2 ratings from the SG13G2 process specification, section 3.1. Vce is held to the typical
# BVCEO, and every device over the minimum is listed with the resistance that its base sees.
VCE_MAX = 1.6
BVCEO_MIN = 1.4
VBC_MAX = 0.3
VEB_MAX = 1.0
IC_UNIT_MAX = 3.5e-3
LV_MAX = 1.32
RESISTORS = {"rppd", "rsil", "rhigh"}
BOLTZMANN_OVER_CHARGE = 8.617333e-5
# every node leaks this to ground in the base network, as gmin does in the simulator
LEAK = 1e-12
# both pads within this of vdd once the driver idles
IDLE_PAD_TOLERANCE = 0.02


@dataclass
class Device:
    name: str
    model: str
    terminals: dict
    units: float = 1.0


@dataclass
class Stress:
    device: str
    quantity: str
    value: float
    limit: float

    @property
    def exceeded(self):
        return self.value > self.limit


def multiplier(item):
    """Own m times the m of every enclosing instance; a value that is not a number fails."""
    total = 1.0
    for written in item.outer_m + ((item.params["m"],) if "m" in item.params else ()):
        try:
            total *= float(written)
        except ValueError:
            raise ValueError(f"{item.name}: m={written} is not a number") from None
    return total


def emitter_units(item):
    written = item.params.get("nx", "1")
    try:
        nx = float(written)
    except ValueError:
        raise ValueError(f"{item.name}: Nx={written} is not a number") from None
    return nx * multiplier(item)


def flatten(text, top):
    """Kit devices below the top-level lines, with their terminals and, for npn13G2, emitter units."""
    found = []
    for item in netlist.instances(text, top):
        if item.cell not in netlist.KIT_DEVICES:
            continue
        units = emitter_units(item) if item.cell == "npn13g2" else 1.0
        found.append(Device(item.name, item.cell, item.pins, units))
    return found


def read_rows(path, times):
    """Node voltages and saved currents at the last point at or before each time, from an ngspice wrdata file with a name row."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path}: no node voltages written")
    with path.open() as handle:
        names = handle.readline().split()
        if not names or names[0] != "time":
            raise ValueError(f"{path}: no name row starting with time")
        wanted = [float(when) for when in times]
        chosen = [None] * len(wanted)
        for line in handle:
            values = line.split()
            if len(values) != len(names):
                raise ValueError(f"{path}: {len(names)} names against {len(values)} values")
            now = float(values[0])
            for position, when in enumerate(wanted):
                if now <= when * (1 + 1e-9):
                    chosen[position] = values
    if any(row is None for row in chosen):
        raise ValueError(f"{path}: no data row at or before {wanted[chosen.index(None)]:.4e} s")

    tables = []
    for values in chosen:
        volts = {"0": 0.0}
        for name, value in zip(names[1:], values[1:]):
            if name.startswith(("v(", "V(")) and name.endswith(")"):
                name = name[2:-1]
            if "#" in name or name.startswith("i(") or name == "time":
                continue
            volts[name.lower()] = float(value)
        tables.append(volts)
    return tables


def read_last(path):
    """Node voltages at the last point of an ngspice wrdata file with a name row and one time column."""
    return read_rows(path, [float("inf")])[0]


def probe(device, quantity):
    """ngspice's name for a quantity of the transistor inside the kit's npn13G2."""
    return f"@q.{device}.qnpn13g2[{quantity}]"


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
            # a base tied to its own emitter can never be reverse biased, and would only read 0 V
            if device.terminals["b"] != device.terminals["e"]:
                found.append(Stress(device.name, "veb", v["e"] - v["b"], VEB_MAX))
        else:
            values = list(v.values())
            across = max(values) - min(values)
            found.append(Stress(device.name, "lv", across, LV_MAX))
    if not found:
        raise ValueError("no kit device found to check")
    return found


def densities(devices, table):
    """Collector current of every npn13G2 for each emitter unit, either direction."""
    found = []
    for device in devices:
        if device.model != "npn13g2":
            continue
        if device.units <= 0:
            raise ValueError(f"{device.name}: {device.units} emitter units")
        name = probe(device.name, "ic")
        if name not in table:
            raise ValueError(f"{device.name}: no collector current saved")
        found.append(Stress(device.name, "ic", abs(table[name]) / device.units, IC_UNIT_MAX))
    if not found:
        raise ValueError("no npn13G2 found to check")
    return found


def worst(found, quantity):
    chosen = [stress for stress in found if stress.quantity == quantity]
    if not chosen:
        raise ValueError(f"no {quantity} stress in the list")
    return max(chosen, key=lambda stress: stress.value)


def resistances(text, top):
    """Kit resistors below the top-level lines, as (path, node, node, units in parallel)."""
    return [(item.name, item.pins["1"], item.pins["2"], multiplier(item))
            for item in netlist.instances(text, top, passives=True) if item.cell in RESISTORS]


def resistor_values(printed, resistors):
    """Ohms of each kit resistor from the printed small-signal value of its unit, divided by its m."""
    values = []
    for name, first, second, units in resistors:
        ohms = printed.get(f"@n.{name}.nr1[r_ac]")
        if ohms is None:
            raise ValueError(f"{name}: no resistance printed")
        if not math.isfinite(ohms) or ohms <= 0 or units <= 0:
            raise ValueError(f"{name}: {ohms} ohm over {units} units")
        values.append((first, second, ohms / units))
    return values


def held_nodes(top):
    """Nets that a top-level voltage source drives, the ground among them."""
    held = {"0"}
    for line in netlist.statements(top):
        words = line.split()
        if words[0].startswith("v"):
            held.update("0" if net in netlist.GROUNDS else net for net in words[1:3])
    return held


def top_resistors(top):
    found = []
    for line in netlist.statements(top):
        words = line.split()
        if words[0].startswith("r"):
            try:
                ohms = float(words[3])
            except (IndexError, ValueError):
                raise ValueError(f"unreadable resistor {line!r}") from None
            found.append(tuple("0" if net in netlist.GROUNDS else net for net in words[1:3]) + (ohms,))
    return found


def base_resistance(device, devices, resistors, held, table, temperature):
    """Small-signal resistance that looks out of the device's base at the operating point.

    Resistors take their operating values, and every other npn13G2 acts through the gm and base
    conductance of its own currents. MOSFETs are open, nets that a source drives are ground, and
    the device itself is left out. A base that reaches nothing but gates reads about 1e12 ohm.
    """
    base = device.terminals["b"]
    if base in held:
        return 0.0
    if base == device.terminals["e"]:
        return 0.0
    thermal = BOLTZMANN_OVER_CHARGE * (temperature + 273.15)
    index = {}

    def node(net):
        if net in held:
            return None
        return index.setdefault(net, len(index))

    rows, columns, values = [], [], []

    def stamp(row, column, value):
        if row is not None and column is not None:
            rows.append(row)
            columns.append(column)
            values.append(value)

    def conductance(first, second, siemens):
        a, b = node(first), node(second)
        stamp(a, a, siemens)
        stamp(b, b, siemens)
        stamp(a, b, -siemens)
        stamp(b, a, -siemens)

    for first, second, ohms in resistors:
        conductance(first, second, 1 / ohms)
    for other in devices:
        if other.model != "npn13g2" or other.name == device.name:
            continue
        collector, inner, emitter = (node(other.terminals[role]) for role in ("c", "b", "e"))
        try:
            gm = max(table[probe(other.name, "ic")], 0.0) / thermal
            gpi = max(table[probe(other.name, "ib")], 0.0) / thermal
        except KeyError:
            raise ValueError(f"{other.name}: no collector or base current saved") from None
        conductance(other.terminals["b"], other.terminals["e"], gpi)
        # gm (vb - ve) leaves the collector and enters the emitter
        for row, sign in ((collector, 1), (emitter, -1)):
            stamp(row, inner, sign * gm)
            stamp(row, emitter, -sign * gm)

    start = node(base)
    size = len(index)
    for position in range(size):
        stamp(position, position, LEAK)
    matrix = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsc()
    current = np.zeros(size)
    current[start] = 1.0
    ohms = float(spsolve(matrix, current)[start])
    if not math.isfinite(ohms) or ohms <= 0:
        raise ValueError(f"{device.name}: base network gives {ohms} ohm")
    return ohms


TAP = 15
# powered up and clocked with the driver idle, as the bring-up holds it, then active from RELEASE on.
# The duty detector charges from zero for several ns after power-up, and comp0's tail read on that
# rising level showed a Vbc that the settled lane never has; the comparator bench checks its tail at
# the detector's settled level with the top tap code.
RELEASE = 6e-9
ACTIVE = 3.5e-9
READS = {"idle": RELEASE, "active": RELEASE + ACTIVE}
MARK = "limits_printed"
# every node is written on this grid only, interpolated, to keep the file small
GRID = 0.5e-9
# The reads are node voltages at two instants, so the 3 ps largest step it ran at is not needed.
# At 8 ps every worst stress stays within 3 mV of it at every corner and at 2.625 V and 105 C, for
# half the CPU; at 10 ps and above the power-up stops on a time step too small in comp1.
STEP = "8p"


def top_lines(corner, channel):
    codes = deck.Codes(tap=TAP)
    lines = [f"hoaser device limits, driver idle then active, at {corner.name}"]
    lines += deck.includes(corner, channel)
    lines += deck.supplies()
    lines += deck.clock_source(corner)
    lines += deck.code_sources(corner, codes, release_at=RELEASE)
    lines += deck.static_words()
    lines += deck.lane_instance()
    lines += deck.channel_instance()
    lines += deck.quiet_aggressors()
    lines += deck.far_ends()
    return lines


def settle_deck(corner, channel):
    lines = top_lines(corner, channel)
    lane = "\n".join(deck.lane_instance())
    devices = flatten(corner.cell_text(), lane)
    resistors = resistances(corner.cell_text(), lane)
    lines += deck.initial_conditions(corner, "\n".join(lines))
    currents = [f"save {probe(device.name, 'ic')} {probe(device.name, 'ib')}"
                for device in devices if device.model == "npn13g2"]
    # Each print searches the current plot first, which costs 9 ms in the lane's, so the resistor
    # values are printed from the small plot of constants. A pause in the run to print the
    # currents instead of saving them changed its steps and spent 10 CPU s outside the transient.
    ohms = [f"print @n.{name}.nr1[r_ac]" for name, *_ in resistors]
    lines += [f".options {deck.DATA_OPTIONS} {deck.MINBREAK} interp",
              ".control", "set wr_vecnames", "set wr_singlescale", "save all", *currents,
              f"tran {GRID:.4e} {READS['active']:.4e} {RELEASE - GRID:.4e} {STEP} uic",
              "wrdata nodes.txt all", "setplot const", f"echo {MARK}", *ohms, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_printed(log):
    """Values that the deck printed after its mark."""
    values, marked = {}, False
    for line in log.splitlines():
        if line.strip() == MARK:
            if marked:
                raise ValueError("the print mark appears twice")
            marked = True
            continue
        match = re.match(r"^(@\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            if not marked:
                raise ValueError(f"value printed before the mark: {line!r}")
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise ValueError(f"unreadable value {line!r}") from None
    if not marked:
        raise ValueError("no values printed after the run")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoaser.limits")
    parser.add_argument("--cells", help="cell netlist in place of $SIGNOFF_NETLIST")
    args = parser.parse_args(argv)
    corner = deck.Corner.from_environment(args.cells)
    corner.folder.mkdir(parents=True, exist_ok=True)

    from hoaser import channel as channel_model
    channel = channel_model.build(corner.folder / "channel.spice")
    lane = "\n".join(deck.lane_instance())
    devices = flatten(corner.cell_text(), lane)
    resistors = resistances(corner.cell_text(), lane)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spice.run(settle_deck(corner, channel), corner.folder, "settle")
    print(f"limits_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.4g}")

    tables = dict(zip(READS, read_rows(corner.folder / "nodes.txt", READS.values())))
    found = []
    for state, table in tables.items():
        print(f"* driver {state} at {READS[state] * 1e9:.1f} ns: txp {table['txp']:.3f} V, txn {table['txn']:.3f} V")
        for stress in stresses(devices, table) + densities(devices, table):
            found.append(Stress(f"{stress.device} ({state})", stress.quantity, stress.value, stress.limit))

    # idle must have taken both pads to vdd
    idle = tables["idle"]
    if max(abs(idle["txp"] - corner.vdd), abs(idle["txn"] - corner.vdd)) > IDLE_PAD_TOLERANCE:
        raise SystemExit(f"limits: the idle driver left the pads at {idle['txp']:.3f} and {idle['txn']:.3f} V")

    for quantity, label in (("vce", "vce_max_v"), ("vbc", "vbc_max_v"), ("veb", "veb_max_v"), ("lv", "lv_max_v")):
        stress = worst(found, quantity)
        print(f"* worst {quantity}: {stress.device} {stress.value:.3f} V", flush=True)
        print(f"{label} = {stress.value:.4g}")
    stress = worst(found, "ic")
    print(f"* worst collector current: {stress.device} {stress.value * 1e3:.3f} mA an emitter unit")
    print(f"ic_unit_max_ma = {stress.value * 1e3:.4g}")

    # devices over the minimum BVCEO, with what their base sees
    wires = resistor_values(read_printed(log), resistors) + top_resistors("\n".join(top_lines(corner, channel)))
    held = held_nodes("\n".join(top_lines(corner, channel)))
    by_name = {device.name: device for device in devices}
    over = sorted((stress for stress in found if stress.quantity == "vce" and stress.value > BVCEO_MIN),
                  key=lambda item: item.device)
    for stress in over:
        name, state = stress.device.rsplit(" (", 1)
        table = tables[state.rstrip(")")]
        ohms = base_resistance(by_name[name], devices, wires, held, table, corner.temp)
        print(f"* vce over {BVCEO_MIN} V: {stress.device} {stress.value:.3f} V, base sees {ohms:.4g} ohm,"
              f" ic {table[probe(name, 'ic')] * 1e3:.3f} mA, ib {table[probe(name, 'ib')] * 1e6:.3f} uA")
    print(f"vce_over_bvceo_min = {len(over)}")

    exceeded = sorted((stress for stress in found if stress.exceeded), key=lambda item: item.device)
    for stress in exceeded:
        scale, unit = (1e3, "mA") if stress.quantity == "ic" else (1, "V")
        print(f"* over the limit: {stress.device} {stress.quantity} {stress.value * scale:.3f} {unit}"
              f" > {stress.limit * scale:g} {unit}")
    print(f"limit_violations = {sum(stress.quantity in ('vce', 'vbc', 'lv') for stress in exceeded)}")
    print(f"devices_checked = {len(found)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as exc:
        sys.exit(f"limits: {exc}")
