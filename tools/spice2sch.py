#!/usr/bin/env python3
"""Schematic writer: one cell's SPICE subcircuit to an xschem schematic and symbol."""
import os
import re
import sys

PDK_XSCHEM = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "xschem")
STDCELL_SPICE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                             "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

# Kit primitives: symbol, pin offsets in netlist order, fixed attributes
PRIMITIVES = {
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", [(20, -30), (-20, 0), (20, 30), (20, 0)], "ng=1 m=1 spiceprefix=X"),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", [(20, 30), (-20, 0), (20, -30), (20, 0)], "ng=1 m=1 spiceprefix=X"),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", [(0, -30), (0, 30)], "m=1 spiceprefix=X"),
    "rppd": ("sg13g2_pr/rppd.sym", [(0, -30), (0, 30)], "m=1 b=0 spiceprefix=X"),
}

HEADER = "v {xschem version=3.4.7 file_version=1.2}\n"


def fail(message):
    sys.stderr.write(f"spice2sch: {message}\n")
    sys.exit(1)


def read_subckt(path):
    """Return name, ports, devices [(name, nodes, model, params, comment)] and the title."""
    text = open(path).read().splitlines()
    title = text[0].lstrip("* ").strip() if text and text[0].startswith("*") else ""
    lines = []
    for raw in text:
        if raw.startswith("+") and lines:
            body, _, comment = raw[1:].partition(";")
            previous = lines[-1]
            lines[-1] = (previous[0] + " " + body.strip(), (previous[1] + " " + comment.strip()).strip())
            continue
        if not raw.strip() or raw.lstrip().startswith("*"):
            continue
        body, _, comment = raw.partition(";")
        lines.append((body.strip(), comment.strip()))
    name, ports, devices = None, [], []
    for body, comment in lines:
        words = body.split()
        key = words[0].lower()
        if key == ".subckt":
            name, ports = words[1], words[2:]
        elif key == ".ends":
            break
        elif key[0] in "xmcr":
            params = [w for w in words[1:] if "=" in w]
            plain = [w for w in words[1:] if "=" not in w]
            devices.append((words[0], plain[:-1], plain[-1], params, comment))
        else:
            fail(f"{path}: cannot place '{body}'")
    if name is None:
        fail(f"{path}: no .subckt")
    return name, ports, devices, title


def stdcell_ports(model):
    for line in open(STDCELL_SPICE):
        if line.lower().startswith(".subckt " + model.lower() + " "):
            return line.split()[2:]
    return None


def symbol_pins(sym_path):
    """Pin names and centres from a symbol's B 5 boxes, in file order."""
    pins = []
    for line in open(sym_path):
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", line)
        if match:
            x0, y0, x1, y1 = (float(v) for v in match.groups()[:4])
            pins.append((match.group(5), ((x0 + x1) / 2, (y0 + y1) / 2)))
    return pins


def own_symbol_text(ports):
    """Box symbol with inputs down the left side, in port order."""
    height = 20 * len(ports) + 20
    out = [HEADER, "G {}\n", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n',
           "V {}\nS {}\nE {}\n", f"L 4 -60 -10 60 -10 {{}}\nL 4 -60 {height - 10} 60 {height - 10} {{}}\n",
           f"L 4 -60 -10 -60 {height - 10} {{}}\nL 4 60 -10 60 {height - 10} {{}}\n"]
    for index, port in enumerate(ports):
        y = 20 * index + 10
        out.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={port} dir=inout}}\n")
        out.append(f"L 4 -80 {y} -60 {y} {{}}\n")
        out.append(f"T {{{port}}} -55 {y - 6} 0 0 0.15 0.15 {{}}\n")
    out.append("T {@symname} 0 -30 0 0 0.2 0.2 {}\nT {@name} 0 -45 0 0 0.2 0.2 {}\n")
    return "".join(out)


def own_pins(ports):
    return [(port, (-80.0, 20.0 * index + 10)) for index, port in enumerate(ports)]


def place(devices, own_cells, source_dir):
    """Return the schematic body: instances, pin labels and size notes on a grid."""
    out = []
    column_width, row_height, per_row = 520, 260, 6
    label = 0
    for index, (name, nodes, model, params, comment) in enumerate(devices):
        x = (index % per_row) * column_width
        y = (index // per_row) * row_height
        attributes = " ".join(params)
        if model in PRIMITIVES:
            symbol, pins, fixed = PRIMITIVES[model]
            if len(nodes) != len(pins):
                fail(f"{name}: {model} takes {len(pins)} nodes")
            extra = " body=VSS" if model == "rppd" else ""
            given = {param.split("=")[0] for param in params}
            fixed = " ".join(item for item in fixed.split() if item.split("=")[0] not in given)
            label_name = name[1:] if name[0] in "xX" else name
            out.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={label_name} model={model} {attributes} {fixed}{extra}}}\n")
            points = list(zip(nodes, pins))
        elif model.startswith("sg13g2_"):
            order = stdcell_ports(model)
            if order is None or len(order) != len(nodes):
                fail(f"{name}: {model} is not a kit cell with {len(nodes)} ports")
            symbol = f"sg13g2_stdcells/{model}.sym"
            pins = dict(symbol_pins(os.path.join(PDK_XSCHEM, symbol)))
            net = dict(zip(order, nodes))
            out.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} VDD={net['VDD']} VSS={net['VSS']} prefix=sg13g2_}}\n")
            points = [(net[pin], offset) for pin, offset in pins.items()]
        elif model in own_cells:
            ports = own_cells[model]
            if len(ports) != len(nodes):
                fail(f"{name}: {model} takes {len(ports)} nodes")
            out.append(f"C {{{model}.sym}} {x} {y} 0 0 {{name={name}}}\n")
            points = list(zip(nodes, (offset for _, offset in own_pins(ports))))
        else:
            fail(f"{name}: unknown model {model}")
        for node, (dx, dy) in points:
            label += 1
            flip = 1 if dx > 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} sig_type=std_logic lab={node}}}\n")
        if comment:
            safe = comment.replace("{", "(").replace("}", ")")
            out.append(f"T {{{safe}}} {x - 60} {y + 70} 0 0 0.18 0.18 {{}}\n")
    return "".join(out)


def main():
    if len(sys.argv) < 3:
        fail("usage: spice2sch.py OUTDIR CELL.cir [CELL.cir ...]")
    outdir, sources = sys.argv[1], sys.argv[2:]
    cells = [read_subckt(path) for path in sources]
    own_cells = {name: ports for name, ports, _, _ in cells}
    for path, (name, ports, devices, title) in zip(sources, cells):
        print(f"spice2sch: {name} ({len(devices)} devices) from {path}")
        body = [HEADER, "G {}\nK {}\nV {}\nS {}\nE {}\n"]
        body.append(f"T {{{title} (generated by tools/spice2sch.py from {os.path.relpath(path)})}} 0 -300 0 0 0.4 0.4 {{}}\n")
        for index, port in enumerate(ports):
            body.append(f"C {{iopin.sym}} -400 {30 * index} 0 0 {{name=p{index} lab={port}}}\n")
        body.append(place(devices, own_cells, os.path.dirname(path)))
        with open(os.path.join(outdir, name + ".sch"), "w") as handle:
            handle.write("".join(body))
        with open(os.path.join(outdir, name + ".sym"), "w") as handle:
            handle.write(own_symbol_text(ports))


if __name__ == "__main__":
    main()
