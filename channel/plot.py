# ============================================================================
# plot.py  pad-to-pad loss plot of the channel
# ============================================================================
import sys
from pathlib import Path

import numpy as np

from channel import description as d
from channel import spice

ROOT = Path(__file__).resolve().parent.parent
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"
WORK = ROOT / "build" / "work" / "channel" / "plot"


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(0.05e9, 20e9, 400)
    described = d.loss_db(f)
    f_ac, h_ac = spice.ac_transfer(0.25e9, 20e9, 80, WORK)
    netlist = -20 * np.log10(np.abs(2 * h_ac))

    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    ax.plot(f / 1e9, described, color="tab:blue", label="description (RLGC, ABCD)")
    ax.plot(f_ac / 1e9, netlist, ".", color="tab:red", markersize=3,
            label="channel.sp, ngspice .ac")
    ax.plot([d.F_LOSS / 1e9], [d.LOSS_TARGET_DB], "kx")
    ax.annotate(f"{d.LOSS_TARGET_DB:.1f} dB at {d.F_LOSS / 1e9:g} GHz",
                (d.F_LOSS / 1e9, d.LOSS_TARGET_DB), textcoords="offset points",
                xytext=(10, 6))
    ax.set_xlim(0, 20)
    ax.set_ylim(0, max(45, described.max() + 2))
    ax.invert_yaxis()
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("pad-to-pad loss (dB)")
    ax.set_title(f"Cinra channel, backplane {d.BACKPLANE_LENGTH / d.INCH:.2f} in", fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(loc="lower left", fontsize=8)
    fig.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(PLOT)
    print(f"wrote {PLOT.relative_to(ROOT)}, {PLOT.stat().st_size // 1024} KiB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
