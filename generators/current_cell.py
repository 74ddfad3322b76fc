"""Hdl21 generator of the current cell of n units (unit_cell, cell_2u, cell_4u).

Topology and port order are those of the unit_cell contract: n unit sources,
n cascode fingers and n switch fingers on each side, drawn as n separate
devices (not m=n) so that the layout's n copies match one to one; one clocked
latch with complementary outputs and one reduced-swing driver (SRD).

Sizes come in micrometres (the sizes file's *_um keys) and are written with the
u suffix, because the kit's sg13_hv_nmos and sg13_hv_pmos subcircuits take w and
l in metres.
"""

from decimal import Decimal

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosHvParams
from ihp_hdl21.primitives import HV_NMOS, HV_PMOS

PORTS = ["IOUTP", "IOUTN", "D", "CLK", "VBIAS", "VCAS", "VSWH", "VSWL", "VDDD", "VSS"]
NAMES = {1: "unit_cell", 2: "cell_2u", 4: "cell_4u"}


def um(value) -> h.Prefixed:
    """A length or width in micrometres, exactly as the sizes file gives it."""
    return h.Prefixed(number=Decimal(str(value)), prefix=µ)


def current_cell(n: int, sizes: dict) -> h.Module:
    """The cell of n units, named unit_cell, cell_2u or cell_4u.

    sizes holds the sizes file's tables: unit, cascode, switch, latch, driver.
    """
    if n not in NAMES:
        raise ValueError(f"no cell of {n} units; the cells are {sorted(NAMES)}")
    unit, cas, sw = sizes["unit"], sizes["cascode"], sizes["switch"]
    lat, drv = sizes["latch"], sizes["driver"]

    m = h.Module(name=NAMES[n])
    net = {}
    for name in PORTS:
        net[name] = m.add(h.Port(name=name))

    def node(name):
        if name not in net:
            net[name] = m.add(h.Signal(name=name))
        return net[name]

    def mos(dev, name, d, g, s, w, l):
        b = "VSS" if dev is HV_NMOS else "VDDD"
        params = IhpMosHvParams(w=um(w), l=um(l))
        inst = dev(params)(d=node(d), g=node(g), s=node(s), b=node(b))
        m.add(inst, name=name)

    N, P = HV_NMOS, HV_PMOS

    # Analog stack: n unit slices, each a source and its cascode finger; all
    # cascode drains share the tail, and the switch fingers share it too.
    for k in range(n):
        i = "" if n == 1 else str(k)
        src = "src" + i
        mos(N, "msrc" + i, src, "VBIAS", "VSS", unit["w_um"], unit["l_um"])
        mos(N, "mcas" + i, "tail", "VCAS", src, cas["w_um"], cas["l_um"])
    for k in range(n):
        i = "" if n == 1 else str(k)
        mos(N, "mswp" + i, "IOUTP", "gp", "tail", sw["w_um"], sw["l_um"])
        mos(N, "mswn" + i, "IOUTN", "gn", "tail", sw["w_um"], sw["l_um"])

    # Latch on VDDD/VSS: transparent while CLK is low, holds while CLK is high.
    wn, ln, wp, lp = lat["wn_um"], lat["ln_um"], lat["wp_um"], lat["lp_um"]
    mos(P, "mckp", "clkb", "CLK", "VDDD", wp, lp)  # clkb = not CLK
    mos(N, "mckn", "clkb", "CLK", "VSS", wn, ln)
    mos(P, "mdp1", "ip", "D", "VDDD", wp, lp)  # qb = not D while CLK low
    mos(P, "mdp2", "qb", "CLK", "ip", wp, lp)
    mos(N, "mdn2", "qb", "clkb", "in", wn, ln)
    mos(N, "mdn1", "in", "D", "VSS", wn, ln)
    mos(P, "mqp", "q", "qb", "VDDD", wp, lp)  # q = not qb
    mos(N, "mqn", "q", "qb", "VSS", wn, ln)
    mos(P, "mfp1", "bp", "q", "VDDD", wp, lp)  # qb = not q while CLK high
    mos(P, "mfp2", "qb", "clkb", "bp", wp, lp)
    mos(N, "mfn2", "qb", "CLK", "bn", wn, ln)
    mos(N, "mfn1", "bn", "q", "VSS", wn, ln)

    # Reduced-swing driver: high level VSWH, low level VSWL.
    wn, ln, wp, lp = drv["wn_um"], drv["ln_um"], drv["wp_um"], drv["lp_um"]
    mos(P, "mgpp", "gp", "qb", "VSWH", wp, lp)  # gp = not qb, so D = 1 steers to IOUTP
    mos(N, "mgpn", "gp", "qb", "VSWL", wn, ln)
    mos(P, "mgnp", "gn", "q", "VSWH", wp, lp)  # gn = not q
    mos(N, "mgnn", "gn", "q", "VSWL", wn, ln)
    return m
