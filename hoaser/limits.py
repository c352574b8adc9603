import argparse
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from hoaser import deck, netlist, spice

VCE_MAX = 1.6
VBC_MAX = 0.3
LV_MAX = 1.32
# both pads within this of vdd once the driver idles
IDLE_PAD_TOLERANCE = 0.02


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


def read_rows(path, times):
    """Node voltages at the last point at or before each time, from an ngspice wrdata file with a name row."""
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


TAP = 15
# powered up and clocked with the driver idle, as the bring-up holds it, then active from RELEASE on.
# The duty detector charges from zero for several ns after power-up, and comp0's tail read on that
# rising level showed a Vbc that the settled lane never has; the comparator bench checks its tail at
# the detector's settled level with the top tap code.
RELEASE = 6e-9
ACTIVE = 3.5e-9
READS = {"idle": RELEASE, "active": RELEASE + ACTIVE}
# every node is written on this grid only, interpolated, to keep the file small
GRID = 0.5e-9
# The reads are node voltages at two instants, so the 3 ps largest step it ran at is not needed.
# At 8 ps every worst stress stays within 3 mV of it at every corner and at 2.625 V and 105 C, for
# half the CPU; at 10 ps and above the power-up stops on a time step too small in comp1.
STEP = "8p"


def settle_deck(corner, channel):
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
    lines += deck.initial_conditions(corner, "\n".join(lines))
    stop = READS["active"]
    lines += [f".options {deck.DATA_OPTIONS} {deck.MINBREAK} interp",
              ".control", "set wr_vecnames", "set wr_singlescale",
              f"tran {GRID:.4e} {stop:.4e} {RELEASE - GRID:.4e} {STEP} uic",
              "wrdata nodes.txt all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoaser.limits")
    parser.add_argument("--cells", help="cell netlist in place of $SIGNOFF_NETLIST")
    args = parser.parse_args(argv)
    corner = deck.Corner.from_environment(args.cells)
    corner.folder.mkdir(parents=True, exist_ok=True)

    from hoaser import channel as channel_model
    channel = channel_model.build(corner.folder / "channel.spice")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(settle_deck(corner, channel), corner.folder, "settle")
    print(f"limits_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.4g}")

    devices = flatten(corner.cell_text(), "\n".join(deck.lane_instance()))
    tables = dict(zip(READS, read_rows(corner.folder / "nodes.txt", READS.values())))
    found = []
    for state, volts in tables.items():
        print(f"* driver {state} at {READS[state] * 1e9:.1f} ns: txp {volts['txp']:.3f} V, txn {volts['txn']:.3f} V")
        for stress in stresses(devices, volts):
            found.append(Stress(f"{stress.device} ({state})", stress.quantity, stress.volts, stress.limit))

    # idle must have taken both pads to vdd
    idle = tables["idle"]
    if max(abs(idle["txp"] - corner.vdd), abs(idle["txn"] - corner.vdd)) > IDLE_PAD_TOLERANCE:
        raise SystemExit(f"limits: the idle driver left the pads at {idle['txp']:.3f} and {idle['txn']:.3f} V")

    for quantity, label in (("vce", "vce_max_v"), ("vbc", "vbc_max_v"), ("lv", "lv_max_v")):
        stress = worst(found, quantity)
        print(f"* worst {quantity}: {stress.device} {stress.volts:.3f} V", flush=True)
        print(f"{label} = {stress.volts:.4g}")
    exceeded = sorted((stress for stress in found if stress.exceeded), key=lambda item: item.device)
    for stress in exceeded:
        print(f"* over the limit: {stress.device} {stress.quantity} {stress.volts:.3f} V > {stress.limit} V")
    print(f"limit_violations = {len(exceeded)}")
    print(f"devices_checked = {len(found)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as exc:
        sys.exit(f"limits: {exc}")
