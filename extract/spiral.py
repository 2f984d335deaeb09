"""The netlist that a spiral cell signs off on (its `extracted`): Magic's extraction of the core,
with the spiral and its leads put back from the inductor model.

Magic reads a spiral as a wire between its pins, so the cell is extracted without it: signoff
extract matches and extracts CELL_core (the leads, the shield and its tie; layout/spiral.py
core=True), and this script wraps that netlist in the cell's subcircuit. The sizing file's
`kind` chooses the coil:

  inductor2 (spiral_la)
    LA --[ XL1 inductor2, with both leads' L and R ]-- LB
    LA --| C_winding |-- LB
    LA --| C_ox/2 |--[ R_shield ]-- VSS, and the same at LB
  inductor3 (spiral_diff), pins in the kit symbol's order LA LC LB
    XL1 inductor3 from LA through the tap LC to LB, with the leads of LA and LB (l_lead,
    r_lead) and of LC (l_tap, r_tap)
    LA --| C_winding |-- LB
    LA --| C_ox/4 |--[ R_shield ]-- VSS, the same at LB, and LC --| C_ox/2 |--[ R_shield ]-- VSS
  and in both, Magic's capacitances of the core (the leads over the substrate, the tie) as
  extracted.

The leads' L and R (DR13) come from the filament solve of the coil with and without the metal
that the built GDS holds outside the marker, at 24 GHz: dibas.coils.model.lead() for inductor2,
dibas.coils.tapped.leads() for inductor3. They go into XL1 as parameters, so the leads' R
follows the metal's corner and temperature with the branch. The leads' capacitance is not
added, because Magic's extraction of the core already holds it. C_winding, C_ox and R_shield
come from dibas.coils.model.model() or dibas.coils.tapped.coil() and are placed at the pins
(the leads' 20 um of series L and R sit between them and the marker's edge). XL1's branch is
in models/inductors.spice (`dibas inductors`), which the configuration's [spice] include names.
The subcircuit holds the same capacitors for schematic-level runs, so XL1 turns its own off
(caps=0) and pex counts the plain ones here; a model whose subcircuit holds capacitors without
that switch stops the script, as they would count twice.

signoff's pex takes resistors (tc1 and tc2 too), capacitors and kit devices. It refuses an
inductor element ("LLA is no kit device, resistor or capacitor"), the same inside a subcircuit
defined in the netlist, and the instance of a subcircuit that only an included file defines
("XLA has 2 nodes, and lead_tm2 is not defined"). It takes extra parameters on the inductor
instance, which is how the leads reach the branch, so a model file whose subcircuit lacks them
or orders its pins otherwise stops the script. ngspice reads node names in any case, so a node
that differs from another by case alone stops it too.

Usage (from the project root):
  python extract/spiral.py SIZING GDS CORE_NETLIST OUT
e.g. sizing/spiral_diff.toml build/gds/spiral_diff.gds build/extracted/spiral_diff_core.spice
     build/extracted/spiral_diff.spice
"""
import itertools
import os
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from spiral import IND, LABEL_DATATYPE, TM1, TM2, load  # noqa: E402

from dibas.coils import model as inductor  # noqa: E402
from dibas.coils import tapped  # noqa: E402
from dibas.coils.spiral import TappedSpiral  # noqa: E402

MODEL = "models/inductors.spice"
METAL_NAMES = {TM2: "TopMetal2", TM1: "TopMetal1"}


class Kind:
    """What the wrapper needs of one kind of coil: the cell's ports, each pin's lead metal, the
    model subcircuit's pins and the leads' parameters that it must declare."""

    def __init__(self, name, ports, lead_metal, model_pins, lead_params):
        self.name, self.ports, self.lead_metal = name, ports, lead_metal
        self.model_pins, self.lead_params = model_pins, lead_params


INDUCTOR2 = Kind("inductor2", ("LA", "LB", "VSS"), {"LA": TM2, "LB": TM2},
                 ("la", "lb", "sub"), ("l_lead", "r_lead"))
INDUCTOR3 = Kind("inductor3", ("LA", "LC", "LB", "VSS"), {"LA": TM1, "LB": TM1, "LC": TM2},
                 ("la", "lc", "lb", "sub"), ("l_lead", "r_lead", "l_tap", "r_tap"))


class ExtractError(SystemExit):
    """An input that the netlist cannot be built from (exits with its message)."""


def kind_of(sp):
    return INDUCTOR3 if isinstance(sp, TappedSpiral) else INDUCTOR2


def leads(gds, lead_metal):
    """{pin: (length, width)} of the metal outside the marker that holds each pin's label, for
    the pins and metals of lead_metal ({pin: layer})."""
    if not os.path.isfile(gds):
        raise ExtractError(f"extract: {gds} not found (run make gds)")
    ly = db.Layout()
    ly.read(gds)
    top = ly.top_cell()
    marker = db.Region(top.begin_shapes_rec(ly.layer(*IND)))
    if marker.is_empty():
        raise ExtractError(f"extract: {gds} has no inductor marker {IND[0]}/{IND[1]}")
    out = {}
    for pin, layer in lead_metal.items():
        metal = db.Region(top.begin_shapes_rec(ly.layer(*layer)))
        outside = [p.to_dtype(ly.dbu) for p in (metal - marker).merged().each()]
        labels = [s for s in top.shapes(ly.layer(layer[0], LABEL_DATATYPE)).each()
                  if s.is_text() and s.text_string == pin]
        if len(labels) != 1:
            raise ExtractError(f"extract: {gds}: {len(labels)} labels {pin} on "
                               f"{METAL_NAMES[layer]}, one expected")
        at = labels[0].dtext.trans.disp.to_p()
        under = [p for p in outside if p.inside(at)]
        if len(under) != 1:
            raise ExtractError(f"extract: {gds}: pin {pin} lies on no lead of "
                               f"{METAL_NAMES[layer]} outside the marker")
        b = under[0].bbox()
        out[pin] = (max(b.width(), b.height()), min(b.width(), b.height()))
    return out


def core_elements(path, ports=INDUCTOR2.ports):
    """The element lines of Magic's extraction of the core, between its .subckt and .ends,
    after checking that its ports are the cell's."""
    if not os.path.isfile(path):
        raise ExtractError(f"extract: {path} not found (signoff extract writes it: make extracted)")
    lines = Path(path).read_text().splitlines()
    head = [i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt")]
    ends = [i for i, ln in enumerate(lines) if ln.lower().startswith(".ends")]
    if len(head) != 1 or len(ends) != 1 or ends[0] < head[0]:
        raise ExtractError(f"extract: {path} is not one .subckt ... .ends")
    found = tuple(lines[head[0]].split()[2:])
    if found != tuple(ports):
        raise ExtractError(f"extract: {path} has ports {' '.join(found)}, not {' '.join(ports)}")
    body = [ln for ln in lines[head[0] + 1:ends[0]] if ln.strip() and not ln.startswith("*")]
    for ln in body:
        if not re.match(r"[CcRr]\S*\s", ln):
            raise ExtractError(f"extract: {path}: the core should hold only wiring, found: {ln}")
    return body


def _subckt(model_file, kind):
    """(declared parameters, element lines) of the model's subcircuit of this kind. A
    subcircuit missing or with its pins in another order stops the script: XL1 follows the kit
    symbol's order, and another order would swap the tap and the far end unseen (DR29)."""
    if not os.path.isfile(model_file):
        raise ExtractError(f"extract: {model_file} not found (dibas inductors writes it)")
    lines = Path(model_file).read_text().splitlines()
    for i, ln in enumerate(lines):
        words = ln.lower().split()
        if words[:2] == [".subckt", kind.name]:
            # pins end at the first parameter; a default such as rs_tm2={a > b ? ...} has spaces
            pins = tuple(itertools.takewhile(lambda w: "=" not in w, words[2:]))
            if pins != kind.model_pins:
                raise ExtractError(f"extract: {model_file}: {kind.name} has pins "
                                   f"{' '.join(pins).upper()}, not "
                                   f"{' '.join(kind.model_pins).upper()} (the kit symbol's order)")
            declared = {w.split("=")[0] for w in words[2:] if "=" in w}
            body = list(itertools.takewhile(lambda x: not x.lower().startswith(".ends"),
                                            lines[i + 1:]))
            return declared, body
    raise ExtractError(f"extract: {model_file} defines no .subckt {kind.name}")


def takes_leads(model_file, kind=INDUCTOR2):
    """Whether the model's subcircuit of this kind declares the leads' parameters."""
    declared, _ = _subckt(model_file, kind)
    return all(p in declared for p in kind.lead_params)


def switches_caps(model_file, kind=INDUCTOR2):
    """Whether the model's subcircuit holds capacitors that XL1 must turn off (caps=0). One
    that holds them without the switch stops the script."""
    declared, body = _subckt(model_file, kind)
    if not any(ln[:1] in "Cc" for ln in body):
        return False
    if "caps" not in declared:
        raise ExtractError(f"extract: {model_file}'s {kind.name} holds capacitors and no caps "
                           "parameter to turn them off; this netlist carries them as plain "
                           "capacitors, so they would count twice (run dibas inductors)")
    return True


def _nodes(line):
    words = line.split()
    if words[0][0] in "Xx":
        return list(itertools.takewhile(lambda w: "=" not in w, words[1:]))[:-1]
    return words[1:3]


def check_case(lines):
    """Stops on two nodes that differ by case alone, which ngspice reads as one."""
    seen = {}
    for ln in lines:
        if ln.strip() and ln[0] in "CcRrXx":
            for node in _nodes(ln):
                other = seen.setdefault(node.lower(), node)
                if other != node:
                    raise ExtractError(f"extract: nodes {other} and {node} differ by case alone, "
                                       "and ngspice reads them as one")


def _lead_pair(gds, drawn, first, second, width):
    """The one length of two leads that must match each other and the turn's width."""
    (len_1, width_1), (len_2, width_2) = drawn[first], drawn[second]
    if abs(len_1 - len_2) > 1e-3 or abs(width_1 - width) > 1e-3 or abs(width_2 - width) > 1e-3:
        raise ExtractError(f"extract: {gds}: the leads {first} and {second} are {len_1:g} x "
                           f"{width_1:g} and {len_2:g} x {width_2:g} um; the solve takes two "
                           f"leads of the turn's width ({width:g} um) and one length")
    return len_1


def _spiral2(sp, gds, drawn, model_file):
    try:
        m = inductor.model(sp)
    except ValueError as e:
        raise ExtractError(f"extract: the model refuses the spiral: {e}")
    length = _lead_pair(gds, drawn, "LA", "LB", sp.w)
    ld = inductor.lead(sp, length)
    if not takes_leads(model_file, INDUCTOR2):
        # signoff's pex refuses L elements, so without the parameters the leads are lost
        raise ExtractError(f"extract: {model_file}'s inductor2 lacks "
                           f"{' or '.join(INDUCTOR2.lead_params)}, which carry the leads' "
                           f"{ld['l_ph']:.3g} pH and {ld['r_ohm']:.3g} ohm (DR13); run dibas "
                           "inductors")
    xl1 = (f"XL1 LA LB VSS inductor2 w={sp.w:g}u s={sp.s:g}u d={sp.d:g}u nr_r={sp.nr_r} "
           f"l_lead={ld['l_ph'] * 1e-12:.6g} r_lead={ld['r_ohm']:.6g}")
    if switches_caps(model_file, INDUCTOR2):
        xl1 += " caps=0"
    out = [f"* leads: {length:g} x {sp.w:g} um of TopMetal2 outside the marker each; "
           f"{ld['l_ph']:.3g} pH and {ld['r_ohm']:.3g} ohm together at 24 GHz (filament solve),",
           f"* in series inside XL1; each lead's {ld['c_ff']:.3g} fF to the substrate is in "
           "Magic's part",
           f"* the spiral: its branch in models/inductors.spice; its capacitances here (DR9)"
           + (", so XL1's own are off (caps=0)" if "caps=0" in xl1 else ""),
           xl1,
           f"Cwinding LA LB {m.c_winding_ff * 1e-15:.6g}"]
    for port, node in (("LA", "sh_a"), ("LB", "sh_b")):
        out += [f"Cox_{port} {port} {node} {m.c_ox_ff / 2 * 1e-15:.6g}",
                f"Rshield_{port} {node} VSS {m.r_shield_ohm:.6g}"]
    return out


def _spiral3(sp, gds, drawn, model_file):
    try:
        coil = tapped.coil(sp)
    except ValueError as e:
        raise ExtractError(f"extract: the model refuses the centre-tapped coil: {e}")
    length = _lead_pair(gds, drawn, "LA", "LB", sp.w)
    tap_length, tap_width = drawn["LC"]
    if abs(tap_width - sp.w) > 1e-3:
        raise ExtractError(f"extract: {gds}: the lead LC is {tap_width:g} um wide; the solve "
                           f"takes the turn's width ({sp.w:g} um)")
    ld = tapped.leads(sp, length, tap_length)
    if not takes_leads(model_file, INDUCTOR3):
        raise ExtractError(f"extract: {model_file}'s inductor3 lacks "
                           f"{' or '.join(INDUCTOR3.lead_params)}, which carry the leads' "
                           f"{ld['l_lead'] * 1e12:.3g} pH and {ld['r_lead']:.3g} ohm and the "
                           f"tap's {ld['l_tap'] * 1e12:.3g} pH and {ld['r_tap']:.3g} ohm (DR13); "
                           "run dibas inductors")
    xl1 = (f"XL1 LA LC LB VSS inductor3 w={sp.w:g}u s={sp.s:g}u d={sp.d:g}u nr_r={sp.nr_r} "
           f"l_lead={ld['l_lead']:.6g} r_lead={ld['r_lead']:.6g} "
           f"l_tap={ld['l_tap']:.6g} r_tap={ld['r_tap']:.6g}")
    if switches_caps(model_file, INDUCTOR3):
        xl1 += " caps=0"
    out = [f"* leads: LA and LB {length:g} x {sp.w:g} um of TopMetal1 outside the marker each, "
           f"{ld['l_lead'] * 1e12:.3g} pH and {ld['r_lead']:.3g} ohm together;",
           f"* LC {tap_length:g} x {sp.w:g} um of TopMetal2, {ld['l_tap'] * 1e12:.3g} pH and "
           f"{ld['r_tap']:.3g} ohm; at 24 GHz (filament solve), in series inside XL1;",
           "* their capacitance to the substrate is in Magic's part",
           f"* the coil: its branches in models/inductors.spice; its capacitances here (DR9)"
           + (", so XL1's own are off (caps=0)" if "caps=0" in xl1 else ""),
           xl1,
           f"Cwinding LA LB {coil.c_winding_ff * 1e-15:.6g}"]
    for port, node, share in (("LA", "sh_a", 0.25), ("LB", "sh_b", 0.25), ("LC", "sh_c", 0.5)):
        out += [f"Cox_{port} {port} {node} {coil.c_ox_ff * share * 1e-15:.6g}",
                f"Rshield_{port} {node} VSS {coil.r_shield_ohm:.6g}"]
    return out


def netlist(sizing, gds, core, model_file=MODEL):
    sp, _ = load(sizing)
    kind = kind_of(sp)
    cell = Path(sizing).stem
    drawn = leads(gds, kind.lead_metal)
    body = core_elements(core, kind.ports)
    source = "dibas/coils/tapped.py" if kind is INDUCTOR3 else "dibas/coils/model.py"
    cmd = f"python extract/spiral.py {sizing} {gds} {core} OUT"
    out = [f"* {cell}, the netlist signed off as its `extracted`. Generated by {cmd}",
           f"* (extract/spiral.py); do not edit. Magic's extraction of {cell}_core, plus the",
           f"* {kind.name} {inductor.describe(sp)} and its leads from {source}.",
           f".subckt {cell} {' '.join(kind.ports)}",
           f"* Magic: {cell}_core ({core})"] + body
    build = _spiral3 if kind is INDUCTOR3 else _spiral2
    out += build(sp, gds, drawn, model_file)
    out += [f".ends {cell}", ""]
    check_case(out)
    return "\n".join(out)


def main(sizing, gds, core, out):
    text = netlist(sizing, gds, core)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    Path(out).write_text(text.replace(" OUT\n", f" {out}\n", 1))
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__.split("Usage (from the project root):\n")[1].rstrip())
    main(*sys.argv[1:])
