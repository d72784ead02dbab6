#!/usr/bin/env python3
"""Agree bench: the model against the transistors at 100 uA"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bench  # noqa: E402
from bench import env  # noqa: E402

LOAD = 100e-6
PULSES = 4


def main():
    folder = pathlib.Path(env("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    out, base, p, search = bench.run(folder, float(env("SIGNOFF_TEMP")))
    f_model = base.freq(LOAD)
    v_start = p["vref"] + p["off_lo"] - 0.01
    tstop = 0.3e-6 + (PULSES + 0.6) / f_model
    pre = bench.control(vdd=float(env("SIGNOFF_VDD")), vstart=f"{v_start:.6f}",
                        tstop=f"{tstop:.4e}", tmax="200n")
    f = bench.ngspice(folder, "agree",
                      bench.deck("model agreement", ["core.inc", "code.inc"], "agree.ctl",
                                 bench.code_params(search.code), pre,
                                 f".include {bench.ROOT / 'benches/model/period.ctl'}"),
                      ("period_100u_ns",))
    f_tran = 1.0 / (f["period_100u_ns"] * 1e-9)
    print(f"code = {search.code}")
    print(f"op_relaxed = {len(list(folder.glob('*.first.log')))}")
    print(f"f100u_model_hz = {f_model:.6g}")
    print(f"f100u_tran_hz = {f_tran:.6g}")
    print(f"f100u_dev_pct = {(f_model / f_tran - 1) * 100:.6g}")
    return 0


if __name__ == "__main__":
    bench.guarded(main, "agree bench")
