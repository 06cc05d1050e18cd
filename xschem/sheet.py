# ---------------------------------------------------------------------------
# sheet.py                shared text of the typed-out schematics
# ---------------------------------------------------------------------------

NMOS_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
PMOS_PINS = {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}
TWO_PINS = [(0, -30), (0, 30)]


def label(number, x, y, net, left=False):
    flip = "0 0" if left else "0 1"
    return f"C {{lab_pin.sym}} {x} {y} {flip} {{name=p{number} lab={net}}}"


def header(title, y):
    return [
        "v {xschem version=3.4.8RC file_version=1.3",
        "}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
        f"T {{{title}}} -120 {y} 0 0 0.4 0.4 {{}}",
    ]


def mos(lines, number, symbol, name, x, y, nets, size, pins):
    """A MOS instance with a label on each of d, g, s, b; returns the next label number."""
    width, length, fingers, model = size
    lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} l={length:g}u w={width:g}u ng={fingers} m=1 "
                 f"model={model} spiceprefix=X}}")
    for pin, net in zip("dgsb", nets):
        dx, dy = pins[pin]
        lines.append(label(number, x + dx, y + dy, net, left=(pin == "g")))
        number += 1
    return number


def two_pin(lines, number, x, y, nets):
    """Labels on the top and bottom pins of a two-pin instance; returns the next label number."""
    for (dx, dy), net in zip(TWO_PINS, nets):
        lines.append(label(number, x + dx, y + dy, net))
        number += 1
    return number
