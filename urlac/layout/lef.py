# LEF abstracts from the drawn shapes

import klayout.db as db

from .draw import LAYERS

METALS = ("Metal1", "Metal2")
SUPPLY_ORDER = ("VDDH", "VDDL", "VSS")


def trace(layout):
    """Nets of the drawn cell through diffusion, poly, Metal1 and Metal2, named by their labels."""
    top = layout.top_cell()
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        return tracer.make_layer(layout.layer(*LAYERS[name]), name)

    active, poly, cont, via1 = layer("Activ"), layer("GatPoly"), layer("Cont"), layer("Via1")
    metals = {name: layer(name) for name in METALS}
    texts = {name: tracer.make_text_layer(layout.layer(*LAYERS[f"{name}.text"]), f"{name}.text") for name in METALS}
    diffusion = active - poly
    tracer.register(diffusion, "diffusion")
    for conductor in (poly, diffusion, *metals.values()):
        tracer.connect(conductor)
    for below in (poly, diffusion, metals["Metal1"]):
        tracer.connect(cont, below)
    tracer.connect(metals["Metal1"], via1)
    tracer.connect(via1, metals["Metal2"])
    for name in METALS:
        tracer.connect(metals[name], texts[name])
    tracer.extract_netlist()
    circuit = tracer.netlist().circuit_by_name(top.name)
    gates = poly & active
    nets = {}
    for net in circuit.each_net():
        shapes = {name: tracer.shapes_of_net(net, metals[name], True) for name in METALS}
        nets[net] = {
            "name": net.name or "",
            "metal": shapes,
            "gate_area": (tracer.shapes_of_net(net, poly, True) & gates).area() / 1e6,
            "diffusion_area": tracer.shapes_of_net(net, diffusion, True).area() / 1e6,
        }
    return list(nets.values())


def rects(region):
    """Rectangles that cover a Manhattan region exactly, for RECT statements."""
    found = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox()
            if db.Polygon(box) != part:
                raise ValueError(f"a shape at {box} is not Manhattan")
            found.append(box)
    return sorted(found, key=lambda box: (box.bottom, box.left, box.top, box.right))


def um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def shapes_text(by_layer, indent):
    lines = []
    for name in METALS:
        boxes = rects(by_layer.get(name, db.Region()))
        if boxes:
            lines.append(f"{indent}LAYER {name} ;")
            lines += [f"{indent}  RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;" for box in boxes]
    return lines


def write(cell, layout, site):
    """The cell's MACRO in a LEF file of its own. Every pin takes all the metal of its net."""
    nets = trace(layout)
    declared = {pin.name: pin for pin in cell.pins}
    by_name = {}
    for net in nets:
        if net["name"]:
            if net["name"] not in declared:
                raise ValueError(f"{cell.name}: the label {net['name']} names no pin")
            if net["name"] in by_name:
                raise ValueError(f"{cell.name}: the labels of {net['name']} lie on two nets")
            by_name[net["name"]] = net
    if missing := [name for name in declared if name not in by_name]:
        raise ValueError(f"{cell.name}: the pin {missing[0]} has no labelled metal")
    signals = [name for name in declared if name not in SUPPLY_ORDER]
    order = signals + [name for name in SUPPLY_ORDER if name in declared]

    lines = [
        f"# LEF abstract of {cell.name}, written by urlac.layout.lef from the drawn shapes; rebuild it with make cells",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        f"  CLASS {cell.kind} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {cell.width:g} BY {cell.height:g} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]
    for name in order:
        pin, net = declared[name], by_name[name]
        lines += [f"  PIN {name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        if pin.use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        elif pin.direction == "INPUT" and net["gate_area"]:
            lines.append(f"    ANTENNAGATEAREA {net['gate_area']:.4f} ;")
        elif pin.direction == "OUTPUT" and net["diffusion_area"]:
            lines.append(f"    ANTENNADIFFAREA {net['diffusion_area']:.4f} ;")
        lines += ["    PORT", *shapes_text(net["metal"], "      "), "    END", f"  END {name}"]
    hidden = {name: sum((net["metal"][name] for net in nets if not net["name"]), db.Region()) for name in METALS}
    if any(not region.is_empty() for region in hidden.values()):
        lines += ["  OBS", *shapes_text(hidden, "    "), "  END"]
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def site_text(rules):
    t = rules.template
    return "\n".join([
        f"# LEF site of the urlac row, written by urlac.layout.lef from rules/template.yaml; rebuild it with make cells",
        "VERSION 5.8 ;",
        "",
        f"SITE {t['site']}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {t['site_width']:g} BY {t['height']:g} ;",
        f"END {t['site']}",
        "",
        "END LIBRARY",
        "",
    ])
