import re
from dataclasses import dataclass, field

KIT_DEVICES = {"npn13g2": ("c", "b", "e", "bn"),
               "sg13_lv_nmos": ("d", "g", "s", "b"),
               "sg13_lv_pmos": ("d", "g", "s", "b")}
PASSIVE = {"rppd", "rsil", "rhigh", "cap_cmim", "cparasitic", "diodevdd_2kv", "diodevss_2kv"}
GROUNDS = {"0", "gnd!"}


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict
    params: dict = field(default_factory=dict)
    # m of every enclosing instance, outermost first, as written
    outer_m: tuple = ()


def statements(text):
    """Netlist lines with continuations joined, comments dropped, lower case."""
    joined = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"continuation without a statement: {raw!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in joined]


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


def instances(text, top, passives=False):
    """Every subcircuit instance below the top-level lines, with its pins as ngspice names the nets.

    Passive kit devices are left out unless asked for, and then have their pins numbered from 1.
    """
    cells = subcircuits(statements(text))
    found = []

    def walk(words, prefix, nets, outer=()):
        name = words[0]
        nodes = [word for word in words[1:] if "=" not in word]
        if not nodes:
            raise ValueError(f"instance {name} has no cell")
        cell, pins = nodes[-1], nodes[:-1]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        path = prefix + name
        if cell in KIT_DEVICES:
            roles = KIT_DEVICES[cell]
            if len(pins) != len(roles):
                raise ValueError(f"{path}: {cell} needs {len(roles)} pins, has {len(pins)}")
            found.append(Instance(path, cell, {role: nets(pin) for role, pin in zip(roles, pins)},
                                  params, outer))
            return
        if cell in PASSIVE:
            if passives:
                found.append(Instance(path, cell, {str(index): nets(pin) for index, pin in enumerate(pins, 1)},
                                      params, outer))
            return
        if cell not in cells:
            raise ValueError(f"{path}: cell {cell} is neither defined nor a kit device")
        ports, body = cells[cell]
        if len(ports) != len(pins):
            raise ValueError(f"{path}: {cell} has {len(ports)} ports, given {len(pins)}")
        mapping = {port: nets(pin) for port, pin in zip(ports, pins)}
        found.append(Instance(path, cell, mapping, params, outer))
        inside = outer + ((params["m"],) if "m" in params else ())

        def inner(net):
            if net in GROUNDS:
                return "0"
            return mapping.get(net, f"{path}.{net}")

        for line in body:
            if line[0].startswith("x"):
                walk(line, path + ".", inner, inside)

    def top_net(net):
        return "0" if net in GROUNDS else net

    for line in statements(top):
        if line.startswith("x"):
            walk(line.split(), "", top_net)
    return found
