# Subcircuit ports of the sign-off netlist, and instances wired by port name


class NetlistError(ValueError):
    """A cell or a port that the netlist does not have."""


def subckt_ports(text, cell):
    """Port names of .subckt cell in a netlist, continuation lines included."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [p.lower() for p in ports if "=" not in p]
    raise NetlistError(f"cell {cell} is not in the netlist")


def instance(name, cell, nets, ports):
    """An instance line with each port on nets[port] (or the port's own name)."""
    missing = [p for p in ports if p not in nets]
    if missing:
        raise NetlistError(f"{cell}: no net for port(s) {', '.join(missing)}")
    return f"{name} {' '.join(nets[p] for p in ports)} {cell}"
