# ============================================================================
# pi_sweep.py  interpolator phase over every code
# ============================================================================
import argparse
import math
import os
import sys

import numpy as np

from benches import spicelib
from benches.measure import crossings, read_wrdata
from channel.description import UI_S

PERIOD = 2 * UI_S
CODES = 64
TURN_UI = 2
SETTLE = 2.0e-9
HOLD_PERIODS = 4
SKIP_PERIODS = 2
CODE_EDGE = 10e-12


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def edge_phase(reference, edges, period):
    """Circular mean phase in degrees of each edge after the latest reference edge."""
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise ValueError("no output edge in the window")
    angles = []
    for edge in edges:
        earlier = reference[reference <= edge]
        if earlier.size == 0:
            raise ValueError("output edge before any reference edge")
        lag = edge - earlier[-1]
        if lag > 1.5 * period:
            raise ValueError("reference edge missing before an output edge")
        angles.append(2 * math.pi * lag / period)
    mean = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    phase = math.degrees(mean) % 360.0
    return 0.0 if phase >= 360.0 else phase


def wrapped_steps(phases):
    """Steps between neighbouring codes around the turn, code N-1 back to code 0, in (-180, 180]."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 3:
        raise ValueError("a turn needs at least three phases")
    if not np.all(np.isfinite(phases)):
        raise ValueError("phase list holds a non-finite value")
    steps = np.roll(phases, -1) - phases
    steps = -((-steps + 180.0) % 360.0 - 180.0)
    return steps


def turn_figures(phases, turn_ui=TURN_UI):
    """Forward steps per UI, reversals and INL of one measured turn.

    The INL line takes the turn's mean step as its slope, and its offset is
    chosen to halve the worst deviation.
    """
    steps = wrapped_steps(phases)
    forward = int(np.count_nonzero(steps > 0))
    reversals = int(np.count_nonzero(steps < 0))
    unwrapped = phases[0] + np.concatenate(([0.0], np.cumsum(steps[:-1])))
    slope = steps.sum() / steps.size
    error = unwrapped - slope * np.arange(steps.size)
    inl = (error.max() - error.min()) / 2.0
    return {
        "steps_per_ui": forward / turn_ui,
        "reversals": reversals,
        "inl_deg": float(inl),
        "step_min_deg": float(steps.min()),
        "step_max_deg": float(steps.max()),
        "turn_deg": float(steps.sum()),
    }


def worst(values, key=abs):
    """The value farthest from zero (or largest by key), keeping its sign."""
    values = list(values)
    if not values:
        raise ValueError("nothing to pick a worst from")
    if any(not math.isfinite(v) for v in values):
        raise ValueError("a value is not finite")
    return max(values, key=key)


# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

def code_schedule(codes, hold_periods=HOLD_PERIODS):
    """Start time of each code's window."""
    return [SETTLE + i * hold_periods * PERIOD for i in range(len(codes))]


def code_sources(codes, starts):
    lines = []
    for bit in range(6):
        points = []
        level = None
        for code, start in zip(codes, starts):
            value = (code >> bit) & 1
            if level is None:
                points.append(f"0 {{{value}*vdd}}")
            elif value != level:
                points.append(f"{start - CODE_EDGE!r} {{{level}*vdd}}")
                points.append(f"{start!r} {{{value}*vdd}}")
            level = value
        lines.append(f"vcode{bit} code{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def deck(header_text, cells, codes, starts, stop, max_step=1e-12):
    step = f"{max_step * 1e12:g}p"
    return f"""* pi_sweep  clkbuf and interpolator over every code
{header_text}
{cells}
.param per={PERIOD!r} tedge=30p

* supplies and reference
vdd    vdd    0 {{vdd}}
vclk   vddclk 0 {{vdd}}
vpi    vddpi  0 {{vdd}}
iref   vdd iref 20u
xbias  iref vbn vdd 0 bias

* bench clocks from 50 ohm a side
vip sip 0 pulse(0.40 0.70 0 {{tedge}} {{tedge}} {{per/2-tedge}} {{per}})
vin sin 0 pulse(0.70 0.40 0 {{tedge}} {{tedge}} {{per/2-tedge}} {{per}})
vqp sqp 0 pulse(0.40 0.70 {{per/4}} {{tedge}} {{tedge}} {{per/2-tedge}} {{per}})
vqn sqn 0 pulse(0.70 0.40 {{per/4}} {{tedge}} {{tedge}} {{per/2-tedge}} {{per}})
rip sip ckip 50
rin sin ckin 50
rqp sqp ckqp 50
rqn sqn ckqn 50

* clock receivers and interpolator
xclk ckip ckin ckqp ckqn ci cib cq cqb vbn vddclk 0 clkbuf
xpi  ci cib cq cqb code5 code4 code3 code2 code1 code0 ck ckb vbn vddpi 0 pi
{code_sources(codes, starts)}

* loads: slicer clocks 2 fF, divider 1 fF, deserialisers 3 fF, wires 1 fF
cci  ci  0 {{4f + 1f + 3f + 1f*wire_scale}}
ccib cib 0 {{4f + 1f + 3f + 1f*wire_scale}}
ccq  cq  0 {{3f + 1f*wire_scale}}
ccqb cqb 0 {{3f + 1f*wire_scale}}
cck  ck  0 {{2f + 1f*wire_scale}}
cckb ckb 0 {{2f + 1f*wire_scale}}

.control
tran {step} {stop!r} 0 {step}
wrdata waves.txt v(vdd) v(ci) v(ck) v(ckb) i(vpi) i(vclk)
.endc
.end
"""


def analyse(data, codes, starts, hold_periods=HOLD_PERIODS, skip_periods=SKIP_PERIODS):
    t = data[:, 0]
    vdd = data[:, 1]
    ci, ck, ckb = data[:, 3], data[:, 5], data[:, 7]
    ipi, iclk = data[:, 9], data[:, 11]
    level = 0.5 * float(np.median(vdd))
    ci_edges = crossings(t, ci, level)
    ck_edges = crossings(t, ck, level)
    ckb_falls = crossings(t, ckb, level, rising=False)

    phases, skews = [], []
    for code, start in zip(codes, starts):
        low = start + skip_periods * PERIOD
        # the next code starts to switch one code edge before its start
        high = start + hold_periods * PERIOD - CODE_EDGE
        window = ck_edges[(ck_edges >= low) & (ck_edges < high)]
        phases.append(edge_phase(ci_edges, window, PERIOD))
        for edge in window:
            near = ckb_falls[np.argmin(np.abs(ckb_falls - edge))]
            skews.append(near - edge)
    figures = turn_figures(np.array(phases))

    span = (t >= starts[0]) & (t < starts[-1] + hold_periods * PERIOD)
    power_pi = -np.trapezoid(ipi[span], t[span]) / (t[span][-1] - t[span][0]) * np.median(vdd)
    power_clk = -np.trapezoid(iclk[span], t[span]) / (t[span][-1] - t[span][0]) * np.median(vdd)
    figures.update({
        "power_mw": power_pi * 1e3,
        "clkbuf_power_mw": power_clk * 1e3,
        "code0_delay_ps": phases[0] / 360.0 * PERIOD * 1e12,
        "ckb_skew_ps": worst(skews) * 1e12,
    })
    return phases, figures


def main():
    parser = argparse.ArgumentParser(description="Interpolator phase over every code.")
    parser.add_argument("--corner", default=spicelib.current_corner())
    parser.add_argument("--wire-scale", type=float, default=spicelib.current_wire_scale())
    args = parser.parse_args()

    codes = list(range(CODES))
    starts = code_schedule(codes)
    stop = starts[-1] + HOLD_PERIODS * PERIOD

    if os.environ.get("SIGNOFF_DIR"):
        folder = spicelib.run_folder("pi_sweep")
        header_text = spicelib.header(args.corner)
    else:
        folder = spicelib.run_folder("pi_sweep", args.corner, args.wire_scale)
        header_text = spicelib.header(args.corner, args.wire_scale)
    cells = spicelib.cells_text(["bias", "clkbuf", "pi"])

    begin = sum(os.times()[:4])
    spicelib.run(deck(header_text, cells, codes, starts, stop), folder, name="pi_sweep")
    cpu = sum(os.times()[:4]) - begin
    data = read_wrdata(folder / "waves.txt")
    if data.shape[1] < 12 or data[-1, 0] < 0.99 * stop:
        raise spicelib.SimulationError("the transient did not reach the last code")
    phases, figures = analyse(data, codes, starts)

    with open(folder / "phases.txt", "w") as handle:
        handle.write("code phase_deg\n")
        for code, phase in zip(codes, phases):
            handle.write(f"{code:4d} {phase:9.3f}\n")
    print(f"pi_steps_per_ui = {figures['steps_per_ui']:.6g}")
    print(f"pi_reversals = {figures['reversals']}")
    print(f"pi_inl_deg = {figures['inl_deg']:.4g}")
    print(f"pi_step_min_deg = {figures['step_min_deg']:.4g}")
    print(f"pi_step_max_deg = {figures['step_max_deg']:.4g}")
    print(f"pi_code0_delay_ps = {figures['code0_delay_ps']:.4g}")
    print(f"pi_ckb_skew_ps = {figures['ckb_skew_ps']:.4g}")
    print(f"pi_power_mw = {figures['power_mw']:.4g}")
    print(f"clkbuf_power_mw = {figures['clkbuf_power_mw']:.4g}")
    print(f"pi_sweep_cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spicelib.SimulationError, ValueError) as error:
        sys.exit(f"pi_sweep: {error}")
