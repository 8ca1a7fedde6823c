"""The bank's views besides its GDS: Verilog wrapper, CDL of the wrapper (for LVS), LEF.

The wrapper and its CDL are written from the same connection list (`connections`), so the
simulated netlist and the LVS reference cannot drift apart.
"""
from __future__ import annotations

import klayout.db as db

from irqsync.cdl import definitions
from irqsync.kit import facts as kfacts
from irqsync.macro.access import geo
from irqsync.macro.bank import Plan
from irqsync.macro.leaf import Leaves
from irqsync.macro.spec import Spec, channel_nets

SUPPLIES = ("VDD", "VSS")


def instances(spec: Spec) -> list[tuple[str, str, str]]:
    """(instance, cell, kind) per channel: the reset synchroniser, then the channel."""
    out = []
    for i in range(spec.channels):
        out += [(f"u_rst_{i}", spec.rstsync_cell, "rst"), (f"u_sync_{i}", spec.sync_cell, "sync")]
    return out


def connections(spec: Spec, leaves: Leaves) -> list[tuple[str, str, dict[str, str]]]:
    """(instance, cell, {leaf port: net}) for every leaf port of the CDL but the supplies; a
    port without a role (a stand-in's extra port) gets its own unconnected net."""
    out = []
    for k, (inst, cell, kind) in enumerate(instances(spec)):
        roles = channel_nets(spec, k // 2)
        ports = [p for p in leaves.ports(cell) if p not in SUPPLIES]
        out.append((inst, cell, {p: roles.get((kind, p), f"nc_{inst}_{p}") for p in ports}))
    return out


def ports(spec: Spec) -> list[str]:
    return ["CLK", spec.reset_port] + [f"D[{i}]" for i in range(spec.channels)] + \
        [f"Q[{i}]" for i in range(spec.channels)]


# Time unit and lint scope as in the cell models (README, "Verilog models"): `timescale for Icarus
# and the rest, undone by `resetall so it does not set the unit of the files read after this one;
# hidden from Verilator, which keeps a `timescale past `resetall (the wrapper has no delays). OpenSTA
# reads this file too: it skips the directive lines, and would not parse a timeunit declaration.
VERILOG_HEAD = ["`ifndef VERILATOR", "`timescale 1ns/10ps", "`endif",
                "/* verilator lint_save */ /* verilator lint_off TIMESCALEMOD */ /* verilator lint_off DECLFILENAME */"]
VERILOG_TAIL = ["/* verilator lint_restore */", "`resetall"]
SIMULATED_IN = ("// Simulators: Icarus Verilog 13.0 (iverilog, with or without -gspecify) and Verilator 5.046\n"
              "// (verilator --binary --timing; -Wall clean), with the cell models of lib/irqsync.v.")


def verilog(spec: Spec, leaves: Leaves) -> str:
    n = spec.channels
    lines = [f"// {spec.name}: {n} synchroniser channels ({spec.sync_cell}), each with its own",
             f"// reset synchroniser ({spec.rstsync_cell}); written by irqsync.macro.", SIMULATED_IN,
             *VERILOG_HEAD,
             f"module {spec.name} (CLK, {spec.reset_port}, D, Q);",
             f"\tinput CLK, {spec.reset_port};", f"\tinput [{n - 1}:0] D;", f"\toutput [{n - 1}:0] Q;",
             f"\twire [{n - 1}:0] rs;\t// per-channel synchronised reset"]
    for inst, cell, conn in connections(spec, leaves):
        pins = ", ".join(f".{p}({net})" for p, net in conn.items() if not net.startswith("nc_"))
        lines.append(f"\t{cell} {inst} ({pins});")
    lines += ["endmodule", *VERILOG_TAIL]
    return "\n".join(lines) + "\n"


def cdl(spec: Spec, leaves: Leaves) -> str:
    """The wrapper's subckt preceded by every leaf subckt it uses (one file for LVS)."""
    cells = list(dict.fromkeys(cell for _, cell, _ in instances(spec)))
    text = [f"* {spec.name}: LVS reference written by irqsync.macro from the Verilog wrapper's connections"]
    for c in cells:
        leaf = leaves.get(c)
        if leaf.cdl is None:
            raise FileNotFoundError(f"{leaves.cdl(c)}: no CDL for leaf cell {c}")
        text.append(definitions(leaf.cdl.read_text()))
    text.append(f".SUBCKT {spec.name} {' '.join(ports(spec) + list(SUPPLIES))}")
    for inst, cell, conn in connections(spec, leaves):
        order = [conn.get(p, p) for p in leaves.ports(cell)]
        text.append(f"X{inst} {' '.join(order)} {cell}")
    text.append(".ENDS")
    return "\n".join(text) + "\n"


def _rect(b: db.Box, indent: str = "        ") -> str:
    return f"{indent}RECT {b.left / 1000:.3f} {b.bottom / 1000:.3f} {b.right / 1000:.3f} {b.top / 1000:.3f} ;"


def drawn_extent(box: db.Box, layer: str) -> db.Box:
    """How far a layer's drawn shapes reach: the outline, and on Metal1 the leaf cells' rails,
    centred on the bottom and top edges, half a rail past them (the OBS then tells the block's
    router about that half rail too)."""
    if layer != "Metal1":
        return box
    return box.enlarged(0, round(kfacts.measure().rail_width * 1000) // 2)


def lef(p: Plan) -> str:
    """Macro LEF: CLASS BLOCK, pins on their tracks at the edges, the Metal2 and Metal4 straps as
    power pins (a block's PDN connects to Metal4), and Metal1..Metal3 obstructed except around
    the pins (Metal4 besides the straps, and up, stay free for the block)."""
    g, spec = geo(), p.spec
    box = db.Box(0, 0, p.width, p.height)
    direction = {n: "OUTPUT" if n.startswith("Q[") else "INPUT" for n in ports(spec)}
    out = [f"MACRO {spec.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {spec.name} 0 0 ;",
           f"  SIZE {p.width / 1000:.3f} BY {p.height / 1000:.3f} ;", "  SYMMETRY X Y ;"]
    for n in ports(spec) + list(SUPPLIES):
        if n not in p.pins:
            continue
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(n, "SIGNAL")
        layers = {p.pins[n][0]: p.straps[n] if n in SUPPLIES else [p.pins[n][1]]}
        if n in SUPPLIES:
            layers["Metal4"] = p.straps4[n]
        out += [f"  PIN {n}", f"    DIRECTION {direction.get(n, 'INOUT')} ;", f"    USE {use} ;", "    PORT"]
        for layer, rects in layers.items():
            out += [f"      LAYER {layer} ;"] + [_rect(r & box) for r in rects]
        out += ["    END", f"  END {n}"]
    out.append("  OBS")
    for layer in ("Metal1", "Metal2", "Metal3"):
        keep = db.Region()
        for n, (pl, b) in p.pins.items():
            if pl == layer:
                for r in (p.straps[n] if n in SUPPLIES else [b]):
                    keep.insert((r & box).enlarged(g.mx_space, g.mx_space))
        obs = (db.Region(drawn_extent(box, layer)) - keep).merged()
        out.append(f"    LAYER {layer} ;")
        out += sorted(_rect(t.bbox(), "      ") for t in obs.decompose_trapezoids_to_region().each())
    out += ["  END", f"END {spec.name}"]
    return "\n".join(out) + "\n"
