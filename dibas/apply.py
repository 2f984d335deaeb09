"""dibas apply: write a sizing file's sizes into the instance attributes of an xschem schematic.

An xschem .sch is text; an instance is a line `C {symbol} x y rot flip {attributes}` whose
attribute block holds `name=Q1 ... Nx=4`. Only the attributes named in the sizing file's
[instances] table are rewritten, after the instance's symbol has been matched against the
device that the sizing file gives it; everything else in the file stays byte for byte.
"""

import re
from pathlib import Path

from dibas.sizing import SizingError, cell_of, load_sizes, spice_value

_INSTANCE = re.compile(r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{", re.M)
_ATTR = re.compile(r'(?<![^\s{])(\w+)=("(?:[^"\\]|\\.)*"|[^\s}]+)')


def _block_end(text, start):
    """Index of the brace that closes the attribute block opened just before start."""
    i = start
    while i < len(text):
        if text[i] == "\\":
            i += 2
            continue
        if text[i] == "}":
            return i
        i += 1
    raise SizingError("apply: an instance's attribute block is not closed")


def _set_attr(block, attr, value):
    found = [m for m in _ATTR.finditer(block) if m.group(1) == attr]
    if len(found) > 1:
        raise SizingError(f"apply: attribute {attr} given twice in {{{block}}}")
    if not found:
        return f"{block} {attr}={value}"
    m = found[0]
    return block[:m.start(2)] + value + block[m.end(2):]


def apply_text(text, sizes):
    """Return text with every sized instance's attributes set; refuse an instance not found."""
    todo = dict(sizes["instances"])
    out, pos = [], 0
    for m in _INSTANCE.finditer(text):
        end = _block_end(text, m.end())
        block = text[m.end():end]
        if re.search(r"\n[A-Za-z] \{", block):  # ran into the next record: brace missing
            raise SizingError(f"apply: an attribute block is not closed: {{{block[:60]}")
        names = [a.group(2) for a in _ATTR.finditer(block) if a.group(1) == "name"]
        if len(names) == 1 and names[0] in todo:
            row = dict(todo.pop(names[0]))
            device = row.pop("device")
            symbol = m.group(1)
            if Path(symbol).stem != device:
                raise SizingError(f"apply: {names[0]} is {device} in the sizing file but "
                                  f"{symbol} in the schematic")
            for attr, key in row.items():
                block = _set_attr(block, attr, spice_value(key, sizes[key]))
        out.append(text[pos:m.end()] + block)
        pos = end
    out.append(text[pos:])
    if todo:
        raise SizingError(f"apply: instances not found in the schematic: {', '.join(sorted(todo))}")
    return "".join(out)


def apply(sizing, schematic=None, out=None):
    """Write the sizes of `sizing` into the schematic (default xschem/CELL.sch) or into `out`."""
    sizes = load_sizes(sizing)
    src = Path(schematic or Path("xschem") / f"{cell_of(sizing)}.sch")
    if not src.is_file():
        raise SizingError(f"apply: schematic {src} not found")
    dst = Path(out) if out else src
    new = apply_text(src.read_text(), sizes)
    if not dst.is_file() or dst.read_text() != new:
        dst.parent.mkdir(parents=True, exist_ok=True)
        dst.write_text(new)
    return dst
