"""Draw an xschem schematic as a PNG for the documents: xschem's SVG export, then ImageMagick.

ImageMagick's own SVG reader draws no arc and no unfilled path, and ignores the CSS font rule,
so each arc is rewritten as short line segments and every text gets the font as an attribute.
Needs Debian's imagemagick. Usage (from the project root): python xschem/figure.py SCH PNG
"""
import math
import os
import re
import subprocess
import sys
import tempfile

TEXT = re.compile(r"^T \{((?:[^}\\]|\\.)*)\} (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)", re.M)
CHAR_WIDTH, LINE_HEIGHT = 30.0, 50.0    # xschem units at text scale 1, a little over its font
PIXELS_PER_UNIT = 0.7
ARC = re.compile(r'<path class="(\w+)" style="fill:none;" d="M([-\d.e]+) ([-\d.e]+) '
                 r'A([-\d.e]+) [-\d.e]+ [-\d.e]+ ([01]) ([01]) ([-\d.e]+) ([-\d.e]+)"/>')


def arc_points(x0, y0, radius, large, sweep, x1, y1, steps=24):
    # centre from the endpoint form of an SVG arc with equal radii
    dx, dy = (x0 - x1) / 2, (y0 - y1) / 2
    half = math.hypot(dx, dy)
    radius = max(radius, half)
    offset = math.sqrt(max(radius * radius - half * half, 0.0))
    sign = -1 if large == sweep else 1
    mx, my = (x0 + x1) / 2, (y0 + y1) / 2
    cx = mx + sign * offset * dy / half
    cy = my - sign * offset * dx / half
    start = math.atan2(y0 - cy, x0 - cx)
    end = math.atan2(y1 - cy, x1 - cx)
    span = end - start
    if sweep and span < 0:
        span += 2 * math.pi
    if not sweep and span > 0:
        span -= 2 * math.pi
    return [(cx + radius * math.cos(start + span * k / steps), cy + radius * math.sin(start + span * k / steps))
            for k in range(steps + 1)]


def segments(match):
    layer, x0, y0, radius, large, sweep, x1, y1 = match.groups()
    points = arc_points(float(x0), float(y0), float(radius), int(large), int(sweep), float(x1), float(y1))
    return "\n".join(f'<path class="{layer}" d="M{a[0]:.3f} {a[1]:.3f}L{b[0]:.3f} {b[1]:.3f}"/>'
                     for a, b in zip(points, points[1:]))


def inline_styles(text):
    # The reader strokes a horizontal line about one pixel wide whatever its width, so every
    # straight line is drawn as a filled band instead, with the layer's colour inline.
    rules = {}
    for layer, body in re.findall(r"\.(l\d+)\{([^}]*)\}", text):
        props = dict(item.split(":", 1) for item in body.replace("\n", "").split(";") if ":" in item)
        rules[layer] = {key.strip(): value.strip() for key, value in props.items()}

    def band(match):
        rule = rules[match.group(1)]
        x0, y0, x1, y1 = (float(v) for v in match.group(2, 3, 4, 5))
        half = 0.8 * float(rule["stroke-width"])
        length = math.hypot(x1 - x0, y1 - y0) or 1.0
        ux, uy = (x1 - x0) / length * half, (y1 - y0) / length * half
        corners = [(x0 - ux - uy, y0 - uy + ux), (x1 + ux - uy, y1 + uy + ux),
                   (x1 + ux + uy, y1 + uy - ux), (x0 - ux + uy, y0 - uy - ux)]
        outline = "L".join(f"{x:.3f} {y:.3f}" for x, y in corners)
        return f'<path style="fill:{rule["stroke"]};stroke:none" d="M{outline}z"/>'

    text = re.sub(r'<path class="(l\d+)" d="M([-\d.e]+) ([-\d.e]+)L([-\d.e]+) ([-\d.e]+)"/>', band, text)

    def fill(match):
        rule = rules[match.group(1)]
        opacity = f';fill-opacity:{rule["fill-opacity"]}' if "fill-opacity" in rule else ""
        return f'style="fill:{rule["fill"]}{opacity};stroke:none"'

    return re.sub(r'class="(l\d+)"', fill, text)


def text_box(schematic_text):
    """A box around the schematic's own texts (title, notes), which xschem's bounding box of the
    instances and wires leaves out; None when there are none."""
    corners = []
    for body, x, y, rot, flip, xscale, yscale in TEXT.findall(schematic_text):
        lines = body.split("\n")
        width = max(map(len, lines)) * CHAR_WIDTH * float(xscale)
        height = len(lines) * LINE_HEIGHT * float(yscale)
        for cx, cy in ((0, 0), (width, 0), (0, height), (width, height)):
            cx = -cx if int(flip) else cx
            for _ in range(int(rot) % 4):
                cx, cy = -cy, cx
            corners.append((float(x) + cx, float(y) + cy))
    if not corners:
        return None
    xs, ys = zip(*corners)
    return min(xs), min(ys), max(xs), max(ys)


def main(schematic, png, hidden_layers=(13,)):
    if not os.path.isfile(schematic):
        sys.exit(f"schematic {schematic} not found")
    rcfile = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/xschem/xschemrc")
    tcl = "set dark_colorscheme 0; " + "; ".join(f"set enable_layer({n}) 0" for n in hidden_layers)
    env = dict(os.environ, PDK="ihp-sg13g2")
    with tempfile.TemporaryDirectory() as work:
        svg = os.path.join(work, "schematic.svg")

        # The plot area is the instances' and wires' box joined with the free texts' box, because
        # xschem's own full view leaves the texts out and would cut a title off.
        texts = text_box(open(schematic).read())
        join = "" if texts is None else (
            f"lassign {{{' '.join(f'{v:.1f}' for v in texts)}}} t1 t2 t3 t4; "
            "set x1 [expr {min($x1, $t1)}]; set y1 [expr {min($y1, $t2)}]; "
            "set x2 [expr {max($x2, $t3)}]; set y2 [expr {max($y2, $t4)}]; ")
        command = (
            "xschem select_all; lassign [xschem get bbox_selected] x1 y1 x2 y2; xschem unselect_all; "
            + join +
            "set x1 [expr {$x1 - 20}]; set y1 [expr {$y1 - 20}]; "
            "set x2 [expr {$x2 + 20}]; set y2 [expr {$y2 + 20}]; "
            f"set w [expr {{int(($x2 - $x1) * {PIXELS_PER_UNIT})}}]; "
            f"set h [expr {{int(($y2 - $y1) * {PIXELS_PER_UNIT})}}]; "
            f"xschem print svg {{{svg}}} $w $h $x1 $y1 $x2 $y2; exit")
        subprocess.run(["xschem", "--rcfile", rcfile, "--tcl", tcl, "-x", "-q", "--command", command,
                        os.path.abspath(schematic)], check=True, env=env, cwd=work,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=120)
        text = open(svg).read() if os.path.isfile(svg) else ""
        if "<path" not in text:
            sys.exit(f"xschem drew nothing for {schematic}")
        text = ARC.sub(segments, text)
        text = text.replace("<text ", '<text font-family="DejaVu Sans" ')
        text = inline_styles(text)
        open(svg, "w").write(text)
        subprocess.run(["convert", "-density", "200", svg, "-trim", "+repage", "-bordercolor", "white",
                        "-border", "40", "-depth", "8", "-strip", png], check=True, timeout=120)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python xschem/figure.py SCH PNG")
    main(sys.argv[1], sys.argv[2])
