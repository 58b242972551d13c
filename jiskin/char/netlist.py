from pathlib import Path

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


class NetlistError(RuntimeError):
    pass


def ports(netlist: Path, cell: str) -> list[str]:
    """Port order of the cell's .subckt line, continuation lines included."""
    if not netlist.is_file():
        raise NetlistError(f"netlist of {cell} missing: {netlist} (run 'signoff extract' first)")
    lines = netlist.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            names = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                names += more[1:].split()
            return [name for name in names if "=" not in name]
    raise NetlistError(f"no .subckt {cell} in {netlist}")


def pin_nodes(netlist: Path, cell: str, signals: dict) -> str:
    """Nodes for the instance line: supplies to the rails, signals as given."""
    nodes = []
    for port in ports(netlist, cell):
        if port in SUPPLIES:
            nodes.append(SUPPLIES[port])
        elif port in signals:
            nodes.append(signals[port])
        else:
            raise NetlistError(f"port {port} of {cell} has no node in the deck")
    return " ".join(nodes)
