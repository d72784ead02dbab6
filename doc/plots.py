#!/usr/bin/env python3
"""Datasheet figures from a sign-off run"""
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import records  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
LOADS_U = (10, 20, 50, 100, 200, 300, 500, 700, 1000)
SOURCE = "signoff run signoff/tomeli.toml"


def runs(spec, bench):
    """{(corner, sample or None): folder} of one bench."""
    out = {}
    for d in sorted((spec / bench).iterdir()):
        m = re.fullmatch(r"(tt|slow|fast)(?:_sample_(\d+))?(?:_.*)?", d.name)
        if m and d.is_dir():
            out[(m.group(1), int(m.group(2)) if m.group(2) else None, d.name)] = d
    if not out:
        raise SystemExit(f"plots: no runs of {bench} in {spec}")
    return out


def figs(folder):
    return records.figures((folder / "command.log").read_text()
                           if (folder / "command.log").exists()
                           else (folder / "run.log").read_text())


def caption(fig, text):
    fig.text(0.01, 0.01, text, fontsize=6, color="0.35")


def q_per_pulse(spec, out):
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    model = runs(spec, "model")
    for c in CORNERS:
        per = [figs(d) for (cc, s, _), d in model.items() if cc == c and s is not None]
        if not per:
            continue
        q = [[f[f"q_{u}u_nc"] for f in per] for u in LOADS_U]
        ax.fill_between(LOADS_U, [min(v) for v in q], [max(v) for v in q],
                        color=COLOURS[c], alpha=0.25, lw=0)
        ax.plot(LOADS_U, [sorted(v)[len(v) // 2] for v in q], color=COLOURS[c],
                label=f"{c}: model, {len(per)} samples")
    conv = runs(spec, "conv")
    for (c, s, name), d in conv.items():
        m = re.search(r"iload_([0-9.e-]+)", name)
        if m and s is None:
            ax.plot(float(m.group(1)) * 1e6, figs(d)["q_nc"], "o", color=COLOURS[c], ms=5)
    ax.plot([], [], "ok", ms=5, label="transistors (conv), extracted core")
    ax.axhspan(1.5, 6.0, color="0.9", zorder=0)
    ax.set_xscale("log")
    ax.set_xlabel("load current (uA)")
    ax.set_ylabel("charge per pulse (nC)")
    ax.set_ylim(0.5, 6.5)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    caption(fig, f"{SOURCE}: benches model (model, extracted core) and conv; band: samples' range")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out / "q_per_pulse.png")


def rel_error(spec, out):
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for (c, s, _), d in runs(spec, "model").items():
        if s is None:
            continue
        f = figs(d)
        ax.plot(LOADS_U, [f[f"err_{u}u_pct"] for u in LOADS_U], color=COLOURS[c], lw=0.5,
                alpha=0.6)
    for c in CORNERS:
        ax.plot([], [], color=COLOURS[c], label=c)
    for y in (12, -12):
        ax.axhline(y, color="k", lw=0.8, ls="--")
    ax.axvline(50, color="0.5", lw=0.6)
    ax.set_xscale("log")
    ax.set_xlabel("load current (uA)")
    ax.set_ylabel("relative error after 10 C (%)")
    ax.set_ylim(-40, 40)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    caption(fig, f"{SOURCE}: bench model (model, 30 samples a corner; noise from .noise, an "
                 "estimate); limit 12 % from 50 uA")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out / "rel_error.png")


def gm_curve(spec, out):
    nominal = [d for (c, s, _), d in runs(spec, "model").items() if c == "tt" and s is None]
    if not nominal:
        raise SystemExit("plots: no nominal tt run of the model bench")
    rows = records.table((nominal[0] / "gm.dat").read_text(), 2)
    n = 45
    temps = (17, 27, 37)
    if len(rows) != n * len(temps):
        raise SystemExit("plots: gm.dat is not three temperatures of 45 loads")
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100)
    for j, t in enumerate(temps):
        part = rows[j * n:(j + 1) * n]
        vin = [r[0] * 50 * 1e3 for r in part]
        i0 = part[0][1]
        di = [(r[1] - i0) * 1e9 for r in part]
        gm0 = (part[1][1] - i0) / (part[1][0] * 50)
        a1.plot(vin, di, label=f"{t} C")
        a2.plot(vin[1:], [((r[1] - i0) / (r[0] * 50) / gm0 - 1) * 100 for r in part[1:]],
                label=f"{t} C")
    a1.set_xlabel("input (mV)")
    a1.set_ylabel("output current less zero-input (nA)")
    a2.set_xlabel("input (mV)")
    a2.set_ylabel("large-signal Gm against small-signal (%)")
    for a in (a1, a2):
        a.grid(True, lw=0.3)
        a.legend(fontsize=7)
    caption(fig, f"{SOURCE}: bench model, tt without mismatch (extracted core, calibrated code)")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out / "gm_curve.png")


def conversion(spec, out):
    tt = [d for (c, s, _), d in runs(spec, "agree").items() if c == "tt"]
    if not tt:
        raise SystemExit("plots: no tt run of the agree bench")
    rows = records.table((tt[0] / "agree_wave.dat").read_text(), 8)
    t = [r[0] * 1e6 for r in rows]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 3.8), dpi=100, sharex=True,
                                 gridspec_kw={"height_ratios": [2, 1]})
    a1.plot(t, [r[1] for r in rows], label="VINT")
    a1.plot(t, [r[7] for r in rows], label="VREF", lw=0.8)
    a1.set_ylabel("V")
    a1.legend(fontsize=7)
    a2.plot(t, [r[3] for r in rows], label="RST")
    a2.plot(t, [r[5] for r in rows], label="PULSE", lw=0.8)
    a2.set_ylabel("V")
    a2.set_xlabel("time (us)")
    a2.legend(fontsize=7)
    for a in (a1, a2):
        a.grid(True, lw=0.3)
    caption(fig, f"{SOURCE}: bench agree, tt, 100 uA (transistors, extracted core)")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out / "conversion.png")


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    spec = pathlib.Path(sys.argv[1]) / "spec"
    out = pathlib.Path(sys.argv[2])
    if not spec.is_dir():
        raise SystemExit(f"plots: no run folder {spec}")
    q_per_pulse(spec, out)
    rel_error(spec, out)
    gm_curve(spec, out)
    conversion(spec, out)


if __name__ == "__main__":
    main()
