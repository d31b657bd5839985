#!/usr/bin/env python3
"""Fit the bench channel's ladder (benches/channel.spice) to a distributed FR-4 stripline, one leg.

The target line (Stabaud specification, section Channel), one leg of a differential pair taken as an
uncoupled 50 ohm line:
  - length 0.20 m, 50 ohm at 1 GHz;
  - dielectric: Djordjevic-Sarkar (causal wideband Debye), Dk 4.0 and tan d 0.02 at 1 GHz,
        eps(w) = eps_inf + d_eps / (m2 - m1) * log10((w2 + j w) / (w1 + j w)),  w1 = 1e4, w2 = 1e12 rad/s,
    eps_inf and d_eps set so that eps(1 GHz) = Dk (1 - j tan d);
  - copper: 5.8e7 S/m, 17.5 um thick, 1 um rms roughness (Hammerstad),
        Rs = sqrt(pi f mu0 / sigma),  Kr = 1 + (2/pi) atan(1.4 (h_rms / delta)^2),
        R_ac = Kr Rs / w,  R_dc = 1 / (sigma w t),  Z_cond = sqrt(R_dc^2 + R_ac^2) + j R_ac   (per metre);
  - per metre: Z = Z_cond + j w Lx, Y = j w Cv eps(w), with Lx = Z0 sqrt(Dk) / c0 and Cv = 1 / (Lx c0^2);
  - 150 fF of pad and ESD to ground at each end; the loss is |S21| in 50 ohm a side;
  - the strip width w is the one figure solved for: 15.0 dB at 8 GHz, pads included.

The ladder (one leg): pad, three pi sections, a lossless T line, three pi sections, pad.
  - A section has 1/K = 1/40 of the line's L and C: L = Lx len / (K N), C = Cv Dk len / (K N), N = 6.
  - Series arm: R0 = R_dc len / N, four skin pairs Rk || Lk (corner fk = Rk / (2 pi Lk)), then L.
  - Shunt arm: C and the duals of the four pairs, series branches Rgk = Z0^2 / Rk with Cgk = Lk / Z0^2,
    so that Z_pairs / Y_pairs = Z0^2 (the distortionless condition); R0 has no dual (no DC path).
  - Each ladder starts and ends on half a shunt arm; the T line has Z0 = 50 ohm and delay td.

The fit:
  1. Start: the four corners fixed at 0.05, 0.6, 3.6 and 17 GHz, Rk from a non-negative least-squares split
     of the low-loss estimate of the loss resistance of a section, (R_line / 2 + G_line Z0^2 / 2) len / N,
     less R0 / 2, from 0.05 to 30 GHz (constant tan d here: a starting estimate only); Rk at least 0.1 ohm.
  2. Rk and fk (as logarithms) by least squares of the ladder's |S21| in dB against the target's, 300
     points from 10 MHz to 20 GHz and 8 GHz once more with weight 30 (8 GHz pinned).
  3. td by least squares of the unwrapped phase of S21 against the target's, 0.5 to 16 GHz, from the start
     td = len sqrt(Dk) / c0 (1 - 1/K).
  4. Values rounded to 4 significant figures; the duals from the rounded Rk and Lk.

Usage (from the project's root):

    .venv/bin/python scripts/fit_channel.py            # fit; print the values and the deck's element lines
    .venv/bin/python scripts/fit_channel.py --check    # also compare with benches/channel.spice: exit 1
                                                       # when a value there differs by more than 0.5 %
                                                       # (--deck FILE compares another copy instead)
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares, nnls

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "channel.spice"

# --- the target line -------------------------------------------------------------------------------------
C0 = 299792458.0          # m/s
MU0 = 4e-7 * np.pi        # H/m
LEN = 0.20                # m
Z0 = 50.0                 # ohm, the line and the reference, a side
DK = 4.0                  # at F0
TAND = 0.02               # at F0
F0 = 1e9                  # Hz
M1, M2 = 4.0, 12.0        # log10 of the Debye span, rad/s
SIGMA = 5.8e7             # S/m
T_CU = 17.5e-6            # m, half-ounce copper
H_RMS = 1.0e-6            # m, rms roughness
C_PAD = 150e-15           # F, pad and ESD at each end

LX = Z0 * np.sqrt(DK) / C0          # H/m, external inductance
CV = 1 / (LX * C0**2)               # F/m, capacitance per metre with eps = 1
TAU = LEN * np.sqrt(DK) / C0        # s, the line's delay (at F0)

# --- the ladder ------------------------------------------------------------------------------------------
K = 40                    # L and C of a section: 1/K of the line's, spread over N sections
N = 6                     # sections a leg, N_BEFORE before the T line and the rest after it
N_BEFORE = 3
CORNERS0 = [0.05e9, 0.6e9, 3.6e9, 17e9]     # Hz, starting corners of the four skin pairs

# --- the fit ---------------------------------------------------------------------------------------------
F_MAG = np.concatenate([np.geomspace(10e6, 20e9, 300), [8e9]])
W_MAG = np.concatenate([np.ones(300), [30.0]])
F_PHASE = np.linspace(0.5e9, 16e9, 400)
TOLERANCE = 0.005         # --check: largest relative difference of a deck value


# --- two-ports (ABCD matrices, shape 2 x 2 x frequencies) ------------------------------------------------
def shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.array([[one, zero], [y, one]])


def series(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.array([[one, z], [zero, one]])


def cascade(*parts):
    m = parts[0]
    for p in parts[1:]:
        m = np.einsum("ijf,jkf->ikf", m, p)
    return m


def line(gamma_len, zc):
    ch, sh = np.cosh(gamma_len), np.sinh(gamma_len)
    return np.array([[ch, zc * sh], [sh / zc, ch]])


def s21(m):
    a, b, c, d = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
    return 2 / (a + b / Z0 + c * Z0 + d)


def loss_db(m):
    return -20 * np.log10(np.abs(s21(m)))


# --- the target line -------------------------------------------------------------------------------------
def eps_ds(f):
    """Djordjevic-Sarkar permittivity, eps(F0) = DK (1 - j TAND)."""
    g = lambda w: np.log10((10**M2 + 1j * w) / (10**M1 + 1j * w)) / (M2 - M1)
    g0 = g(2 * np.pi * F0)
    d_eps = -DK * TAND / g0.imag
    eps_inf = DK - d_eps * g0.real
    return eps_inf + d_eps * g(2 * np.pi * f)


def skin_rs(f):
    return np.sqrt(np.pi * f * MU0 / SIGMA)


def roughness_kr(f):
    delta = 1 / np.sqrt(np.pi * f * MU0 * SIGMA)
    return 1 + 2 / np.pi * np.arctan(1.4 * (H_RMS / delta) ** 2)


def r_dc(w):
    return 1 / (SIGMA * w * T_CU)       # ohm/m


def z_cond(f, w):
    r_ac = roughness_kr(f) * skin_rs(f) / w
    return np.sqrt(r_dc(w) ** 2 + r_ac**2) + 1j * r_ac


def target(f, w):
    """Pad, 0.20 m of the distributed line, pad."""
    om = 2 * np.pi * f
    z = z_cond(f, w) + 1j * om * LX
    y = 1j * om * CV * eps_ds(f)
    pad = shunt(1j * om * C_PAD)
    return cascade(pad, line(np.sqrt(z * y) * LEN, np.sqrt(z / y)), pad)


def solve_width():
    at8 = np.array([8e9])
    return brentq(lambda w: loss_db(target(at8, w))[0] - 15.0, 10e-6, 500e-6, maxiter=100)


# --- the ladder ------------------------------------------------------------------------------------------
def z_pairs(f, r, fc):
    """Four skin pairs in series, Rk || Lk with Lk = Rk / (2 pi fk)."""
    om = 2 * np.pi * f
    z = np.zeros_like(f, dtype=complex)
    for rk, fk in zip(r, fc):
        jxl = 1j * om * rk / (2 * np.pi * fk)
        z = z + rk * jxl / (rk + jxl)
    return z


def ladder(f, v):
    """Pad, N_BEFORE sections, T line, N - N_BEFORE sections, pad; v holds R0, L, C, r, fc, td."""
    om = 2 * np.pi * f
    zp = z_pairs(f, v["r"], v["fc"])
    arm = series(v["R0"] + zp + 1j * om * v["L"])
    y_arm = 1j * om * v["C"] + zp / Z0**2
    full, half = shunt(y_arm), shunt(y_arm / 2)
    th = om * v["td"]
    tline = np.array([[np.cos(th), 1j * Z0 * np.sin(th)], [1j * np.sin(th) / Z0, np.cos(th)]])
    pad = shunt(1j * om * C_PAD)

    def sections(n):
        parts = [half]
        for i in range(n):
            parts += [arm, half if i == n - 1 else full]
        return parts

    return cascade(pad, *sections(N_BEFORE), tline, *sections(N - N_BEFORE), pad)


# --- the fit ---------------------------------------------------------------------------------------------
def start(w):
    r0 = r_dc(w) * LEN / N
    f = np.geomspace(0.05e9, 30e9, 400)
    r_loss = (z_cond(f, w).real / 2 + 2 * np.pi * f * CV * DK * TAND * Z0**2 / 2) * LEN / N
    basis = np.array([(f / fk) ** 2 / (1 + (f / fk) ** 2) for fk in CORNERS0]).T
    r, _ = nnls(basis / r_loss[:, None], (r_loss - r0 / 2) / r_loss, maxiter=100)
    return dict(R0=r0, L=LX * LEN / (K * N), C=CV * DK * LEN / (K * N), r=np.maximum(r, 0.1),
                fc=np.array(CORNERS0), td=TAU * (1 - 1 / K))


def fit(w):
    v = start(w)
    target_db = loss_db(target(F_MAG, w))

    def with_pairs(x):
        return dict(v, r=np.exp(x[:4]), fc=np.exp(x[4:]))

    def mag_residual(x):
        return (loss_db(ladder(F_MAG, with_pairs(x))) - target_db) * W_MAG

    sol = least_squares(mag_residual, np.log(np.concatenate([v["r"], v["fc"]])), max_nfev=400)
    v = with_pairs(sol.x)

    target_phase = np.unwrap(np.angle(s21(target(F_PHASE, w))))

    def phase_residual(x):
        return np.unwrap(np.angle(s21(ladder(F_PHASE, dict(v, td=x[0] * 1e-9))))) - target_phase

    sol = least_squares(phase_residual, [v["td"] * 1e9], max_nfev=100)
    return dict(v, td=sol.x[0] * 1e-9)


def r4(x):
    return float(f"{x:.4g}")


def deck_values(v):
    """The deck's element values, rounded to 4 significant figures, keyed subckt.element."""
    rk = [r4(x) for x in v["r"]]
    lk = [r4(x / (2 * np.pi * fk)) for x, fk in zip(v["r"], v["fc"])]
    out = {"channel_series.R0": r4(v["R0"]), "channel_series.L0": r4(v["L"])}
    for k in range(4):
        out[f"channel_series.R{k + 1}"] = rk[k]
        out[f"channel_series.L{k + 1}"] = lk[k]
    for name, share in (("channel_shunt", 1.0), ("channel_shunt_half", 0.5)):
        out[f"{name}.C0"] = r4(r4(v["C"]) * share)
        for k in range(4):
            out[f"{name}.R{k + 1}"] = r4(r4(Z0**2 / rk[k]) / share)
            out[f"{name}.C{k + 1}"] = r4(r4(lk[k] / Z0**2) * share)
    out["channel.Tp.TD"] = out["channel.Tn.TD"] = r4(v["td"])
    return out


def rounded_ladder(d, td):
    """The ladder with the deck's (rounded) values, for the figures."""
    r = np.array([d[f"channel_series.R{k}"] for k in range(1, 5)])
    lk = np.array([d[f"channel_series.L{k}"] for k in range(1, 5)])
    return dict(R0=d["channel_series.R0"], L=d["channel_series.L0"], C=d["channel_shunt.C0"],
                r=r, fc=r / (2 * np.pi * lk), td=td)


# --- SPICE numbers ---------------------------------------------------------------------------------------
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


def spice_number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not m:
        raise ValueError(f"not a number: {text}")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def spice_text(x):
    """4 significant figures: plain from 0.01 up, else with a SPICE suffix (278p, 55.6f)."""
    if abs(x) >= 1e-2:
        return f"{x:.4g}"
    for s, scale in (("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(x) >= scale * (1 - 1e-12):
            return f"{x / scale:.4g}{s}"
    return f"{x:.4g}"


def read_deck(path):
    """Element values of the deck's channel_series, channel_shunt(_half) and the T lines' TD."""
    found, subckt = {}, None
    for raw in path.read_text().splitlines():
        tok = raw.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            subckt = tok[1]
        elif tok[0].lower() == ".ends":
            subckt = None
        elif subckt in ("channel_series", "channel_shunt", "channel_shunt_half") and len(tok) >= 4:
            found[f"{subckt}.{tok[0]}"] = spice_number(tok[3])
        elif subckt == "channel" and tok[0][0].upper() == "T":
            for t in tok[1:]:
                if t.upper().startswith("TD="):
                    found[f"channel.{tok[0]}.TD"] = spice_number(t[3:])
    return found


# --- printout --------------------------------------------------------------------------------------------
def print_deck_lines(d):
    nodes = ["a", "s1", "s2", "s3", "s4", "s5"]
    print(".subckt channel_series a b")
    print(f"R0 a s1 {spice_text(d['channel_series.R0'])}")
    for k in range(1, 5):
        print(f"R{k} {nodes[k]} {nodes[k + 1]} {spice_text(d[f'channel_series.R{k}'])}")
        print(f"L{k} {nodes[k]} {nodes[k + 1]} {spice_text(d[f'channel_series.L{k}'])}")
    print(f"L0 s5 b {spice_text(d['channel_series.L0'])}")
    print(".ends channel_series")
    for name in ("channel_shunt", "channel_shunt_half"):
        print(f".subckt {name} a")
        print(f"C0 a 0 {spice_text(d[f'{name}.C0'])}")
        for k in range(1, 5):
            print(f"R{k} a g{k} {spice_text(d[f'{name}.R{k}'])}")
            print(f"C{k} g{k} 0 {spice_text(d[f'{name}.C{k}'])}")
        print(f".ends {name}")
    print(f"T line: Z0=50 TD={spice_text(d['channel.Tp.TD'])}")


def print_figures(w, d):
    vr = rounded_ladder(d, d["channel.Tp.TD"])
    f8 = np.array([8e9])
    print(f"strip width            w = {w * 1e6:.2f} um")
    print(f"DC resistance a leg      = {r_dc(w) * LEN:.3f} ohm")
    print(f"at 8 GHz: Dk {eps_ds(f8)[0].real:.3f}, tan d {-eps_ds(f8)[0].imag / eps_ds(f8)[0].real:.4f}, "
          f"Kr {roughness_kr(8e9):.3f}, Rs {skin_rs(8e9) * 1e3:.2f} mohm")
    print(f"skin corners             = " + ", ".join(f"{x / 1e9:.3g}" for x in vr["fc"]) + " GHz")
    print(f"ladder delay             = {N * np.sqrt(vr['L'] * vr['C']) * 1e12:.1f} ps, section cut-off "
          f"{1 / (np.pi * np.sqrt(vr['L'] * vr['C'])) / 1e9:.1f} GHz")
    fs = np.array([0.1e9, 1e9, 4e9, 8e9, 12e9, 16e9, 20e9])
    lt, lm = loss_db(target(fs, w)), loss_db(ladder(fs, vr))
    print("  f GHz   target dB   ladder dB")
    for i in range(len(fs)):
        print(f"  {fs[i] / 1e9:5.1f}   {lt[i]:9.3f}   {lm[i]:9.3f}")
    fc = np.geomspace(10e6, 20e9, 400)
    err = loss_db(ladder(fc, vr)) - loss_db(target(fc, w))
    print(f"max |ladder - target|    = {np.abs(err[fc <= 16e9]).max():.3f} dB to 16 GHz, "
          f"{np.abs(err).max():.3f} dB to 20 GHz (rounded values)")
    ph = (np.unwrap(np.angle(s21(ladder(F_PHASE, vr)))) - np.unwrap(np.angle(s21(target(F_PHASE, w)))))
    print(f"phase error 0.5-16 GHz   = {np.sqrt(np.mean(ph**2)):.3f} rad rms, {np.abs(ph).max():.3f} max")


def check(d, path):
    deck = read_deck(path)
    worst, bad = 0.0, []
    print(f"compare with {path} (tolerance {TOLERANCE * 100:.1f} %):")
    for key, fresh in d.items():
        if key not in deck:
            bad.append(key)
            print(f"  {key:24s} missing from the deck")
            continue
        rel = abs(deck[key] - fresh) / abs(fresh)
        worst = max(worst, rel)
        flag = "" if rel <= TOLERANCE else "  <-- differs"
        if rel > TOLERANCE:
            bad.append(key)
        print(f"  {key:24s} deck {spice_text(deck[key]):>8s}  fit {spice_text(fresh):>8s}  "
              f"{rel * 100:7.3f} %{flag}")
    for key in sorted(set(deck) - set(d)):
        print(f"  {key:24s} in the deck, not fitted")
    print(f"largest difference {worst * 100:.3f} %; {len(bad)} value(s) out of tolerance")
    return not bad


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true",
                    help="compare benches/channel.spice with the fit; exit 1 when a value differs by > 0.5 %%")
    ap.add_argument("--deck", type=Path, default=DECK, help="the deck that --check reads (default %(default)s)")
    args = ap.parse_args()
    w = solve_width()
    v = fit(w)
    d = deck_values(v)
    print_figures(w, d)
    print()
    print_deck_lines(d)
    if args.check:
        print()
        return 0 if check(d, args.deck) else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
