# ============================================================================
# spice.py  channel description to the ngspice subcircuit channel.sp
# ============================================================================
"""The channel as `.subckt channel inp inn outp outn`, and its checks.

The subcircuit is differential only, as two conductors to ground.  Lossless
T lines of the odd mode (half the line's differential impedance per side,
rel=10) carry the delay.  The loss sits in a few lumped sections between
them.  The pads and the connector are the same lumped parts as in the
description.

The channel has two runs of line between its discontinuities.  The TX run
(TX package and daughter card) lies between the TX pad and the connector,
and the RX run (backplane and RX package) between the connector and the RX
pad.  A run propagates exp(-sum gamma_i l_i).  Its T lines carry a pure
delay tau and each of its n loss sections carries an equal share of the
rest,

    exp(-g),   g = (sum_i gamma_i l_i - j w tau) / n.

A loss section is a pi made of a shunt x/(2 Z0) across the pair, a series
Z0 x along it (Z0 x/2 in each conductor) and another shunt x/(2 Z0).
Between Z0 terminations it has

    S21 = 1 / (1 + x + x^2/2 + x^3/8),   S11 = -(x^3/4) S21 / 2,

so its own echo is of third order and loss can sit anywhere along a run.
x should solve 1 + x + x^2/2 + x^3/8 = exp(g).  It is fitted as

    x(s) = r0 + s lx + sum_k w_k s/(s + p_k),   r0, lx, w_k >= 0,

which is positive real, so the network is passive.  Each conductor gets
r0 Z0/2, lx Z0/2 and R||L pairs (R = w_k Z0/2, L = R/p_k).  Each shunt is
the dual, a resistor 2 Z0/r0, a capacitor lx/(2 Z0) and series R-C
branches (R = 2 Z0/w_k, C = 1/(p_k R)).  Nelder-Mead moves the poles and
tau, and non-negative least squares gives the weights at each step, to
minimise |S21 fitted/S21 wanted - 1| and S11 over 1 MHz to 60 GHz with a
flat weight up to 12 GHz.  The skin loss and the dielectric loss of the
description, with the dispersion that goes with them, are both in x.  The
shunts sit across the pair, so the common mode is lossless.
"""
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from channel import description as d

HERE = Path(__file__).resolve().parent
OUT = HERE / "channel.sp"

# ----------------------------------------------------------------------------
# Fit settings
# ----------------------------------------------------------------------------
SECTIONS    = {"tx": 2, "rx": 4}         # loss sections in each run
POLES_HZ    = np.logspace(7, 11, 4)      # starting poles, 10 MHz to 100 GHz
F_Z         = 6e9                        # T lines match Re Zc of their medium here
F_T         = 60e9                       # starting delay from e'(F_T)
FIT_BAND_HZ = (1e6, 60e9)
FIT_POINTS  = 160
FIT_KNEE_HZ = 12e9                       # weight falls as (knee/f)^4 above this
FIT_ITERS   = 500
S11_WEIGHT  = 0.3


# ----------------------------------------------------------------------------
# Fitting
# ----------------------------------------------------------------------------
def nnls(a, b, max_iter=500):
    """min |a z - b| over z >= 0 (Lawson and Hanson)."""
    n = a.shape[1]
    z = np.zeros(n)
    passive = np.zeros(n, dtype=bool)
    w = a.T @ (b - a @ z)
    for _ in range(max_iter):
        if passive.all() or w[~passive].max() <= 1e-12 * max(1.0, np.abs(w).max()):
            break
        passive[int(np.argmax(np.where(passive, -np.inf, w)))] = True
        while True:
            trial = np.zeros(n)
            trial[passive] = np.linalg.lstsq(a[:, passive], b, rcond=None)[0]
            if (trial[passive] > 0).all():
                z = trial
                break
            blocked = passive & (trial <= 0)
            alpha = np.min(z[blocked] / (z[blocked] - trial[blocked]))
            z = z + alpha * (trial - z)
            passive &= z > 1e-15
        w = a.T @ (b - a @ z)
    return z


def nelder_mead(fun, x0, step, iters=500, tol=1e-10):
    """Plain Nelder-Mead minimisation."""
    pts = [np.asarray(x0, float)]
    for i in range(len(x0)):
        p = np.array(x0, float)
        p[i] += step
        pts.append(p)
    vals = [fun(p) for p in pts]
    for _ in range(iters):
        order = np.argsort(vals)
        pts = [pts[i] for i in order]
        vals = [vals[i] for i in order]
        if abs(vals[-1] - vals[0]) <= tol * (abs(vals[0]) + 1e-30):
            break
        centre = np.mean(pts[:-1], axis=0)
        reflected = centre + (centre - pts[-1])
        f_reflected = fun(reflected)
        if f_reflected < vals[0]:
            expanded = centre + 2 * (centre - pts[-1])
            f_expanded = fun(expanded)
            if f_expanded < f_reflected:
                pts[-1], vals[-1] = expanded, f_expanded
            else:
                pts[-1], vals[-1] = reflected, f_reflected
        elif f_reflected < vals[-2]:
            pts[-1], vals[-1] = reflected, f_reflected
        else:
            contracted = centre + 0.5 * (pts[-1] - centre)
            f_contracted = fun(contracted)
            if f_contracted < vals[-1]:
                pts[-1], vals[-1] = contracted, f_contracted
            else:
                pts = [pts[0] + 0.5 * (p - pts[0]) for p in pts]
                vals = [vals[0]] + [fun(p) for p in pts[1:]]
    best = int(np.argmin(vals))
    return pts[best], vals[best]


def basis(f, poles_hz):
    """Columns of x(s): 1, s in ns, then s/(s + p_k)."""
    s = 2j * math.pi * np.asarray(f, float)
    cols = [np.ones_like(s), s * 1e-9] + [s / (s + 2 * math.pi * p) for p in poles_hz]
    return np.array(cols).T


def fitted_x(poles_hz, coef, f):
    return basis(f, poles_hz) @ coef


def _poly(x):
    return 1 + x + x ** 2 / 2 + x ** 3 / 8


def _dpoly(x):
    return 1 + x + 3 * x ** 2 / 8


def run_delay(run):
    """Delay of a run at e'(F_T), s."""
    return sum(length * math.sqrt(m.permittivity(F_T).real) / d.C0 for m, length in run)


def section_exponent(run, n, f, tau):
    """g, what one of n sections adds to the run's pure delay tau."""
    total = sum(np.sqrt(m.series_z(f) * m.shunt_y(f)) * length for m, length in run)
    return (total - 2j * math.pi * np.asarray(f, float) * tau) / n


def section_target(run, n, f, tau):
    """The root x of 1 + x + x^2/2 + x^3/8 = exp(g) nearest g."""
    eg = np.exp(section_exponent(run, n, f, tau))
    x = -1 + np.sqrt(2 * eg - 1)
    for _ in range(30):
        x = x - (_poly(x) - eg) / _dpoly(x)
    return x


def _fit_grid():
    # log spaced below 1 GHz, linear above, so the signal band counts most
    low = np.logspace(math.log10(FIT_BAND_HZ[0]), 9, FIT_POINTS // 3, endpoint=False)
    high = np.linspace(1e9, FIT_BAND_HZ[1], FIT_POINTS - len(low))
    f = np.concatenate([low, high])
    return f, 1 / (1 + (f / FIT_KNEE_HZ) ** 4)


def _fit_weights(run, n, poles_hz, tau, f, band):
    """Weights for fixed poles, and the cost; Gauss-Newton steps of NNLS."""
    eg = np.exp(section_exponent(run, n, f, tau))
    b = basis(f, poles_hz)
    x = section_target(run, n, f, tau)
    for _ in range(3):
        ratio = eg / _poly(x)
        slope = _dpoly(x) / _poly(x)
        a = b * (band * ratio * slope)[:, None]
        rhs = band * (ratio - 1 + ratio * slope * x)
        coef = nnls(np.vstack([a.real, a.imag]), np.concatenate([rhs.real, rhs.imag]))
        x = b @ coef
    s21_error = band * (eg / _poly(x) - 1)
    s11 = band * (x ** 3 / 4) / (2 * _poly(x))
    cost = np.sum(np.abs(s21_error) ** 2) + S11_WEIGHT * np.sum(np.abs(s11) ** 2)
    return coef, float(cost)


def fit_run(run, n):
    """(poles in Hz, weights r0, lx in ns, w_k, delay scale) for n sections of a run."""
    f, band = _fit_grid()
    tau0 = run_delay(run)

    def unpack(v):
        return 10 ** np.sort(v[:-1]), 1 + 0.01 * v[-1]

    def cost(v):
        poles, scale = unpack(v)
        if poles.min() < 1e6 or poles.max() > 1e12:
            return 1e9
        return _fit_weights(run, n, poles, tau0 * scale, f, band)[1]

    v, _ = nelder_mead(cost, np.append(np.log10(POLES_HZ), 0.0), 0.3, iters=FIT_ITERS)
    poles, scale = unpack(v)
    coef, _ = _fit_weights(run, n, poles, tau0 * scale, f, band)
    return poles, coef, scale


# ----------------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------------
@dataclass
class Section:
    kind: str                            # cap, conn, tline or loss
    data: dict = field(default_factory=dict)


def line_impedance(medium):
    """Differential impedance given to a medium's T lines."""
    return float(np.sqrt(medium.series_z(F_Z) / medium.shunt_y(F_Z)).real)


def runs(backplane_length=None):
    bp = d.BACKPLANE_LENGTH if backplane_length is None else backplane_length
    return {"tx": [(d.PACKAGE, d.PACKAGE_LENGTH), (d.FR4, d.CARD_LENGTH)],
            "rx": [(d.FR4, bp), (d.PACKAGE, d.PACKAGE_LENGTH)]}


def run_sections(run, n, fit):
    """T lines and n loss sections, the sections at (i + 1/2)/n of the run's delay."""
    poles, coef, scale = fit
    pieces = [(m, length * math.sqrt(m.permittivity(F_T).real) / d.C0 * scale)
              for m, length in run]
    total = sum(t for _, t in pieces)
    marks = [(i + 0.5) / n * total for i in range(n)]
    label = f"1/{n} of " + " and ".join(f"{length * 1e3:.2f} mm of {m.name}" for m, length in run)
    out, start = [], 0.0
    for m, t in pieces:
        z = line_impedance(m)
        pos = start
        for mark in marks:
            if start <= mark < start + t:
                if mark > pos:
                    out.append(Section("tline", {"z0": z / 2, "td": mark - pos}))
                out.append(Section("loss", {"poles": poles, "coef": coef, "z0": z, "label": label}))
                pos = mark
        if start + t > pos:
            out.append(Section("tline", {"z0": z / 2, "td": start + t - pos}))
        start += t
    return out


def ladder(backplane_length=None):
    """The channel as Sections from the TX pad, each run fitted afresh."""
    r = runs(backplane_length)
    out = [Section("cap", {"c": d.C_PAD})]
    out += run_sections(r["tx"], SECTIONS["tx"], fit_run(r["tx"], SECTIONS["tx"]))
    out.append(Section("conn", {"c": d.C_CONN, "l": d.L_CONN}))
    out += run_sections(r["rx"], SECTIONS["rx"], fit_run(r["rx"], SECTIONS["rx"]))
    merged = []
    for sec in out:
        # neighbouring T lines of one impedance become one
        if (sec.kind == "tline" and merged and merged[-1].kind == "tline"
                and abs(sec.data["z0"] - merged[-1].data["z0"]) < 1e-9):
            merged[-1].data["td"] += sec.data["td"]
        else:
            merged.append(sec)
    return merged


def ladder_abcd(freqs_hz, sections):
    f = d._freqs(freqs_hz)
    s = 2j * math.pi * f
    blocks = []
    for sec in sections:
        x = sec.data
        if sec.kind == "cap":
            blocks.append(d.abcd_shunt(s * x["c"] / 2))
        elif sec.kind == "conn":
            blocks += [d.abcd_shunt(s * x["c"] / 2), d.abcd_series(s * 2 * x["l"]),
                       d.abcd_shunt(s * x["c"] / 2)]
        elif sec.kind == "tline":
            zd, th = 2 * x["z0"], s * x["td"]
            blocks.append(np.array([[np.cosh(th), zd * np.sinh(th)],
                                    [np.sinh(th) / zd, np.cosh(th)]]))
        elif sec.kind == "loss":
            xx = fitted_x(x["poles"], x["coef"], f)
            blocks += [d.abcd_shunt(xx / x["z0"] / 2), d.abcd_series(x["z0"] * xx),
                       d.abcd_shunt(xx / x["z0"] / 2)]
    return d.cascade(*blocks)


def ladder_transfer(freqs_hz, sections):
    """Vrx/Vs of the ladder, as description.transfer."""
    f = d._freqs(freqs_hz)
    (a, b), (c, dd) = ladder_abcd(f, sections)
    zl = d.load_impedance(f)
    h = zl / (a * zl + b + d.Z_SOURCE * (c * zl + dd))
    return h if np.ndim(freqs_hz) else h[0]


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def _fmt(x):
    return f"{x:.6g}"


def netlist(sections):
    """Subcircuit body and its element count."""
    lines = []
    count = 0
    nodes = 0
    p, n = "inp", "inn"

    def new():
        nonlocal nodes
        nodes += 1
        return f"n{nodes}"

    def add(*text):
        nonlocal count
        lines.extend(text)
        count += len(text)

    for idx, sec in enumerate(sections, 1):
        x = sec.data
        if sec.kind == "cap":
            lines.append(f"* transmitter pad and ESD, {x['c'] * 1e15:.0f} fF per side")
            add(f"Cpadp {p} 0 {_fmt(x['c'])}", f"Cpadn {n} 0 {_fmt(x['c'])}")

        elif sec.kind == "conn":
            lines.append(f"* connector, {x['c'] * 1e15:.0f} fF, {x['l'] * 1e9:.2f} nH and "
                         f"{x['c'] * 1e15:.0f} fF per side")
            p2, n2 = new(), new()
            for side, a, b in (("p", p, p2), ("n", n, n2)):
                add(f"Cc{idx}a{side} {a} 0 {_fmt(x['c'])}",
                    f"Lc{idx}{side} {a} {b} {_fmt(x['l'])}",
                    f"Cc{idx}b{side} {b} 0 {_fmt(x['c'])}")
            p, n = p2, n2

        elif sec.kind == "tline":
            lines.append(f"* lossless line, {x['td'] * 1e12:.2f} ps")
            p2, n2 = new(), new()
            for side, a, b in (("p", p, p2), ("n", n, n2)):
                add(f"T{idx}{side} {a} 0 {b} 0 z0={_fmt(x['z0'])} td={_fmt(x['td'])} rel=10")
            p, n = p2, n2

        elif sec.kind == "loss":
            lines.append(f"* loss section, {x['label']}")
            r0, lx, *weights = x["coef"]
            z0 = x["z0"]
            branches = [(w, pk) for w, pk in zip(weights, x["poles"]) if w > 0]

            def shunt(tag, a, b):
                if r0 > 0:
                    add(f"R{tag} {a} {b} {_fmt(2 * z0 / r0)}")
                if lx > 0:
                    add(f"C{tag} {a} {b} {_fmt(lx * 1e-9 / (2 * z0))}")
                for j, (w, pk) in enumerate(branches):
                    m = new()
                    r = 2 * z0 / w
                    add(f"R{tag}{j} {a} {m} {_fmt(r)}",
                        f"C{tag}{j} {m} {b} {_fmt(1 / (2 * math.pi * pk * r))}")

            def series(tag, a):
                if r0 > 0:
                    b = new()
                    add(f"R{tag} {a} {b} {_fmt(z0 / 2 * r0)}")
                    a = b
                if lx > 0:
                    b = new()
                    add(f"L{tag} {a} {b} {_fmt(z0 / 2 * lx * 1e-9)}")
                    a = b
                for j, (w, pk) in enumerate(branches):
                    b = new()
                    r = z0 / 2 * w
                    add(f"R{tag}{j} {a} {b} {_fmt(r)}",
                        f"L{tag}{j} {a} {b} {_fmt(r / (2 * math.pi * pk))}")
                    a = b
                return a

            shunt(f"{idx}a", p, n)
            p, n = series(f"{idx}p", p), series(f"{idx}n", n)
            shunt(f"{idx}b", p, n)

    ports = {p: "outp", n: "outn"}
    body = []
    for line in lines:
        if line.startswith("*"):
            body.append(line)
        else:
            parts = line.split()
            body.append(" ".join(ports.get(t, t) if 0 < i < 5 else t for i, t in enumerate(parts)))
    return "\n".join(body) + "\n", count


def write(sections, path=OUT):
    body, count = netlist(sections)
    s = d.summary()
    loss = -20 * np.log10(np.abs(2 * ladder_transfer([3e9, 6e9], sections)))
    head = [
        "* generated by channel/spice.py from channel/description.py, do not edit",
        "* Cinra channel, transmitter pad (its 150 fF per side included) to receiver pad",
        "* (the receiver's 150 fF per side is in rx_term), differential only",
        f"* backplane {s['backplane_length_m'] * 1e3:.2f} mm ({s['backplane_length_in']:.3f} in)",
        f"* pad-to-pad loss described {s['loss_3g_db']:.2f} dB at 3 GHz and {s['loss_6g_db']:.2f} dB "
        f"at 6 GHz, here {loss[0]:.2f} and {loss[1]:.2f} dB",
        "* odd-mode lossless T lines per side for the delay, matched pi loss sections with",
        "* R||L chains in each conductor and R-C branches across the pair",
        f"* {count} elements",
        ".subckt channel inp inn outp outn",
    ]
    Path(path).write_text("\n".join(head) + "\n" + body + ".ends channel\n")
    return count


# ----------------------------------------------------------------------------
# ngspice checks
# ----------------------------------------------------------------------------
def termination_lines(outp="outp", outn="outn", vcm=0.5):
    """The receiver as the channel's tests see it: 50 ohm per side to vcm, 150 fF per side."""
    return "\n".join([
        f"Rtermp {outp} vterm 50",
        f"Rtermn {outn} vterm 50",
        f"Vterm vterm 0 {vcm}",
        f"Cpadrxp {outp} 0 {_fmt(d.C_PAD)}",
        f"Cpadrxn {outn} 0 {_fmt(d.C_PAD)}",
    ]) + "\n"


def ac_transfer(f_start, f_stop, points, folder, netlist_path=OUT, corner="tt"):
    """(f, Vrx/Vs) of channel.sp from an ngspice .ac run on a linear grid."""
    from benches import spicelib
    deck = "\n".join([
        "* channel ac transfer",
        spicelib.header(corner),
        f'.include "{netlist_path}"',
        "Vsp sp 0 dc 0.5 ac 0.5",
        "Vsn sn 0 dc 0.5 ac -0.5",
        "Rsp sp inp 50",
        "Rsn sn inn 50",
        "Xchannel inp inn outp outn channel",
        termination_lines(),
        f".ac lin {points} {f_start:.9g} {f_stop:.9g}",
        ".control",
        "run",
        "let h = v(outp) - v(outn)",
        "wrdata channel_ac.txt h",
        ".endc",
        ".end",
    ])
    folder = Path(folder)
    spicelib.run(deck + "\n", folder, name="channel_ac")
    data = np.loadtxt(folder / "channel_ac.txt")
    if data.ndim != 2 or len(data) != points:
        raise spicelib.SimulationError("the ac run wrote no full sweep")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def compare(sections):
    """Loss and pulse of the ladder against the description."""
    f = np.array([1e9, 3e9, 6e9, 12e9, 20e9])
    t, v = d.pulse()
    _, v2 = d.pulse(transfer_fn=lambda ff: ladder_transfer(ff, sections))
    k, k2 = int(np.argmax(v)), int(np.argmax(v2))
    return {"f": f, "loss_desc": d.loss_db(f),
            "loss_ladder": -20 * np.log10(np.abs(2 * ladder_transfer(f, sections))),
            "peak": (v[k], v2[k2]), "t_peak": (t[k], t[k2]),
            "post_error": [(v2[k2 + 32 * i] - v[k + 32 * i]) / v[k] for i in range(1, 4)],
            "max_error": float(np.max(np.abs(v2 - v)) / v[k])}


def main():
    sections = ladder()
    count = write(sections)
    c = compare(sections)
    print(f"wrote {OUT.relative_to(HERE.parent)}, {count} elements")
    print("loss at " + ", ".join(f"{f / 1e9:g}" for f in c["f"]) + " GHz: described "
          + " ".join(f"{x:.2f}" for x in c["loss_desc"]) + " dB, netlist "
          + " ".join(f"{x:.2f}" for x in c["loss_ladder"]) + " dB")
    print(f"pulse peak {c['peak'][0] * 1e3:.2f} mV described, {c['peak'][1] * 1e3:.2f} mV netlist, at "
          f"{c['t_peak'][0] * 1e12:.1f} and {c['t_peak'][1] * 1e12:.1f} ps")
    print("post-cursor errors " + " ".join(f"{x * 100:+.2f}%" for x in c["post_error"])
          + f" of the peak, largest error {c['max_error'] * 100:.2f}% of the peak")
    return 0


if __name__ == "__main__":
    sys.exit(main())
