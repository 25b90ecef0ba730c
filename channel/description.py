# ============================================================================
# description.py  Cinra channel as RLGC data and ABCD equations
# ============================================================================
"""The channel from the transmitter pad to the receiver pad, differential.

The channel is a cascade of the TX pad (150 fF of pad and ESD capacitance
per side), 5.4 mm of package trace, 5 in of daughter-card stripline in
FR4, a lumped connector (C, L, C per side), the backplane stripline in FR4
and 5.4 mm of package trace.  It ends at the receiver pad, since the
receiver's own 150 fF per side is in rx_term.  The backplane length is
solved for 14.0 dB of pad-to-pad loss at 6 GHz.

Every line is described per metre in the differential mode, so that the
series quantities are those of both conductors and Z0 = sqrt(L/C) is
100 ohm at fref:

    Z(f) = R(f) + j w L
    Y(f) = j w C0 er(f) = G(f) + j w C(f),   G(f) = w C(f) tan d(f)

    R(f)  = 2 Rdc sqrt(1 + j f/fd)
    er(f) = einf + de ln((f2 + j f)/(f1 + j f)) / ln(f2/f1)

R(f) is the DC resistance of both strips below fd and grows with sqrt(f)
above it, where it meets twice the skin resistance
Rac = k sqrt(pi f mu0 rho)/(2 w) of a strip that carries its current on
both faces.  Its imaginary part is the
internal inductance.  er(f) is the wideband Debye (Djordjevic-Sarkar)
permittivity, with einf and de chosen so that e' = er and e''/e' = tan d at
fref.  Between f1 and f2 its loss tangent is nearly flat and e' falls
slowly with frequency, as causality requires.

A line of length l has gamma = sqrt(Z Y), Zc = sqrt(Z/Y) and

    ABCD = [[cosh(gamma l),       Zc sinh(gamma l)],
            [sinh(gamma l) / Zc,  cosh(gamma l)   ]]

A shunt admittance is [[1, 0], [Y, 1]] and a series impedance
[[1, Z], [0, 1]].  With the transmitter as a source Vs behind Zs = 100 ohm
(50 ohm per side) and the receiver as ZL = 100 ohm in parallel with 150 fF
per side,

    Vrx / Vs = ZL / (A ZL + B + Zs (C ZL + D))

and the pad-to-pad loss is -20 log10 |2 Vrx/Vs|, which is 0 dB for a
channel of zero length without capacitance.
"""
import math
from dataclasses import dataclass

import numpy as np

# ----------------------------------------------------------------------------
# Constants and targets
# ----------------------------------------------------------------------------
C0             = 299_792_458.0           # m/s
MU0            = 4e-7 * math.pi          # H/m
RHO_CU         = 1.72e-8                 # ohm m
INCH           = 0.0254                  # m

Z0_DIFF        = 100.0                   # ohm, every line at fref
Z_SOURCE       = 100.0                   # ohm, 50 per side
R_LOAD         = 100.0                   # ohm, receiver termination
C_PAD          = 150e-15                 # F per side, at each end
F_LOSS         = 6e9                     # Hz
LOSS_TARGET_DB = 14.0

BIT_RATE       = 12e9                    # bit/s
UI_S           = 1 / BIT_RATE
TX_POLE_HZ     = 9e9                     # bench transmitter's single RC pole
TX_EDGE_S      = 2e-12                   # its PWL edge, 0 to 100 %
LAUNCH_MVPPD   = 1000.0                  # into a matched 100 ohm load, +-0.5 V a side open circuit


@dataclass(frozen=True)
class Medium:
    """A differential stripline: dielectric and conductor."""
    name: str
    er: float                            # e' at fref
    tand: float                          # tan d at fref
    width: float                         # m
    thickness: float                     # m
    roughness: float                     # skin resistance factor (edges, roughness)
    fref: float = F_LOSS
    f1: float = 1e6                      # wideband Debye corners, Hz
    f2: float = 1e12
    rho: float = RHO_CU
    z0: float = Z0_DIFF

    # dielectric
    def _debye_shape(self, f):
        f = np.asarray(f, dtype=float)
        return np.log((self.f2 + 1j * f) / (self.f1 + 1j * f)) / math.log(self.f2 / self.f1)

    @property
    def delta_er(self):
        return float(self.tand * self.er / -self._debye_shape(self.fref).imag)

    @property
    def er_inf(self):
        return float(self.er - self.delta_er * self._debye_shape(self.fref).real)

    def permittivity(self, f):
        """er(f) = e' - j e''."""
        return self.er_inf + self.delta_er * self._debye_shape(f)

    # conductor, one strip
    @property
    def rdc(self):
        return self.rho / (self.width * self.thickness)

    def rac(self, f):
        f = np.asarray(f, dtype=float)
        return self.roughness * np.sqrt(math.pi * f * MU0 * self.rho) / (2 * self.width)

    @property
    def f_skin(self):
        """fd, where Re(Rdc sqrt(1 + j f/fd)) meets Rac(f) at high frequency."""
        return float(self.rdc ** 2 / (2 * self.rac(1.0) ** 2))

    # per metre, differential
    @property
    def inductance(self):
        return self.z0 * math.sqrt(self.er) / C0

    @property
    def c_vacuum(self):
        return 1 / (self.z0 * C0 * math.sqrt(self.er))

    def series_z(self, f):
        f = np.asarray(f, dtype=float)
        r = 2 * self.rdc * np.sqrt(1 + 1j * f / self.f_skin)
        return r + 2j * math.pi * f * self.inductance

    def shunt_y(self, f):
        f = np.asarray(f, dtype=float)
        return 2j * math.pi * f * self.c_vacuum * self.permittivity(f)

    def rlgc(self, f):
        """R, L, G and C per metre at f."""
        f = np.asarray(f, dtype=float)
        w = 2 * math.pi * f
        z, y = self.series_z(f), self.shunt_y(f)
        return z.real, z.imag / w, y.real, y.imag / w

    def delay(self, length):
        return length * math.sqrt(self.er) / C0


# ----------------------------------------------------------------------------
# Channel data
# ----------------------------------------------------------------------------
# FR4 stripline 5 mil wide in half-ounce copper, for the card and the backplane
FR4 = Medium("FR4 stripline", er=3.7, tand=0.019,
             width=127e-6, thickness=17.5e-6, roughness=1.4)

# build-up substrate stripline, 25 um by 15 um
PACKAGE = Medium("package stripline", er=3.4, tand=0.010,
                 width=25e-6, thickness=15e-6, roughness=1.2)

PACKAGE_LENGTH = 5.4e-3                  # m, at each end
CARD_LENGTH    = 5 * INCH                # m

# connector, per side C to ground, L in series, C to ground: a dip to 42 ohm for 11 ps
C_CONN         = 125e-15
L_CONN         = 0.45e-9


# ----------------------------------------------------------------------------
# ABCD algebra, 2 x 2 x frequency arrays
# ----------------------------------------------------------------------------
def abcd_line(medium, length, f):
    z, y = medium.series_z(f), medium.shunt_y(f)
    gamma, zc = np.sqrt(z * y), np.sqrt(z / y)
    gl = gamma * length
    return np.array([[np.cosh(gl), zc * np.sinh(gl)],
                     [np.sinh(gl) / zc, np.cosh(gl)]])


def abcd_shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * one], [y, one]])


def abcd_series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * one, one]])


def cascade(*blocks):
    out = blocks[0]
    for block in blocks[1:]:
        out = np.einsum("ijf,jkf->ikf", out, block)
    return out


def _freqs(freqs_hz):
    f = np.atleast_1d(np.asarray(freqs_hz, dtype=float))
    if not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("frequencies must be finite and not negative")
    # DC is taken at a millihertz, where every formula stays finite
    return np.where(f == 0, 1e-3, f)


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
def segments(backplane_length=None):
    """(kind, data) from the TX pad to the RX pad."""
    bp = BACKPLANE_LENGTH if backplane_length is None else backplane_length
    return [
        ("pad", C_PAD),
        ("line", (PACKAGE, PACKAGE_LENGTH)),
        ("line", (FR4, CARD_LENGTH)),
        ("connector", (C_CONN, L_CONN)),
        ("line", (FR4, bp)),
        ("line", (PACKAGE, PACKAGE_LENGTH)),
    ]


def channel_abcd(freqs_hz, backplane_length=None):
    f = _freqs(freqs_hz)
    w = 2 * math.pi * f
    blocks = []
    for kind, data in segments(backplane_length):
        # a capacitor per side to ground is half of it differentially
        if kind == "pad":
            blocks.append(abcd_shunt(1j * w * data / 2))
        elif kind == "line":
            blocks.append(abcd_line(data[0], data[1], f))
        elif kind == "connector":
            c, inductance = data
            blocks += [abcd_shunt(1j * w * c / 2), abcd_series(2j * w * inductance),
                       abcd_shunt(1j * w * c / 2)]
    return cascade(*blocks)


def load_impedance(freqs_hz):
    """100 ohm differential with 150 fF per side."""
    f = _freqs(freqs_hz)
    return 1 / (1 / R_LOAD + 1j * math.pi * f * C_PAD)


def transfer(freqs_hz, backplane_length=None):
    """Vrx/Vs, the receiver pad voltage over the open-circuit TX voltage.

    Vs is differential behind 50 ohm per side, and the receiver is 100 ohm
    differential with 150 fF per side.  Just under 0.5 at DC.
    """
    f = _freqs(freqs_hz)
    (a, b), (c, dd) = channel_abcd(f, backplane_length)
    zl = load_impedance(f)
    h = zl / (a * zl + b + Z_SOURCE * (c * zl + dd))
    return h if np.ndim(freqs_hz) else h[0]


def loss_db(freqs_hz, backplane_length=None):
    """Pad-to-pad loss, -20 log10 |2 Vrx/Vs|."""
    return -20 * np.log10(np.abs(2 * transfer(freqs_hz, backplane_length)))


def solve_backplane_length(target_db=LOSS_TARGET_DB, f=F_LOSS):
    """Backplane length in m for target_db at f, by bisection."""
    lo, hi = 0.0, 2.0
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if loss_db(f, mid) < target_db:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


BACKPLANE_LENGTH = solve_backplane_length()


def flight_time():
    """Sum of the line delays at fref, s."""
    return sum(data[0].delay(data[1]) for kind, data in segments() if kind == "line")


# ----------------------------------------------------------------------------
# Pulse response
# ----------------------------------------------------------------------------
def tx_pole(freqs_hz, pole_hz=TX_POLE_HZ):
    return 1 / (1 + 1j * np.asarray(freqs_hz, dtype=float) / pole_hz)


def pulse(ui_s=UI_S, samples_per_ui=32, span_ui=64, edge_s=TX_EDGE_S,
          pole_hz=TX_POLE_HZ, transfer_fn=None):
    """(t, v) at the receiver pad for one 1-UI pulse of 1 V differential.

    The pulse leaves the source at t = 0 (the middle of its first edge) with
    straight edges of edge_s, passes the transmitter's pole, 50 ohm per
    side, the channel and the receiver's 100 ohm and 150 fF per side.  It is
    an inverse FFT over at least 256 UI so that the tail does not wrap
    around.  transfer_fn stands in for transfer.
    """
    if not ui_s > 0 or not 0 <= edge_s < ui_s or not pole_hz > 0:
        raise ValueError("ui_s and pole_hz must be positive, and edge_s below one UI")
    if int(samples_per_ui) != samples_per_ui or samples_per_ui < 2:
        raise ValueError("samples_per_ui must be a whole number of at least 2")
    if not span_ui >= 1:
        raise ValueError("span_ui must be at least 1")
    transfer_fn = transfer if transfer_fn is None else transfer_fn
    samples_per_ui = int(samples_per_ui)
    dt = ui_s / samples_per_ui
    n_window = int(max(4 * span_ui, 256)) * samples_per_ui
    f = np.fft.rfftfreq(n_window, dt)
    spectrum = ui_s * np.sinc(f * ui_s) * np.exp(-1j * math.pi * f * ui_s) * np.sinc(f * edge_s)
    spectrum = spectrum * tx_pole(f, pole_hz) * transfer_fn(f)
    v = np.fft.irfft(spectrum, n=n_window) / dt
    n = int(round(span_ui * samples_per_ui))
    return np.arange(n) * dt, v[:n]


def cursors(ui_s=UI_S, samples_per_ui=32, span_ui=64):
    """Peak time, the main cursor h0 and the cursors a whole UI before and after it."""
    t, v = pulse(ui_s, samples_per_ui, span_ui)
    k = int(np.argmax(v))
    post = [float(v[k + i * samples_per_ui]) for i in range(1, 6)]
    pre = [float(v[k - i * samples_per_ui]) for i in range(1, 3)]
    return {"t_peak": float(t[k]), "h0": float(v[k]), "post": post, "pre": pre}


def summary():
    loss = loss_db(np.array([3e9, 6e9]))
    c = cursors()
    return {
        "backplane_length_m": BACKPLANE_LENGTH,
        "backplane_length_in": BACKPLANE_LENGTH / INCH,
        "loss_3g_db": float(loss[0]),
        "loss_6g_db": float(loss[1]),
        "line_delay_s": flight_time(),
        "t_peak_s": c["t_peak"],
        "h0_v": c["h0"],
        "hm1_h0": c["pre"][0] / c["h0"],
        "h1_h0": c["post"][0] / c["h0"],
        "h2_h0": c["post"][1] / c["h0"],
        "h3_h0": c["post"][2] / c["h0"],
    }


if __name__ == "__main__":
    for key, value in summary().items():
        print(f"{key} = {value:.6g}")
