"""The bench channel: its deck between matched ends, the distributed line it is fitted to, and pulse responses.

    matched_deck(control, channel, title, sources_text=None, len_cm=None) -> deck text
        benches/channel.spice (or `channel`) between 50 ohm a side: sp/sn drive ip/in through 50 ohm, op/on
        load 50 ohm to ground, with `control` as the body of the .control section. The default sources give
        1 V differential open circuit for AC (0.5 V a side, opposite signs), so v(op) - v(on) is S21 / 2 of
        the channel in a 100 ohm differential reference. len_cm (None: the deck's default, 20) is passed to
        the channel instance.

    The target line (Stabaud specification, section Channel), one leg of the differential pair taken as an
    uncoupled 50 ohm line; per metre Z = Z_cond + j w Lx, Y = j w Cv eps(w):
      - dielectric: Djordjevic-Sarkar (causal wideband Debye), Dk 4.0 and tan d 0.02 at 1 GHz,
            eps(w) = eps_inf + d_eps / (m2 - m1) * log10((w2 + j w) / (w1 + j w)),  w1 = 1e4, w2 = 1e12 rad/s;
      - copper: 5.8e7 S/m, 17.5 um thick, 1 um rms roughness (Hammerstad),
            Rs = sqrt(pi f mu0 / sigma),  Kr = 1 + (2/pi) atan(1.4 (h_rms / delta)^2),
            R_ac = Kr Rs / w,  R_dc = 1 / (sigma w t),  Z_cond = sqrt(R_dc^2 + R_ac^2) + j R_ac;
      - Lx = Z0 sqrt(Dk) / c0, Cv = 1 / (Lx c0^2); 150 fF of pad and ESD to ground at each end;
      - the strip width w is solved for 15.0 dB at 8 GHz over 0.20 m, pads included (solve_width).

    target_abcd(f, w, length=LEN), s21(abcd), loss_db(abcd): the line as a two-port, in 50 ohm a side.

    Pulse responses (one bit of PULSE_UI with linear PULSE_EDGE edges, starting at PULSE_T0, 1 V
    differential open circuit):
      pulse_sources() -> the PWL sources for matched_deck;
      deck_pulse(channel, folder, name, len_cm=None, stop=4e-9) -> (t, y): ngspice transient at 1 ps steps,
          y = v(op) - v(on);
      pulse_from_s21(f, h, nt) -> (t, y): the same pulse through a transfer function h (Vout,diff /
          Vsource,diff) sampled from DC at a constant step, by an inverse FFT;
      target_pulse(w, length=LEN) -> (t, y): target_abcd's pulse, y = S21 / 2 times the pulse;
      minimum_phase(h), causal_target_pulse(w, length=LEN) -> (t, y): the target's |S21| / 2 with minimum
          phase, a causal response with the target's loss and without its delay;
      best_shift(t, y, t_ref, y_ref, shifts) -> (shift, largest difference): y_ref moved to fit y;
      cursors(t, y) -> (peak time, peak, {k: y at k bits from the peak}).
"""

import numpy as np
from scipy.optimize import brentq

from stabaud import ngspice

DEFAULT_SOURCES = "Vp sp 0 DC 0 AC 0.5\nVn sn 0 DC 0 AC -0.5\n"


def matched_deck(control, channel, title, sources_text=None, len_cm=None):
    """The channel between 50 ohm a side, with `control` run in its .control section."""
    if sources_text is None:
        sources_text = DEFAULT_SOURCES
    length = "" if len_cm is None else f" len_cm={float(len_cm):g}"
    return f"""{title}
.param cscale=1
.include "{channel}"
{sources_text}Rsp sp ip 50
Rsn sn in 50
Xch ip in op on channel{length}
Rlp op 0 50
Rln on 0 50
.control
set wr_vecnames
set wr_singlescale
option numdgt=12
{control}
quit
.endc
.end
"""


# ---- the target line -------------------------------------------------------------------------------------
C0 = 299792458.0          # m/s
MU0 = 4e-7 * np.pi        # H/m
LEN = 0.20                # m, the specification's board
Z0 = 50.0                 # ohm, the line and the reference, a side
DK = 4.0                  # at F0
TAND = 0.02               # at F0
F0 = 1e9                  # Hz
M1, M2 = 4.0, 12.0        # log10 of the Debye span, rad/s
SIGMA = 5.8e7             # S/m
T_CU = 17.5e-6            # m, half-ounce copper
H_RMS = 1.0e-6            # m, rms roughness
C_PAD = 150e-15           # F, pad and ESD at each end
LOSS_8GHZ = 15.0          # dB at 8 GHz over LEN, pads included

LX = Z0 * np.sqrt(DK) / C0          # H/m, external inductance
CV = 1 / (LX * C0**2)               # F/m, capacitance per metre with eps = 1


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


def eps_ds(f):
    """Djordjevic-Sarkar permittivity, eps(F0) = DK (1 - j TAND)."""
    g = lambda w: np.log10((10**M2 + 1j * w) / (10**M1 + 1j * w)) / (M2 - M1)
    g0 = g(2 * np.pi * F0)
    d_eps = -DK * TAND / g0.imag
    eps_inf = DK - d_eps * g0.real
    return eps_inf + d_eps * g(2 * np.pi * np.asarray(f, dtype=float))


def skin_rs(f):
    return np.sqrt(np.pi * f * MU0 / SIGMA)


def roughness_kr(f):
    delta = 1 / np.sqrt(np.pi * f * MU0 * SIGMA)
    return 1 + 2 / np.pi * np.arctan(1.4 * (H_RMS / delta) ** 2)


def r_dc(w):
    return 1 / (SIGMA * w * T_CU)       # ohm/m


def z_cond(f, w, skin=1.0):
    """Conductor impedance per metre; skin scales the skin-effect part (1 for the target)."""
    f = np.asarray(f, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        r_ac = np.where(f > 0, skin * roughness_kr(np.maximum(f, 1e-300)) * skin_rs(f) / w, 0.0)
    return np.sqrt(r_dc(w) ** 2 + r_ac**2) + 1j * r_ac


def target_abcd(f, w, length=LEN, skin=1.0):
    """Pad, `length` metres of the distributed line, pad (ABCD, 2 x 2 x frequencies). f may hold 0."""
    f = np.asarray(f, dtype=float)
    om = 2 * np.pi * f
    z = z_cond(f, w, skin) + 1j * om * LX
    y = 1j * om * CV * eps_ds(f)
    pad = shunt(1j * om * C_PAD)
    with np.errstate(divide="ignore", invalid="ignore"):
        zc = np.sqrt(z / y)
    gl = np.sqrt(z * y) * length
    m = line(gl, np.where(f > 0, zc, 1.0))
    # at DC the line is its series resistance (B = R length), with no shunt path
    dc = f == 0
    if np.any(dc):
        r = z[dc].real * length
        m[:, :, dc] = np.array([[np.ones_like(r), r], [np.zeros_like(r), np.ones_like(r)]])
    return cascade(pad, m, pad)


def solve_width():
    """The strip width that gives LOSS_8GHZ at 8 GHz over LEN, pads included."""
    at8 = np.array([8e9])
    return brentq(lambda w: loss_db(target_abcd(at8, w))[0] - LOSS_8GHZ, 10e-6, 500e-6, maxiter=100)


# ---- pulse responses -------------------------------------------------------------------------------------
PULSE_UI = 62.5e-12       # s, one bit at 16 Gb/s
PULSE_EDGE = 20e-12       # s, linear edges
PULSE_T0 = 100e-12        # s, start of the pulse
PULSE_DF = 62.5e6         # Hz, step of the FFT's frequency grid (a 16 ns window)
PULSE_FMAX = 64e9         # Hz, the FFT's top frequency (512 ps of pulse spectrum past its 4th null)


def pulse_sources():
    """PWL sources for matched_deck: 0.5 V a side in antiphase, one bit, from PULSE_T0."""
    pwl = f"0 0 {PULSE_T0:g} 0 {PULSE_T0 + PULSE_EDGE:g} {{a}} {PULSE_T0 + PULSE_UI:g} {{a}} " \
          f"{PULSE_T0 + PULSE_UI + PULSE_EDGE:g} 0"
    return f"Vp sp 0 PWL({pwl.format(a=0.5)})\nVn sn 0 PWL({pwl.format(a=-0.5)})\n"


def pulse_spectrum(f):
    """Spectrum of the test pulse (1 V, trapezoid of PULSE_UI + PULSE_EDGE base, PULSE_EDGE edges)."""
    return PULSE_UI * np.sinc(f * PULSE_UI) * np.sinc(f * PULSE_EDGE) * \
        np.exp(-2j * np.pi * f * (PULSE_T0 + (PULSE_UI + PULSE_EDGE) / 2))


def pulse_from_s21(f, h, nt=16384):
    """The test pulse through transfer function h (h[k] at f[k] = k df, DC first), by an inverse FFT."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.size < 3 or f.size != h.size or f[0] != 0:
        raise ValueError("pulse_from_s21: a 1-D frequency grid from DC, as long as h, is needed")
    df = f[1] - f[0]
    if not np.allclose(np.diff(f), df, rtol=1e-6) or f.size > nt // 2 + 1:
        raise ValueError("pulse_from_s21: the grid must be even and fit in nt / 2 + 1 points")
    full = np.zeros(nt // 2 + 1, complex)
    full[:f.size] = h * pulse_spectrum(f)
    y = np.fft.irfft(full, n=nt) * nt * df
    return np.arange(nt) / (nt * df), y


def fft_grid():
    n = int(round(PULSE_FMAX / PULSE_DF))
    return np.arange(n + 1) * PULSE_DF


def target_pulse(w, length=LEN, skin=1.0):
    """The target line's pulse between 50 ohm a side: Vout,diff = S21 / 2 times the source."""
    f = fft_grid()
    return pulse_from_s21(f, s21(target_abcd(f, w, length, skin)) / 2)


def deck_pulse(channel, folder, name, len_cm=None, stop=4e-9):
    """The deck's transient pulse response (1 ps steps) between 50 ohm a side: (t, v(op) - v(on))."""
    deck = matched_deck(f"tran 1p {stop:g}\nlet y = v(op)-v(on)\nwrdata {name}.txt y", channel,
                        f"channel pulse: {channel}", pulse_sources(), len_cm)
    ngspice.run(deck, folder, name)
    data = ngspice.read_wrdata(f"{folder}/{name}.txt", ["time", "y"])
    t = np.asarray(data["time"], dtype=float)
    if t[-1] < stop * (1 - 1e-9):
        raise ngspice.NgspiceError(f"{name}: the transient stopped at {t[-1]:.4g} s of {stop:.4g} s")
    return t, np.asarray(data["y"], dtype=float)


def cursors(t, y, ui=PULSE_UI, around=(-1, 1, 2, 3)):
    """The peak of a pulse response (time, value) and its values `around` bits away from the peak."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    i = int(np.argmax(y))
    return t[i], y[i], {k: float(np.interp(t[i] + k * ui, t, y)) for k in around}


def minimum_phase(h):
    """The minimum-phase transfer function with the magnitude of h (h on a grid from DC to the top
    frequency), by the folded real cepstrum of ln|h| on the grid mirrored to negative frequencies."""
    h = np.asarray(h, dtype=complex)
    if np.any(np.abs(h) == 0):
        raise ValueError("minimum_phase: |h| is zero somewhere")
    n = 2 * (h.size - 1)
    cep = np.fft.ifft(np.log(np.abs(np.concatenate([h, h[-2:0:-1].conj()])))).real
    fold = np.zeros(n)
    fold[0], fold[n // 2] = cep[0], cep[n // 2]
    fold[1:n // 2] = 2 * cep[1:n // 2]
    return np.exp(np.fft.fft(fold))[:h.size]


def causal_target_pulse(w, length=LEN):
    """The pulse of the target's |S21| / 2 with minimum phase: the target's loss as a causal response,
    without its delay (the caller shifts it)."""
    f = fft_grid()
    return pulse_from_s21(f, minimum_phase(s21(target_abcd(f, w, length)) / 2))


def best_shift(t, y, t_ref, y_ref, shifts):
    """The shift d (from `shifts`) for which y_ref(t - d) is nearest y(t) (largest absolute difference);
    returns (d, that difference)."""
    best = None
    for d in shifts:
        err = float(np.max(np.abs(np.interp(t - d, t_ref, y_ref, left=0.0) - y)))
        if best is None or err < best[1]:
            best = (float(d), err)
    return best
