"""Nets of a hierarchical SPICE netlist that KLU cannot take an initial condition on."""

# The kit's resistors are r3_cmc devices, whose terminals fold into their internal nodes, so a net
# that only resistor terminals touch has no diagonal entry under KLU and ".ic" on it stops ngspice
# with "The needed element doesn't exist in the matrix".
RESISTORS = {"rppd", "rsil", "rhigh"}
TWO_TERMINALS = set("rclvidbfh")
FOUR_TERMINALS = set("megs")


class NetlistError(Exception):
    pass


def statements(text):
    """Lower-case statements with continuations joined and comments left out."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits(texts):
    """Name to (ports, body statements) of every .subckt in texts."""
    found, current = {}, None
    for text in texts:
        for line in statements(text):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise NetlistError(f"subcircuit {current} has no .ends")
                current = words[1]
                found[current] = ([word for word in words[2:] if "=" not in word and word != "params:"], [])
            elif words[0] == ".ends":
                if current is None:
                    raise NetlistError(".ends outside a subcircuit")
                current = None
            elif current is not None:
                found[current][1].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def instance_terminals(words):
    """(terminal nets, model) of one device statement."""
    kind = words[0][0]
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word and word != "params:"]
        if len(plain) < 2:
            raise NetlistError(f"instance {words[0]} has no subcircuit")
        return plain[:-1], plain[-1]
    if kind in TWO_TERMINALS:
        return words[1:3], None
    if kind in FOUR_TERMINALS:
        return words[1:5], None
    if kind == "q":
        return words[1:4], None
    return [], None


def resistor_only_nets(texts, top, prefix):
    """Flat names of the nets inside instance PREFIX of subcircuit TOP that only kit resistors touch."""
    cells = subcircuits(texts)
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    touched = {}

    def walk(name, path, outer):
        ports, body = cells[name]
        if len(ports) != len(outer):
            raise NetlistError(f"{path or name}: {len(outer)} nets for {len(ports)} ports")
        mapping = dict(zip(ports, outer))

        def flat(net):
            if net == "0" or net == "gnd":
                return "0"
            return mapping.get(net) or f"{path}.{net}"

        for line in body:
            words = line.split()
            if words[0].startswith("."):
                continue
            terminals, model = instance_terminals(words)
            if model in cells:
                walk(model, f"{path}.{words[0]}", [flat(net) for net in terminals])
                continue
            kind = "resistor" if model in RESISTORS else "other"
            for position, net in enumerate(terminals):
                if kind == "resistor" and position >= 2:
                    touched.setdefault(flat(net), set()).add("other")
                else:
                    touched.setdefault(flat(net), set()).add(kind)

    walk(top, prefix, [f"{prefix}.port{index}" for index in range(len(cells[top][0]))])
    return {net for net, kinds in touched.items() if kinds == {"resistor"} and not net.startswith(f"{prefix}.port")}
