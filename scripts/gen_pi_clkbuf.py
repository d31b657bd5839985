#!/usr/bin/env python3
"""Generator of the pi_slice and clkbuf schematics: one device list each -> circuits/pi_slice.sch and
circuits/clkbuf.sch (xschem, the project's ASAP7 symbols), or a SPICE subckt for hand runs.

    python3 scripts/gen_pi_clkbuf.py sch                  write both schematics (run from the project's root)
    python3 scripts/gen_pi_clkbuf.py spice [key=value]    print both subckts, sizes overridable for sweeps

The schematics are generated files: change the sizes or the topology here and run it again. The netlist that
the build makes from them (make netlist) holds the same devices and capacitors as the `spice` output.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

P = dict(
    u=1,          # fins of the LSB weight unit (both devices of its stack)
    cint=55,       # integration capacitor, fF
    pre=80,       # precharge PMOS fins
    drvp=6, drvn=4,   # NAND drivers of the unit gates: PMOS / NMOS fins
    prep=8, pren=16,   # NAND drivers of the precharge PMOS
    tgn=3, tgp=3,     # transmission gate fins
    edn=1, edp=1,     # edge-detector inverter chain
    nrp=2, nrn=2,     # edge-detector NAND
    kp=2, kn=1,       # comparator inverter
    ced=1.0,          # delay-chain capacitors, fF
    srp=4, srn=4,     # SR latch NANDs (drive out_p/out_n)
    sip=2, sin=2,     # pulse inverters of the complementary pull-downs
    sd=8,             # complementary pull-downs on out_p / out_n
    bip=1, bin_=1,    # code inverters
    cbp1=4, cbn1=3, cbp2=16, cbn2=11,   # clkbuf
)


def parse(args):
    for a in args:
        k, v = a.split("=")
        P[k] = type(P[k])(float(v)) if isinstance(P[k], int) and "." in v else type(P[k])(v)


class Cell:
    def __init__(self, name, ports, text):
        self.name, self.ports, self.text = name, ports, text
        self.devs = []   # (name, kind, d, g, s, b, nfin)
        self.caps = []   # (name, a, b, value)

    def n(self, name, d, g, s, nfin):
        self.devs.append((name, "nmos_lvt", d, g, s, "vss", nfin))

    def p(self, name, d, g, s, nfin):
        self.devs.append((name, "pmos_lvt", d, g, s, "vdd", nfin))

    def c(self, name, a, value):
        self.caps.append((name, a, "vss", value))

    def inv(self, name, a, y, pf, nf):
        self.p(f"N{name}P", y, a, "vdd", pf)
        self.n(f"N{name}N", y, a, "vss", nf)

    def nand2(self, name, a, b, y, pf, nf):
        # a is the input next to the output (top of the NMOS stack)
        self.p(f"N{name}PA", y, a, "vdd", pf)
        self.p(f"N{name}PB", y, b, "vdd", pf)
        self.n(f"N{name}NA", y, a, f"{name.lower()}_m", nf)
        self.n(f"N{name}NB", f"{name.lower()}_m", b, "vss", nf)

    def nor2(self, name, a, b, y, pf, nf):
        # a is the input next to the output (bottom of the PMOS stack)
        self.p(f"N{name}PB", f"{name.lower()}_m", b, "vdd", pf)
        self.p(f"N{name}PA", y, a, f"{name.lower()}_m", pf)
        self.n(f"N{name}NA", y, a, "vss", nf)
        self.n(f"N{name}NB", y, b, "vss", nf)

    def tg(self, name, a, y, en, enb, nf, pf):
        self.n(f"N{name}N", y, en, a, nf)
        self.p(f"N{name}P", y, enb, a, pf)

    def nets(self):
        out = []
        for d in self.devs:
            for net in d[2:5]:
                if net not in out and net not in ("vdd", "vss"):
                    out.append(net)
        for c in self.caps:
            if c[1] not in out:
                out.append(c[1])
        for p in self.ports:
            if p not in out and p not in ("vdd", "vss"):
                out.append(p)
        return out

    def wire_loads(self):
        for i, net in enumerate(self.nets()):
            self.c(f"CW{i + 1}", net, "'cw_local*wscale*cscale'")

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for name, kind, d, g, s, b, nfin in self.devs:
            lines.append(f"{name} {d} {g} {s} {b} {kind} l=20n nfin={nfin}")
        for name, a, b, value in self.caps:
            lines.append(f"{name} {a} {b} {value} m=1")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def sch(self):
        out = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        out.append("T {" + self.text + "} -1200 -1600 0 0 0.3 0.3 {}")
        lab = [0]

        def label(x, y, net):
            lab[0] += 1
            out.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{lab[0]} lab={net}}}")

        inputs = [p for p in self.ports if p.startswith(("c", "in")) and p not in ("vdd", "vss")]
        for i, port in enumerate(self.ports):
            sym = "iopin.sym" if port in ("vdd", "vss") else ("ipin.sym" if port in inputs else "opin.sym")
            out.append(f"C {{{sym}}} -800 {-1000 + 40 * i} 0 0 {{name=p{i + 1} lab={port}}}")
        for i, (name, kind, d, g, s, b, nfin) in enumerate(self.devs):
            x, y = 200 * (i % 10), 150 * (i // 10)
            sym = "asap7_nfet.sym" if kind.startswith("n") else "asap7_pfet.sym"
            out.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} model={kind} l=20n nfin={nfin}}}")
            label(x + 20, y - 30, d)
            label(x - 20, y, g)
            label(x + 20, y + 30, s)
            label(x + 20, y, b)
        y0 = 150 * (len(self.devs) // 10 + 2)
        for i, (name, a, b, value) in enumerate(self.caps):
            x, y = 120 * (i % 15), y0 + 150 * (i // 15)
            out.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value=\"{value}\"}}")
            label(x, y - 30, a)
            label(x, y + 30, b)
        return "\n".join(out) + "\n"


PI_TEXT = """pi_slice: 6-bit current-integrating phase interpolator, 148 devices, static CMOS decoding inside (no decoder: binary-weighted unit widths)
This sheet is generated by scripts/gen_pi_clkbuf.py from its device list: edit that script and run it again (python3 scripts/gen_pi_clkbuf.py sch).
Codes: c5 c4 pick the quadrant (lead phase I, Q, Ib, Qb for codes 0, 16, 32, 48), c3..c0 = n put n of 16 unit fins on the lag phase (62.5 ps later), 16 - n on the leading.
Topology:
- Code inverters NIC0..NIC5 (1/1 fins) give c0b..c5b; the unit bit switches and the mux gates take the code levels directly, they are static.
- Quadrant mux, two levels of transmission gates. Level 1 (c5, NM1*): xi = c5 ? cki_n : cki_p, xib = c5 ? cki_p : cki_n, xq = c5 ? ckq_n : ckq_p, xqb = c5 ? ckq_p : ckq_n.
  Level 2 (c4, NM2*): lead = c4 ? xq : xi, lag = c4 ? xib : xq, leadb = c4 ? xqb : xib, lagb = c4 ? xi : xqb. Every clock pin, every level-1 line and every
  level-2 line sees the same gates, so the four quadrants share one fixed delay and the step at a quadrant boundary is an ordinary step.
- Two integrators: A (node xa) times the rising edge of out_p from lead/lag, B (node xb) its falling edge from leadb/lagb, 125 ps later.
  For A: gla = NAND(leadb, lagb) = lead OR lag drives the leading units from the leading rising edge to the lag falling edge; gga = NAND(lagb, vdd) = lag drives the
  lag units, through a NAND of the same size with lagb on the same (top) input, so that both unit-gate lines have the same edge and delay.
  Unit stack i (i = 0..3, 2^i fins each device): bit switch on top (NULAi gate c_ib on the leading side, NUGAi gate c_i on the lag side), phase device below
  (NGLAi gate gla, NGGAi gate gga). NULFA (gate vdd) is the fixed 1-fin lead unit that makes 16 - n; NUGFA (gate vss) a dummy lag unit so that gla and gga
  both carry 16 fins of phase gates at every code. Bit switches on top: the node sees the same 16 fins of on-stacks at every code.
  Precharge: NPREA, gate pra = NAND(leadb, lagb) (NDAP), on while lead and lag are both low (62.5 ps of each period). B is the same with lead/lag.
  The lag line carries one NAND input more than the leading line (NDAG), which delays the lag units by about 2 ps at tt; this partly makes up for the
  precharge turning off a few ps after the leading units turn on (that overlap takes charge from the leading units only). Equal dummy loads made the
  in-quadrant step 3.5 ps and the boundary step 9.6 ps at tt, so there are none.
- Why it is linear: the charge taken from the node is the integral of (fins on) x f(V), one fin's current at node voltage V. With both phases on the
  fins on grow as 16 (t - t_lead) - n T/4, so the node reaches any fixed level at t_lead + K + n T/64 for any f(V) and any node capacitance:
  3.9 ps a code, whatever the corner, as long as the crossing falls after the lag edge and before the window closes (187.5 ps after lead).
  A crossing before the lag edge (small n, fast corner) errs by at most n/16 of the missing time, so the fast corner stays inside the step limit.
- Comparator and edge detector: NKA inverter on xa; NEA1..NEA3 (with CEA1, CEA2) delay its output; NAND NEAN makes pla, a low pulse of 15 to 40 ps
  at the falling crossing of xa only. A node still low from its own cycle makes no pulse, so it can't hold the latch against the other node.
- Output: SR latch of two NANDs (NSRP, NSRN). pla low sets out_p high, plb low sets out_n high; each output rises one NAND delay after its own crossing,
  so out_n is the complement of out_p with its rising edge T/2 after out_p's. Each pulse also drives, through an inverter (NSAP/NSAN,
  NSBP/NSBN), an NMOS pull-down on the other output (NSAD on out_n, NSBD on out_p), so the other output falls as this one rises rather than
  one NAND delay later: the latches take out_p and out_n (through their clkbufs) as clk and clkb, and a double-tail latch whose clkb falls
  late starts its second stage after both first-stage nodes have run down, and decides at random.
Sizes and reasons:
- Units: 1 fin for the LSB, binary 1/2/4/8: the smallest fin keeps the node capacitance and the power low; a stack of two 1-fin devices takes about 25 uA.
- CIA, CIB 55 fF: 16 fins take the node to the comparator threshold in about 75 ps at tt (50 at ff, 110 at ss), so codes 0..15 cross between the lag edge
  and the window's end at every corner (code 15 at ss about 30 ps before the window closes). Power about 0.3 mW for the slice at tt.
- NPREA/B 80 fins, driver NAND 8 P / 16 N: the 16-fin pull-down turns the precharge on fast enough to refill the node within the reset window at ss (so
  the start level does not depend on where the previous crossing fell); the 8-fin pull-up keeps its turn-off close to the units' turn-on: a late turn-off
  takes charge from the leading units only and shortens the in-quadrant step.
- Unit-gate NANDs 6 P / 4 N: 16 fins of phase gates plus wire in about 5 ps edges. Transmission gates 3/3 fins: about 2 kohm into about 1 fF of NAND inputs.
- Comparator NKA 2 P / 1 N: threshold below mid-supply, small load on the node. Edge-detector chain 1/1 fins with 1 fF per stage: a pulse long enough to
  flip the latch at ss and short enough to end before the other node crosses. Pulse NAND 2/2.
- SR NANDs 4/4 fins: each output drives a clkbuf input, two route loads and the other NAND: edges about 10 ps at tt, under 20 ps at ss.
- Complementary pull-downs NSAD/NSBD 8 fins, twice the NAND's 4-fin PMOS that holds the output high until the other output has risen,
  so the pull-down wins at once; their pulse inverters 2/2 fins, a small extra load on the pulse.
Wire load: 'cw_local*wscale*cscale' on every net but vdd/vss (CW*).
"""
CB_TEXT = """clkbuf: local clock buffer, non-inverting: two static CMOS inverters (4 devices).
This sheet is generated by scripts/gen_pi_clkbuf.py from its device list: edit that script and run it again (python3 scripts/gen_pi_clkbuf.py sch).
NI1 (P 4, N 3 fins): small input load on the interpolator output (about 0.35 fF of gates); fan-out about 4 into NI2.
NI2 (P 16, N 11 fins): drives four to six latch clock pins (0.75 to 1.2 fF each, measured by pi_lin) plus their routes (0.5 fF each, 1.15x at ss)
with 20-80 % edges under 15 ps at every corner (12/8 fins gave 16 to 18 ps at ss).
P/N ratio 3/2 for equal rise and fall on ASAP7 LVT, so the duty cycle of the interpolator output is kept.
Wire load: 'cw_local*wscale*cscale' on every net but vdd/vss (CW*).
"""


def pi_slice():
    c = Cell("pi_slice", ["cki_p", "cki_n", "ckq_p", "ckq_n", "c0", "c1", "c2", "c3", "c4", "c5",
                          "out_p", "out_n", "vdd", "vss"], PI_TEXT)
    # code inverters
    for i in range(6):
        c.inv(f"IC{i}", f"c{i}", f"c{i}b", P["bip"], P["bin_"])
    # level 1 mux (c5): xi = c5 ? ib : i ; xib = c5 ? i : ib ; xq = c5 ? qb : q ; xqb = c5 ? q : qb
    n, p = P["tgn"], P["tgp"]
    for out, a0, a1 in (("xi", "cki_p", "cki_n"), ("xib", "cki_n", "cki_p"),
                        ("xq", "ckq_p", "ckq_n"), ("xqb", "ckq_n", "ckq_p")):
        c.tg(f"M1{out.upper()}0", a0, out, "c5b", "c5", n, p)
        c.tg(f"M1{out.upper()}1", a1, out, "c5", "c5b", n, p)
    # level 2 mux (c4): lead = c4 ? xq : xi ; lag = c4 ? xib : xq ; leadb = c4 ? xqb : xib ; lagb = c4 ? xi : xqb
    for out, a0, a1 in (("lead", "xi", "xq"), ("lag", "xq", "xib"),
                        ("leadb", "xib", "xqb"), ("lagb", "xqb", "xi")):
        c.tg(f"M2{out.upper()}0", a0, out, "c4b", "c4", n, p)
        c.tg(f"M2{out.upper()}1", a1, out, "c4", "c4b", n, p)
    # unit-gate drivers and precharge drivers
    for side, ld, lg, pl, pg in (("A", "leadb", "lagb", "lead", "lag"), ("B", "lead", "lag", "leadb", "lagb")):
        s = side.lower()
        c.nand2(f"D{side}L", ld, lg, f"gl{s}", P["drvp"], P["drvn"])        # lead units: on from lead rise to lag fall
        c.nand2(f"D{side}G", lg, "vdd", f"gg{s}", P["drvp"], P["drvn"])     # lag units: lag, through a matched NAND
        # no dummy gate on the leading line: the lag line's one NAND input more (the lag-unit driver) is kept
        node = f"x{s}"
        c.nand2(f"D{side}P", ld, lg, f"pr{s}", P["prep"], P["pren"])    # precharge: low while lead and lag are low
        c.p(f"NPRE{side}", node, f"pr{s}", "vdd", P["pre"])
        for i in range(4):
            w = P["u"] * 2 ** i
            c.n(f"NUL{side}{i}", node, f"c{i}b", f"ml{s}{i}", w)    # bit switch: lead side when c_i = 0
            c.n(f"NGL{side}{i}", f"ml{s}{i}", f"gl{s}", "vss", w)
            c.n(f"NUG{side}{i}", node, f"c{i}", f"mg{s}{i}", w)     # bit switch: lag side when c_i = 1
            c.n(f"NGG{side}{i}", f"mg{s}{i}", f"gg{s}", "vss", w)
        w = P["u"]
        c.n(f"NULF{side}", node, "vdd", f"mlf{s}", w)             # fixed unit on the leading side
        c.n(f"NGLF{side}", f"mlf{s}", f"gl{s}", "vss", w)
        c.n(f"NUGF{side}", node, "vss", f"mgf{s}", w)             # dummy unit on the lag side (always off)
        c.n(f"NGGF{side}", f"mgf{s}", f"gg{s}", "vss", w)
        c.caps.append((f"CI{side}", node, "vss", f"'{P['cint']}f*cscale'"))
        # comparator inverter, then a falling-edge detector: set/reset pulse (active low) while the comparator
        # output has risen and its triple-inverted copy has not yet fallen
        c.inv(f"K{side}", node, f"k{s}", P["kp"], P["kn"])
        c.inv(f"E{side}1", f"k{s}", f"e{s}1", P["edp"], P["edn"])
        c.inv(f"E{side}2", f"e{s}1", f"e{s}2", P["edp"], P["edn"])
        c.inv(f"E{side}3", f"e{s}2", f"e{s}3", P["edp"], P["edn"])
        for k in (1, 2):   # delay capacitors that set the pulse width
            c.caps.append((f"CE{side}{k}", f"e{s}{k}", "vss", f"'{P['ced']}f*cscale'"))
        c.nand2(f"E{side}N", f"k{s}", f"e{s}3", f"pl{s}", P["nrp"], P["nrn"])
    # SR latch of NANDs: set by pla low (A crossing), reset by plb low (B crossing)
    c.nand2("SRP", "pla", "out_n", "out_p", P["srp"], P["srn"])
    c.nand2("SRN", "plb", "out_p", "out_n", P["srp"], P["srn"])
    # complementary edges: the pulse that sets one output also pulls the other down at once, so that out_n
    # falls as out_p rises (and out_p as out_n rises) instead of one NAND delay later
    c.inv("SA", "pla", "sa", P["sip"], P["sin"])
    c.n("NSAD", "out_n", "sa", "vss", P["sd"])
    c.inv("SB", "plb", "sb", P["sip"], P["sin"])
    c.n("NSBD", "out_p", "sb", "vss", P["sd"])
    c.wire_loads()
    return c


def clkbuf():
    c = Cell("clkbuf", ["in", "out", "vdd", "vss"], CB_TEXT)
    c.inv("I1", "in", "mid", P["cbp1"], P["cbn1"])
    c.inv("I2", "mid", "out", P["cbp2"], P["cbn2"])
    c.wire_loads()
    return c


if __name__ == "__main__":
    mode = sys.argv[1]
    parse(sys.argv[2:])
    cells = [pi_slice(), clkbuf()]
    for cell in cells:
        print(f"* {cell.name}: {len(cell.devs)} devices", file=sys.stderr)
    if mode == "spice":
        sys.stdout.write("".join(cell.spice() for cell in cells))
    else:
        for cell in cells:
            (ROOT / "circuits" / f"{cell.name}.sch").write_text(cell.sch())
