import math
import sys

from dapsim import lookup, tables

CDET = 262.5e-15
CORNERS = ("tt", "ss", "ff", "ff_hot")
BIAS = 100e-9                 # one VBP unit into the mirror 1 gate bus
SINK_UNITS = 2                # mirror 2 units of diode sink on the mirror 2 gate bus
HELPER = 1                    # mirror 1 unit as a diode on the mirror 1 gate bus
CCOMP = 120e-15               # MIM capacitor on n1

# sizes of each attempt (W, L in um)
ATTEMPTS = {
    "a1": dict(p1=(2, 8), n2=(3, 10), f1=(4, 0.5), f2=(8, 1), sink=(3, 10)),
    "a2": dict(p1=(2, 6), n2=(3, 8), f1=(4, 0.5), f2=(8, 1), sink=(3, 8)),
}


def device(table, w, l, vgs, vds, vsb=0.0):
    names = ("ID", "GM/ID", "GMB/ID", "CGG", "CGS", "CGD")
    values = [lookup.lookup(table, name, W=w, L=l, VGS=vgs, VDS=vds, VSB=vsb) for name in names]
    return dict(zip(("id", "gm_id", "gmb_id", "cgg", "cgs", "cgd"), values))


def vgs_for(table, current, w, l, vds, vsb=0.0):
    def error(gate):
        return math.log(lookup.lookup(table, "ID", W=w, L=l, VGS=gate, VDS=vds, VSB=vsb) / current)
    low, high = 0.0, 1.2
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if error(middle) < 0 else (low, middle)
    return (low + high) / 2


def khz(g, c):
    return g / (2 * math.pi * c) / 1e3


def report(name, sizes, corner, idet):
    pmos = tables.load("sg13_lv_pmos", corner)
    nmos = tables.load("sg13_lv_nmos", corner)
    vdd = {"tt": 1.0, "ss": 0.95, "ff": 1.05, "ff_hot": 0.95}[corner]

    # mirror 1 and its PMOS follower, body on source
    w1, l1 = sizes["p1"]
    vsg1 = lookup.diode_vgs(pmos, idet, w1, l1)
    m1 = device(pmos, w1, l1, vsg1, vsg1)
    wf, lf = sizes["f1"]
    vsgf = vgs_for(pmos, BIAS, wf, lf, vdd - vsg1)
    f1 = device(pmos, wf, lf, vsgf, vdd - vsg1)
    gm1, gmf = m1["gm_id"] * idet, f1["gm_id"] * BIAS + m1["gm_id"] * idet * HELPER
    pd = vdd - vsg1 - vsgf
    c_pd = CDET + f1["cgd"] + 0.1 * f1["cgs"]
    c_g1 = (9 + HELPER) * m1["cgg"] + f1["cgs"] + 20e-15          # 20 fF of wells and wiring
    loop1 = khz(gm1 * f1["gm_id"] * BIAS / gmf, c_pd)
    bus1 = khz(gmf, c_g1)

    # mirror 2 and its NMOS follower into a diode sink
    w2, l2 = sizes["n2"]
    i2 = 4 * idet
    vgs2 = lookup.diode_vgs(nmos, i2, w2, l2)
    m2 = device(nmos, w2, l2, vgs2, vgs2)
    ws, ls = sizes["sink"]
    sink = lookup.lookup(nmos, "ID", W=ws, L=ls, VGS=vgs2, VDS=vgs2) * SINK_UNITS
    wf2, lf2 = sizes["f2"]
    vgsf2 = vgs_for(nmos, sink, wf2, lf2, vdd - vgs2, vsb=min(vgs2, 0.4))
    f2 = device(nmos, wf2, lf2, vgsf2, vdd - vgs2, vsb=min(vgs2, 0.4))
    gm2, gmf2, gmb2 = m2["gm_id"] * i2, f2["gm_id"] * sink, f2["gmb_id"] * sink
    gsink = sink * m2["gm_id"]
    gain2 = gmf2 / (gmf2 + gmb2 + gsink)
    c_n1 = CCOMP + f2["cgd"] + 15e-15        # drains of mirror 1 outputs, pair gates
    c_g2 = (5 + SINK_UNITS) * m2["cgg"] + f2["cgs"] + 10e-15
    loop2 = khz(gm2 * gain2, c_n1)
    bus2 = khz(gmf2 + gmb2 + gsink, c_g2)

    print(f"{name} {corner} {idet * 1e9:.0f} nA")
    print(f"  M1 {w1}/{l1}: VSG {vsg1:.3f} V, gm/ID {m1['gm_id']:.1f}, gm {gm1 * 1e9:.0f} nS, CGG {m1['cgg'] * 1e15:.1f} fF")
    print(f"  F1 {wf}/{lf} at {BIAS * 1e9:.0f} nA: VSG {vsgf:.3f} V, gm/ID {f1['gm_id']:.1f}, gm {gmf * 1e9:.0f} nS, "
          f"CGS {f1['cgs'] * 1e15:.1f} fF, CGD {f1['cgd'] * 1e15:.2f} fF, PD {pd:.3f} V")
    print(f"  PD loop {loop1:.0f} kHz ({c_pd * 1e15:.0f} fF), gate bus 1 pole {bus1:.0f} kHz ({c_g1 * 1e15:.0f} fF)")
    print(f"  M3 {w2}/{l2}: VGS {vgs2:.3f} V, gm/ID {m2['gm_id']:.1f}, gm {gm2 * 1e9:.0f} nS, CGG {m2['cgg'] * 1e15:.1f} fF")
    print(f"  F2 {wf2}/{lf2} at {sink * 1e9:.1f} nA: VGS {vgsf2:.3f} V, gm/ID {f2['gm_id']:.1f}, gain {gain2:.2f}, "
          f"n1 {vgs2 + vgsf2:.3f} V")
    print(f"  n1 loop {loop2:.0f} kHz ({c_n1 * 1e15:.0f} fF), gate bus 2 pole {bus2:.0f} kHz ({c_g2 * 1e15:.0f} fF)")


for name in sys.argv[1:] or ATTEMPTS:
    for corner in CORNERS:
        for idet in (1e-9, 10e-9, 100e-9):
            try:
                report(name, ATTEMPTS[name], corner, idet)
            except lookup.QueryError as error:
                print(f"{name} {corner} {idet * 1e9:.0f} nA: outside the tables ({error})")
