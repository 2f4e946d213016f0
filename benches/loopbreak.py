"""loopbreak: a loop inside a cell cut open by nets

Rewrites a cell's subcircuit so that one feedback path is cut open.

A loop inside a cell passes through no port, and an extracted cell's devices are renamed while
its labelled nets keep their schematic names. So the break is found by nets alone: the devices
inside the cell whose terminals join the loop net (the driving side, which stays with the loop)
and the far net (across the feedback element) are moved off the loop net onto a new net
LOOP_brk. The expected devices are counted by kind (resistor, diode, bjt, mos); any other count,
or any other kind of device across the same two nets, is an error. Capacitors across the same
two nets are part of the same feedback path and move with it, uncounted. Net pieces of an RC
extraction (NET__n) count as their net.

The broken cell becomes CELL_brk with the break's nets as extra ports; its instances in the
parent (rx_open) are rewired to it, each instance's nets brought out as ports of PARENT_brk.
"""
import re
from collections import Counter


class LoopBreakError(Exception):
    """The break can't be placed as asked: no, or more than one, device where one is expected."""


RESISTORS = ("rppd", "rsil", "rhigh")
DIODES = ("schottky", "dio", "dantenna", "dpantenna")


def logical_lines(text):
    """SPICE lines with continuations joined and inline comments ($ or ;) dropped."""
    text = re.sub(r"\n\+", " ", text)
    out = []
    for raw in text.split("\n"):
        line = re.sub(r"\s+[;$].*", "", raw).strip()
        if line and line[0] != "*":
            out.append(line)
    return out


def find_subckt(lines, name):
    """(header words, body lines) of .subckt name; LoopBreakError when it is missing or twice."""
    starts = [k for k, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name.lower()]
    if len(starts) != 1:
        raise LoopBreakError(f"subckt {name}: found {len(starts)} definitions, expected 1")
    k = starts[0]
    end = next((j for j in range(k + 1, len(lines)) if lines[j].split()[0].lower() == ".ends"), None)
    if end is None:
        raise LoopBreakError(f"subckt {name} has no .ends")
    return lines[k].split(), lines[k + 1:end]


def ports_of(header):
    return [w for w in header[2:] if "=" not in w and w.lower() != "params:"]


def device(words):
    """(kind, terminal indices into words) of one instance line; kind 'other' for sources,
    controls and anything that is not a circuit device."""
    head = words[0][0].lower()
    args = [k for k in range(1, len(words)) if "=" not in words[k]]
    if head == "x":
        model = words[args[-1]].lower()
        terms = args[:-1]
        if model.startswith(RESISTORS):
            return "resistor", terms
        if model.startswith(DIODES):
            return "diode", terms
        if model.startswith(("npn", "pnp")):
            return "bjt", terms
        if model.startswith("cap_") or "cap" in model:
            return "capacitor", terms
        if model.startswith(("sg13_lv_", "sg13_hv_")):
            return "mos", terms
        return "other", terms
    if head == "r":
        return "resistor", args[:2]
    if head == "c":
        return "capacitor", args[:2]
    if head == "d":
        return "diode", args[:2]
    if head == "q":
        return "bjt", args[:-1][:4]
    if head == "m":
        return "mos", args[:4]
    return "other", args[:2]


def base(net):
    """The net a terminal belongs to: an RC extraction's piece NET__n counts as NET."""
    return net.lower().split("__")[0]


def place_break(body, loop, far, expect):
    """Move the devices across (loop, far) off loop onto loop_brk.

    body: the cell's instance lines; expect: {kind: count} of the devices that make the
    feedback element (e.g. {"resistor": 1}). Returns (new body, loop terminal, new net, names of
    the moved devices)."""
    found, caps = [], []
    for k, line in enumerate(body):
        words = line.split()
        if words[0].startswith("."):
            continue
        kind, terms = device(words)
        nets = {base(words[t]) for t in terms}
        if loop.lower() in nets and far.lower() in nets:
            (caps if kind == "capacitor" else found).append((k, kind))
    counted = Counter(kind for _, kind in found)
    if counted != Counter(expect):
        names = [body[k].split()[0] for k, _ in found]
        raise LoopBreakError(
            f"break {loop}-{far}: found {dict(counted) or 'no device'} ({', '.join(names) or '-'}), "
            f"expected exactly {dict(expect)}")
    new = f"{loop.lower()}_brk"
    used = {base(w) for line in body for w in line.split()[1:]}
    if new in used:
        raise LoopBreakError(f"break {loop}-{far}: the cell already has a net {new}")
    body = list(body)
    loop_terms, moved = set(), []
    for k, _ in found + caps:
        words = body[k].split()
        _, terms = device(words)
        at = [t for t in terms if base(words[t]) == loop.lower()]
        if len(at) != 1:
            raise LoopBreakError(f"break {loop}-{far}: {words[0]} has {len(at)} terminals on {loop}")
        loop_terms.add(words[at[0]])
        words[at[0]] = new
        body[k] = " ".join(words)
        moved.append(words[0])
    if len(loop_terms) != 1:
        raise LoopBreakError(f"break {loop}-{far}: the devices sit on different pieces {sorted(loop_terms)}")
    return body, loop_terms.pop(), new, moved


def break_cell(text, cell, breaks):
    """CELL_brk: cell with every break of breaks = [(loop, far, expect)] placed.

    Returns (subckt text, [(loop terminal, new net, moved devices)], extra ports): the extra ports
    are each break's new net, and its loop terminal unless that is already a port."""
    header, body = find_subckt(logical_lines(text), cell)
    ports = ports_of(header)
    placed = []
    for loop, far, expect in breaks:
        body, term, new, moved = place_break(body, loop, far, expect)
        placed.append((term, new, moved))
    low = [p.lower() for p in ports]
    extra = []
    for term, new, _ in placed:
        extra += ([] if term.lower() in low or term in extra else [term]) + [new]
    params = [w for w in header[2:] if w not in ports]
    head = " ".join([".subckt", f"{cell}_brk", *ports, *extra, *params])
    return "\n".join([head, *body, f".ends {cell}_brk"]) + "\n", placed, extra


def rewire_parent(text, parent, cell, extra, cell_ports, expose=()):
    """PARENT_brk: parent with every instance of cell replaced by CELL_brk, each instance's extra
    nets named INST_NET and brought out as ports, with the parent's nets on the cell's ports
    listed in expose (a break's driving side that is a port of the cell).

    Returns (subckt text, {instance: {cell-level net: parent-level net}}, new ports in order)."""
    header, body = find_subckt(logical_lines(text), parent)
    ports = ports_of(header)
    low_ports = [p.lower() for p in cell_ports]
    new_body, nets, out = [], {}, []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        args = [k for k in range(1, len(words)) if "=" not in words[k]]
        if kind != "x" or words[args[-1]].lower() != cell.lower():
            new_body.append(line)
            continue
        inst = words[0].lower()
        conn = dict(zip(low_ports, [words[k] for k in args[:-1]]))
        mine = {}
        for net in extra:
            mine[net.lower()] = conn.get(net.lower(), f"{inst}_{net}".lower())
        nets[inst] = {**{p: conn[p] for p in low_ports if p in conn}, **mine}
        for net in [*mine.values(), *[conn[p.lower()] for p in expose if p.lower() in conn]]:
            if net not in out:
                out.append(net)
        model = args[-1]
        words[model] = f"{cell}_brk"
        words[model:model] = list(mine.values())
        new_body.append(" ".join(words))
    if not nets:
        raise LoopBreakError(f"{parent} has no instance of {cell}")
    out = [n for n in out if n.lower() not in [p.lower() for p in ports]]
    head = " ".join([".subckt", f"{parent}_brk", *ports, *out])
    return "\n".join([head, *new_body, f".ends {parent}_brk"]) + "\n", nets, out
