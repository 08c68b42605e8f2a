"""A cell's pin order for positional instances (the X lines of the cell, tap strip and
block schematics that LVS reads): the Verilog module's ports in order, then the LEF's
supply pins in the kit's order (VGND VNB VPB VPWR). It is read from the committed
Verilog and LEF views, never from the SPICE view's .subckt line, so a .subckt line with
its ports out of that order fails LVS."""
import re

from ucharge.kit import ROOT

VERILOG_DIR = ROOT / "views" / "verilog"
LEF_DIR = ROOT / "views" / "lef"
SUPPLY_ORDER = ("VGND", "VNB", "VPB", "VPWR")


def verilog_ports(cell, folder=VERILOG_DIR) -> list:
    """The ports of module `cell` in its header's order (power pins included)."""
    text = (folder / f"{cell}.v").read_text()
    m = re.search(rf"^module\s+{cell}\s*\((.*?)\);", text, re.M | re.S)
    if not m:
        raise ValueError(f"{folder / f'{cell}.v'}: no module {cell} header")
    body = "\n".join(ln for ln in m.group(1).splitlines() if not ln.strip().startswith("`"))
    return [p.split()[-1] for p in body.split(",") if p.strip()]


def lef_pins(cell, folder=LEF_DIR) -> dict:
    """{pin: USE} of MACRO `cell`."""
    text = (folder / f"{cell}.lef").read_text()
    pins = dict(re.findall(r"^\s*PIN (\S+)\s*\n(?:\s*DIRECTION \S+ ;\s*\n)?\s*USE (\S+) ;", text, re.M))
    if not pins:
        raise ValueError(f"{folder / f'{cell}.lef'}: no pins")
    return pins


def pin_order(cell, verilog_dir=VERILOG_DIR, lef_dir=LEF_DIR) -> list:
    """Signal pins in the Verilog header's order, then the supply pins. The Verilog's
    signal ports and the LEF's signal pins must be the same set."""
    lef = lef_pins(cell, lef_dir)
    supplies = [p for p in SUPPLY_ORDER if lef.get(p) in ("POWER", "GROUND")]
    signals = [p for p in verilog_ports(cell, verilog_dir) if p not in SUPPLY_ORDER]
    if sorted(signals) != sorted(p for p in lef if p not in supplies):
        raise ValueError(f"{cell}: Verilog ports {signals} and LEF pins {sorted(lef)} differ")
    return signals + supplies


# In a row the bodies reach the rails through the taps.
ROW_RAIL = {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}


def x_line(inst, cell, nets) -> str:
    """The X line of instance `inst` of `cell`, its nodes in pin_order; a supply pin that
    `nets` leaves out sits on its row rail; a signal pin left out raises."""
    order = pin_order(cell)
    missing = [p for p in order if p not in nets and p not in ROW_RAIL]
    if missing:
        raise ValueError(f"X{inst}: pins {missing} of {cell} not connected")
    return f"X{inst} " + " ".join(nets.get(p) or ROW_RAIL[p] for p in order) + f" {cell}"
