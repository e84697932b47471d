import re
from pathlib import Path

BLOCK = "vco_core"
CELLS = {"v2i", "ring_bias", "swing_replica", "ecl_stage"}
LEVEL = Path(__file__).resolve().parents[1] / "spice" / "vco_core.spice"


class DrawnError(RuntimeError):
    """A netlist whose vco_core cannot be told, or a name that has no counterpart in it."""


def logical_lines(text):
    """The netlist's lines with continuations joined and comments left out, each with its line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not lines:
                raise DrawnError(f"line {number}: continuation without a line to continue")
            lines[-1][1].extend(([words[0][1:]] if len(words[0]) > 1 else []) + words[1:])
            continue
        lines.append((number, words))
    return lines


def cell_instances(level=LEVEL):
    """Instance names of the cells in the block's hierarchical level, in lower case."""
    try:
        text = Path(level).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DrawnError(f"{level}: cannot be read ({error})") from None
    found, inside = set(), False
    for _, words in logical_lines(text):
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == BLOCK
        elif head.startswith(".ends"):
            inside = False
        elif inside and head[0] == "x" and words[-1].lower() in CELLS:
            found.add(head)
    if not found:
        raise DrawnError(f"{level}: no cell of {BLOCK}")
    return found


def flat_vco_core(netlist):
    """Whether the netlist holds vco_core as one flat extracted subcircuit, without its cells.

    A netlist that holds the four cells and leaves vco_core to the bench's own level, or holds
    vco_core with its cells, is hierarchical. One that cannot be read, has an unclosed or nested
    subcircuit, or holds neither vco_core nor its cells is refused.
    """
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DrawnError(f"{netlist}: cannot be read ({error})") from None
    inside, block, cells = None, None, set()
    for number, words in logical_lines(text):
        head = words[0].lower()
        if head == ".subckt":
            if inside is not None:
                raise DrawnError(f"{netlist}:{number}: .subckt inside subcircuit {inside}")
            if len(words) < 2:
                raise DrawnError(f"{netlist}:{number}: .subckt without a name")
            inside = words[1].lower()
            if inside == BLOCK:
                if block is not None:
                    raise DrawnError(f"{netlist}:{number}: {BLOCK} defined twice")
                block = []
            elif inside in CELLS:
                cells.add(inside)
        elif head.startswith(".ends"):
            if inside is None:
                raise DrawnError(f"{netlist}:{number}: .ends without .subckt")
            inside = None
        elif inside == BLOCK and head[0] not in ".":
            block.append(words)
    if inside is not None:
        raise DrawnError(f"{netlist}: subcircuit {inside} has no .ends")
    if block is None:
        if cells == CELLS:
            return False
        missing = ", ".join(sorted(CELLS - cells))
        raise DrawnError(f"{netlist}: holds neither {BLOCK} nor all of its cells ({missing} missing)")
    if not block:
        raise DrawnError(f"{netlist}: {BLOCK} holds no device")
    models = {next((word.lower() for word in reversed(words[1:]) if "=" not in word), "")
              for words in block if words[0][0].lower() == "x"}
    return not models & CELLS


class Names:
    """Names inside vco_core as a netlist gives them, with the block placed at instance path block.

    On the flat extracted block a cell's net or device joins the cell's instance with an
    underscore (xvco.xv2i.x is xvco.xv2i_x, xvco.xstage1.xq1 is xvco.xstage1_xq1) and the kit
    devices keep their own inner nodes (xvco.xstage1_xq1.t). Only the bench's own names pass
    through here, and a name that is already flat, or a renumbered device's node (xvco.x9.dt), is
    left as it is.
    """

    def __init__(self, netlist, block="xvco", level=LEVEL):
        self.flat = flat_vco_core(netlist)
        self.block = block.lower()
        below = re.escape(self.block) + r"\.(" + "|".join(sorted(cell_instances(level), key=len, reverse=True)) + r")\."
        self.pattern = re.compile(r"(?<![\w.#])" + below + r"(\w)", re.IGNORECASE)
        self.device = re.compile(r"(?<![\w#])" + below, re.IGNORECASE)

    def net(self, name):
        """A net or node name, such as xvco.xv2i.x or xpll.xvco.xstage3.tail."""
        return self.text(name)

    def text(self, text):
        """Every name below a cell of the block in a deck's line, a .nodeset or a probe."""
        if not self.flat:
            return text
        return self.pattern.sub(lambda match: f"{self.block}.{match.group(1)}_{match.group(2)}", text)

    def prefix(self, prefix):
        """A prefix of names below the block, such as xvco.xv2i. for the V2I's nets."""
        return self.text(prefix + "n")[:-1] if prefix.endswith(".") else self.text(prefix)

    def group(self, group):
        """A noise group, a part of ngspice's device names such as .xvco.xv2i.

        The flat block renumbers every MOS, resistor and capacitor (X0, X1, ...), and only the
        HBTs keep their cell in their name, so a group of a cell inside the block has no
        counterpart there and is refused.
        """
        inside = self.device.search(group)
        if self.flat and inside:
            raise DrawnError(f"noise group {group.strip('.')} cannot be taken on the flat {BLOCK}: its MOS"
                             f" and resistors are renumbered X0, X1, ... and only its HBTs keep the cell's name")
        return group

    def groups(self, groups):
        return tuple(self.group(group) for group in groups)
