"""Hdl21 generator of the current cell of n units: unit_cell, cell_2u and cell_4u."""

from decimal import Decimal

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosHvParams
from ihp_hdl21.primitives import HV_NMOS, HV_PMOS

PORTS = ["IOUTP", "IOUTN", "D", "CLK", "VBIAS", "VCAS", "VSWH", "VSWL", "VDDD", "VSS"]
NAMES = {1: "unit_cell", 2: "cell_2u", 4: "cell_4u"}


def drive_tables(n: int) -> tuple[str, str]:
    """Sizes tables of the latch and driver of a slice of n units, each sized for its own switch pair."""
    suffix = "" if n == 1 else f"_{n}u"
    return "latch" + suffix, "driver" + suffix


def um(value) -> h.Prefixed:
    # The kit's sg13_hv_nmos and sg13_hv_pmos take w and l in metres, so we keep the µ prefix and the
    # sizes file's exact decimal.
    return h.Prefixed(number=Decimal(str(value)), prefix=µ)


class Devices:
    """Kit transistors added to a module by net name, its internal nets made as they first appear."""

    def __init__(self, name: str, ports: list[str]):
        self.module = h.Module(name=name)
        self.nets = {}
        for port in ports:
            self.nets[port] = self.module.add(h.Port(name=port))

    def node(self, name: str):
        if name not in self.nets:
            self.nets[name] = self.module.add(h.Signal(name=name))
        return self.nets[name]

    def mos(self, primitive, name, d, g, s, w, l):
        bulk = "VSS" if primitive is HV_NMOS else "VDDD"
        params = IhpMosHvParams(w=um(w), l=um(l))
        instance = primitive(params)(d=self.node(d), g=self.node(g), s=self.node(s), b=self.node(bulk))
        self.module.add(instance, name=name)


def steering(devices: Devices, n: int, sizes: dict):
    """The switch pairs of a slice of n units on the net tail, its latch on D and CLK and its driver."""
    switch = sizes["switch"]
    latch, driver = (sizes[name] for name in drive_tables(n))
    mos = devices.mos
    nmos, pmos = HV_NMOS, HV_PMOS

    # switch pairs
    for k in range(n):
        suffix = "" if n == 1 else str(k)
        mos(nmos, "mswp" + suffix, "IOUTP", "gp", "tail", switch["w_um"], switch["l_um"])
        mos(nmos, "mswn" + suffix, "IOUTN", "gn", "tail", switch["w_um"], switch["l_um"])

    # latch, transparent while CLK is low
    wn, ln, wp, lp = latch["wn_um"], latch["ln_um"], latch["wp_um"], latch["lp_um"]
    mos(pmos, "mckp", "clkb", "CLK", "VDDD", wp, lp)  # clkb = not CLK
    mos(nmos, "mckn", "clkb", "CLK", "VSS", wn, ln)
    mos(pmos, "mdp1", "ip", "D", "VDDD", wp, lp)  # qb = not D while CLK low
    mos(pmos, "mdp2", "qb", "CLK", "ip", wp, lp)
    mos(nmos, "mdn2", "qb", "clkb", "in", wn, ln)
    mos(nmos, "mdn1", "in", "D", "VSS", wn, ln)
    mos(pmos, "mqp", "q", "qb", "VDDD", wp, lp)  # q = not qb
    mos(nmos, "mqn", "q", "qb", "VSS", wn, ln)
    mos(pmos, "mfp1", "bp", "q", "VDDD", wp, lp)  # qb = not q while CLK high
    mos(pmos, "mfp2", "qb", "clkb", "bp", wp, lp)
    mos(nmos, "mfn2", "qb", "CLK", "bn", wn, ln)
    mos(nmos, "mfn1", "bn", "q", "VSS", wn, ln)

    # reduced-swing driver between VSWL and VSWH
    wn, ln, wp, lp = driver["wn_um"], driver["ln_um"], driver["wp_um"], driver["lp_um"]
    mos(pmos, "mgpp", "gp", "qb", "VSWH", wp, lp)  # gp = not qb, so D = 1 steers to IOUTP
    mos(nmos, "mgpn", "gp", "qb", "VSWL", wn, ln)
    mos(pmos, "mgnp", "gn", "q", "VSWH", wp, lp)  # gn = not q
    mos(nmos, "mgnn", "gn", "q", "VSWL", wn, ln)


def current_cell(n: int, sizes: dict) -> h.Module:
    if n not in NAMES:
        raise ValueError(f"no cell of {n} units; the cells are {sorted(NAMES)}")
    unit, cascode = sizes["unit"], sizes["cascode"]
    devices = Devices(NAMES[n], PORTS)
    mos, nmos = devices.mos, HV_NMOS

    # unit sources and cascodes
    # Each unit is its own device rather than m=n, so that the layout's n slices match one to one.
    for k in range(n):
        suffix = "" if n == 1 else str(k)
        src = "src" + suffix
        mos(nmos, "msrc" + suffix, src, "VBIAS", "VSS", unit["w_um"], unit["l_um"])
        mos(nmos, "mcas" + suffix, "tail", "VCAS", src, cascode["w_um"], cascode["l_um"])

    steering(devices, n, sizes)
    return devices.module
