class NetlistError(ValueError):
    pass


def subckt_text(netlist_text, name, source="netlist"):
    """The lines of .subckt NAME up to its .ends, as they stand."""
    lines = netlist_text.splitlines()
    blocks = []
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if start is not None:
                raise NetlistError(f"{source}:{number + 1}: .subckt {name} opens inside itself")
            start = number
        elif head == ".ends" and start is not None:
            blocks.append("\n".join(lines[start:number + 1]) + "\n")
            start = None
    if start is not None:
        raise NetlistError(f"{source}:{start + 1}: .subckt {name} has no .ends")
    if not blocks:
        raise NetlistError(f"{source}: no subcircuit {name}")
    if len(blocks) > 1:
        raise NetlistError(f"{source}: subcircuit {name} is defined {len(blocks)} times")
    return blocks[0]
