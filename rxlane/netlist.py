"""Subcircuit nets of a flat netlist text, for probes and start states."""
import re


class NetlistError(ValueError):
    pass


def subcircuits(text):
    """{name: (ports, [element lines])} of every .subckt in the text, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current][1].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} is never closed")
    return found


def _nodes(words, table):
    """The nets of one element line (instances by their subcircuit's port count)."""
    kind = words[0][0].lower()
    plain = [word for word in words[1:] if "=" not in word]
    if kind == "x":
        model = plain[-1].lower()
        if model in table:
            return plain[:len(table[model][0])]
        return plain[:-1]
    if kind in "rcldv":
        return plain[:2]
    if kind == "q":
        return plain[:3]
    if kind == "m":
        return plain[:4]
    return []


def internal_nets(text, cell, skip=("gnd", "0")):
    """Nets of a cell that are not its ports, with the nets of its own subcircuits below it
    (as INSTANCE.NET), leaving out the kit's device subcircuits."""
    table = subcircuits(text)
    cell = cell.lower()
    if cell not in table:
        raise NetlistError(f"no subcircuit {cell}")
    ports, lines = table[cell]
    nets = []
    for words in lines:
        for net in _nodes(words, table):
            net = net.lower()
            if net not in ports and net not in skip and net not in nets:
                nets.append(net)
        plain = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "x" and plain and plain[-1].lower() in table:
            nets += [f"{words[0].lower()}.{net}" for net in internal_nets(text, plain[-1])]
    return nets


def mim_plates(text, cell, prefix="", ports=None):
    """(inner node, net of its PLUS terminal) for every cap_cmim below a cell. The kit's
    cap_cmim puts 55 mohm in series with its plate, so a start from .ic values must set that
    inner node too, or the capacitor starts discharged. ports maps the cell's ports to the
    nets they meet above (by default their own names)."""
    table = subcircuits(text)
    own_ports, lines = table[cell.lower()]
    ports = ports if ports is not None else {port: port for port in own_ports}

    def resolve(net):
        net = net.lower()
        return ports[net] if net in ports else f"{prefix}{net}"

    found = []
    for words in lines:
        if words[0][0].lower() != "x":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        model, name = plain[-1].lower(), f"{prefix}{words[0].lower()}"
        if model == "cap_cmim":
            found.append((f"{name}.1", resolve(plain[0])))
        elif model in table:
            child = dict(zip(table[model][0], map(resolve, plain[:len(table[model][0])])))
            found += mim_plates(text, model, f"{name}.", child)
    return found
