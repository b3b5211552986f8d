#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches" / "post")]

import tank  # noqa: E402
import vcomeas  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
BAND_MHZ = (5725.0, 5875.0)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.MULTILINE)
SIZE = (7.0, 4.6)


def printed(path):
    try:
        return {name: float(value) for name, value in FIGURE.findall(Path(path).read_text())}
    except OSError as error:
        sys.exit(f"figures.py: {path}: cannot read ({error.strerror})")


def read_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            params[name] = float(value)
    return params


# TUNING CURVES
# The model's curves with the transistor points of the same run: the tuning
# bench's band ends and the model bench's held-out points.
def tuning(run, out):
    figure, axes = plt.subplots(2, 2, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True, sharey=True)
    tunes = np.linspace(0.2, 1.0, 81)
    for axis, corner in zip(axes.flat, CORNERS):
        params = read_params(run / "spec" / "model" / corner / "params.txt")
        model = tank.Tank(params)
        ends = printed(run / "spec" / "tuning" / corner / "post.log")
        checks = printed(run / "spec" / "model" / corner / "command.log")
        axis.axhspan(*BAND_MHZ, color="0.88", zorder=0)
        for code in range(8):
            curve = model.settled_freq(code, tunes, params["vdd_ref"]) / 1e6
            line, = axis.plot(tunes, curve, lw=1.0, label=f"{code}")
            axis.plot([0.2, 1.0], [ends[f"f_c{code}_v200_mhz"], ends[f"f_c{code}_v1000_mhz"]], "o",
                      ms=3, color=line.get_color())
            for tune in (300, 500, 700, 900):
                name = f"tran_c{code}_v{tune}_s{round(params['vdd_ref'] * 1000)}_mhz"
                if name in checks:
                    axis.plot(tune / 1000, checks[name], "x", ms=4, color=line.get_color())
        axis.set_title(f"{corner}, {params['vdd_ref']:g} V", fontsize=9)
        axis.grid(lw=0.3)
    for axis in axes[1]:
        axis.set_xlabel("Vtune (V)")
    for axis in axes[:, 0]:
        axis.set_ylabel("frequency (MHz)")
    axes[0, 0].legend(title="code", fontsize=7, title_fontsize=7, ncol=2)
    figure.suptitle("Model curves; dots: tuning bench, crosses: held-out transistor points", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "tuning.png", dpi=110)


# WAKE-UP
def wakeup(run, out, corner="tt"):
    table = vcomeas.read_table(run / "spec" / "wakeup" / corner / "wakeup.txt",
                               ("outd", "tailbias", "en_core", "en_buf", "ready"))
    t = table["time"] * 1e9
    bins = np.floor(t).astype(int)
    starts = np.flatnonzero(np.diff(bins, prepend=-1))
    high = np.maximum.reduceat(table["outd"], starts)
    low = np.minimum.reduceat(table["outd"], starts)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                         gridspec_kw={"height_ratios": (2, 1)})
    top.fill_between(t[starts], low, high, lw=0, color="tab:blue")
    top.set_ylabel("OUTP - OUTN (V)")
    top.grid(lw=0.3)
    for offset, name in enumerate(("en_core", "en_buf", "ready")):
        bottom.plot(t, table[name] / table[name].max() * 0.8 + 1.2 * offset, lw=1.0, label=name)
    bottom.plot(t, table["tailbias"] + 3.6, lw=1.0, label="TAILBIAS")
    bottom.set_yticks([])
    bottom.legend(fontsize=7, ncol=4, loc="lower left", bbox_to_anchor=(0.0, 1.0), frameon=False)
    bottom.set_xlabel("time (ns)")
    figure.suptitle(f"Wake-up at {corner}: code 0 at Vtune 0.3 V, VTUNE behind 4 kOhm",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "wakeup.png", dpi=110)


# DRAWN CORE
def core(gds, out):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out / "core.png"), 600, 720)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/vco", help="folder of a signoff run of vco.toml")
    parser.add_argument("--gds", default="build/layout/vco_core.gds")
    parser.add_argument("--out", default="doc/figures")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    tuning(Path(arguments.run), out)
    wakeup(Path(arguments.run), out)
    core(Path(arguments.gds), out)


if __name__ == "__main__":
    main()
