#!/usr/bin/env python3
"""Model bench: block simulations and the error model"""
import glob
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import records  # noqa: E402
import tomeli  # noqa: E402
from records import RecordError  # noqa: E402
from tomeli import ModelError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
T_MIN, T_MAX, T_STEP = 0.0, 70.0, 10.0
TIMEOUT_S = 900

LEVEL_FIGURES = ("leak_pa", "vref_v", "vref_low_v", "vrst_hold_v", "vrst_v", "vth_hi_off_mv",
                 "vth_lo_off_mv", "cfix_pf")
DAC_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
DAC_FIGURES = tuple(f"icode_{k}_na" for k in DAC_CODES) + ("gac_ns", "ccore_pf")
TRAN_FIGURES = ("vref_check_v", "vopen1_mv", "vopen2_mv", "delay_ns", "reset_ns",
                "period_1m_ns")
N_LOAD = 45                     # Gm curve: 0 to 1.1 mA in 25 uA steps
SAME_DRAW_V = 1e-5              # VREF of two decks of one sample: same mismatch draws


class BenchError(Exception):
    pass


def shifted_temps(t):
    """T + 10 C, stepped inward at the range's ends; both ways inside it."""
    if not T_MIN <= t <= T_MAX:
        raise BenchError(f"temperature {t} C outside {T_MIN} to {T_MAX} C")
    out = []
    if t - T_STEP >= T_MIN - 1e-9:
        out.append(t - T_STEP)
    if t + T_STEP <= T_MAX + 1e-9:
        out.append(t + T_STEP)
    if not out:
        raise BenchError(f"no temperature 10 C from {t} inside {T_MIN} to {T_MAX} C")
    return out


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set")
    return v


def spiceinit(folder):
    pdk = env("PDK_ROOT")
    osdi = sorted(glob.glob(os.path.join(pdk, OSDI, "*.osdi")))
    if not osdi:
        raise BenchError(f"no OSDI models under {os.path.join(pdk, OSDI)}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {p}" for p in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(title, parts, ctl, params="", preamble="", postamble=""):
    """An ngspice deck: the corner's header and cells, the fixture, then parts
    (benches/model/*.inc) and the control file ctl."""
    pdk = env("PDK_ROOT")
    here = ROOT / "benches/model"
    return "\n".join([
        title,
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        f".include {os.path.join(pdk, STDCELL)}",
        f".csparam vsupply={float(env('SIGNOFF_VDD'))}",
        params,
        f".include {here / 'fixture.inc'}",
        *[f".include {here / p}" for p in parts],
        preamble,
        f".include {here / ctl}",
        postamble,
        ".end", ""])


def control(**values):
    """A .control block that sets shell variables."""
    lines = [".control"] + [f"set {k} = {v}" for k, v in values.items()] + [".endc"]
    return "\n".join(lines)


def code_params(code):
    return ".param " + " ".join(f"b{k}={code >> k & 1}" for k in range(6))


def ngspice(folder, name, text, required):
    """Run a deck and read its figures. Where an operating point needed ngspice's transient
    fallback (a state that is not a dc solution), the deck runs once more with reltol 1e-3 for
    every analysis, with which dynamic gmin stepping converged on the DAC's decks at slow, 0 C
    (doc/notes/model-transient-op.md), and its first log stays as NAME.first.log; a second
    fallback fails."""
    first = folder / f"{name}.first.log"
    first.unlink(missing_ok=True)
    log = run_deck(folder, name, text)
    if records.fell_back(log):
        first.write_text(log)
        title, rest = text.split("\n", 1)
        retry = f"{title}\n.control\noption reltol=1e-3\n.endc\n{rest}"
        log = run_deck(folder, name, retry)
    return records.figures(log, required)


def run_deck(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                             text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice took over {TIMEOUT_S} s") from None
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {run.returncode}")
    return log


def levels(folder):
    """Deck A, no core: VREF, static VRST, leakage into VINT, thresholds."""
    f = ngspice(folder, "levels",
                deck("model levels", ["code.inc", "standin.inc"], "levels.ctl",
                     code_params(0) + "\n.param igm=0 gout=0 vmid=0.5 cgm=1e-18"),
                LEVEL_FIGURES)
    p = {"leak": f["leak_pa"] * 1e-12, "vref": f["vref_v"], "vrst": f["vrst_v"],
         "vrst_hold": f["vrst_hold_v"], "vref_low": f["vref_low_v"], "off_hi": f["vth_hi_off_mv"] * 1e-3,
         "off_lo": f["vth_lo_off_mv"] * 1e-3, "c_fix": f["cfix_pf"] * 1e-12}
    p["vth"] = p["vref"] + p["off_hi"]
    if not 1e-12 < p["c_fix"] < 4e-12:
        raise BenchError(f"capacitance on VINT {p['c_fix']:.3e} F: the ramp was disturbed")
    if not p["vth"] - p["vrst"] > 0.05:
        raise BenchError(f"swing {p['vth'] - p['vrst']:.3f} V: the levels are wrong")
    p["vmid"] = (p["vrst"] + p["vref"]) / 2
    p["vlo"] = p["vrst"] + 0.02
    return p


def dac(folder, p):
    """Deck B, with the core: single-bit currents, output conductance, capacitance."""
    pre = control(vdd=float(env("SIGNOFF_VDD")), vmid=f"{p['vmid']:.6f}")
    f = ngspice(folder, "dac", deck("model dac", ["core.inc", "code.inc"], "dac.ctl",
                                    code_params(0), pre), DAC_FIGURES)
    p["icode"] = {k: f[f"icode_{k}_na"] * 1e-9 for k in DAC_CODES}
    p["g"] = f["gac_ns"] * 1e-9
    p["c"] = p["c_fix"] + f["ccore_pf"] * 1e-12


def dynamics(folder, p, code, temps):
    """Deck C, with the core at the calibrated code: curves over temperature, noise. The
    output conductance is the chord from VRST + 20 mV to 10 mV under VTH-: a dc point inside
    the comparator's hysteresis read a wrong current once (tt, sample 2, 37 C)."""
    vhi = p["vref"] + p["off_lo"] - 0.01
    pre = control(vdd=float(env("SIGNOFF_VDD")),
                  tlist=f"( {temps[0]:g} {temps[-1]:g} {T_STEP:g} )",
                  vlo=f"{p['vlo']:.6f}", vhi=f"{vhi:.6f}", vst=f"{vhi - p['vlo']:.6f}",
                  vmid=f"{p['vmid']:.6f}")
    f = ngspice(folder, "dynamics", deck("model dynamics", ["core.inc", "code.inc"],
                                         "dynamics.ctl", code_params(code), pre),
                ("dynamics_done", "ccore_pf"))
    p["c_core"] = f["ccore_pf"] * 1e-12
    p["c_cal"] = p["c_fix"] + p["c_core"]
    n_t = len(temps)
    short = records.table((folder / "short.dat").read_text(), 2, n_t)
    gm = records.table((folder / "gm.dat").read_text(), 2, N_LOAD * n_t)
    gout = records.table((folder / "gout.dat").read_text(), 2, 2 * n_t)
    noise = records.table((folder / "noise.dat").read_text(), 2)
    at = {}
    for j, temp in enumerate(temps):
        rows = gm[j * N_LOAD:(j + 1) * N_LOAD]
        lo, hi = gout[2 * j], gout[2 * j + 1]
        at[temp] = {
            "vin": [r[0] * tomeli.R_SHUNT for r in rows],
            "iout": [r[1] for r in rows],
            "g": (hi[1] - lo[1]) / (vhi - p["vlo"]),
            "short": short[j][1],
        }
    for temp in temps:
        iout = at[temp]["iout"]
        if any(b <= a for a, b in zip(iout, iout[1:])):
            raise BenchError(f"Gm curve at {temp:g} C does not rise with the input: a dc "
                             "point left the operating state")
        if abs(at[temp]["g"]) > 5 * abs(p["g"]) + 1e-9:
            raise BenchError(f"output conductance {at[temp]['g']:.3e} S at {temp:g} C against "
                             f"{p['g']:.3e} S small-signal: the dc sweep was disturbed")
    return at, noise


def transient(folder, p, code, at_t, shifts):
    """Deck D, the core's stand-in: the 1 mA transient, thresholds at the shifted temperatures."""
    i1m = interp_curve(at_t, 1e-3)
    v_start = p["vref"] + p["off_lo"] - 0.01
    ia = i1m + at_t["g"] * (v_start - p["vmid"])
    if ia <= 0:
        raise BenchError("no current at 1 mA")
    t_first = p["c_cal"] * (p["vth"] - v_start) / ia
    t_per = p["c_cal"] * (p["vth"] - p["vrst"]) / ia
    tstop = 0.3e-6 + t_first + 1.25 * t_per + 0.5e-6
    if tstop > 50e-6:
        raise BenchError(f"1 mA transient of {tstop:.3g} s: the current is far too low")
    vdd = float(env("SIGNOFF_VDD"))
    pre = control(vdd=vdd, vstart=f"{v_start:.6f}",
                  offhi=f"{p['off_hi']:.6f}", vrst0=f"{p['vrst']:.6f}",
                  tstop=f"{tstop:.4e}", tmax="20n")
    post = []
    vr = p["vref"]
    for ts in shifts:
        post.append(control(vdd=vdd, tr=f"{ts:g}", va=f"{vr - 0.08:.6f}",
                            vb=f"{vr + 0.05:.6f}", vc=f"{vr - 0.11:.6f}", tname=f"{ts:g}"))
        post.append(f".include {ROOT / 'benches/model/ramp.ctl'}")
    c_core = p["c_core"]
    params = (code_params(code) + f"\n.param igm={i1m:.6e} gout={at_t['g']:.6e} "
              f"vmid={p['vmid']:.6f} cgm={c_core:.6e}")
    f = ngspice(folder, "transient",
                deck("model transient", ["code.inc", "standin.inc"], "transient.ctl", params,
                     pre, "\n".join(post)),
                TRAN_FIGURES + tuple(f"{k}_at_{ts:g}" for ts in shifts
                                     for k in ("vth_hi_off", "vref", "vrst")))
    if abs(f["vref_check_v"] - p["vref"]) > SAME_DRAW_V:
        raise BenchError(f"VREF {f['vref_check_v']} V in the transient deck against "
                         f"{p['vref']} V in the levels deck: the decks drew different devices")
    return f


def interp_curve(a, load):
    return tomeli.interp(a["vin"], a["iout"], load * tomeli.R_SHUNT)


def run(folder, t):
    """The model at one corner and sample: its figures, the converter at T, and the search."""
    shifts = shifted_temps(t)
    temps = sorted([t] + shifts)
    spiceinit(folder)

    p = levels(folder)
    dac(folder, p)
    v_start_cal = p["vrst_hold"]
    search = tomeli.calibrate(p["icode"], p["leak"], p["c"], v_start_cal, p["vth"], p["g"],
                              p["vmid"])
    residual = tomeli.dac_current(p["icode"], search.code) + p["leak"]

    at, noise = dynamics(folder, p, search.code, temps)
    tr = transient(folder, p, search.code, at[t], shifts)
    noise_a = tomeli.window_noise([r[0] for r in noise], [r[1] ** 2 for r in noise])

    def converter(temp, vref, vrst, off_hi):
        a = at[temp]
        return tomeli.Converter(
            vin=a["vin"], iout=a["iout"], g=a["g"], c=p["c_cal"], v_th=vref + off_hi,
            v_rst=vrst, vopen_quiet=tr["vopen1_mv"] * 1e-3,
            vopen_1m=tr["vopen2_mv"] * 1e-3, t_d_1m=tr["delay_ns"] * 1e-9,
            t_rw=tr["reset_ns"] * 1e-9, v_mid=p["vmid"], noise_a=noise_a)

    base = converter(t, p["vref_low"], p["vrst"], p["off_hi"])
    fit = tomeli.fit_at(base)
    worst_row = worst_str = drift = None
    worst_loads = None
    for ts in shifts:
        conv = converter(ts, tr[f"vref_at_{ts:g}"], tr[f"vrst_at_{ts:g}"],
                         tr[f"vth_hi_off_at_{ts:g}"] * 1e-3)
        errs = tomeli.errors(fit, conv)
        w = tomeli.worst(errs, tomeli.ROW_LOW)
        w10 = tomeli.worst(errs, tomeli.STRETCH_LOW)
        dr = conv.current(0.0) - base.current(0.0)
        if worst_row is None or abs(w) > abs(worst_row):
            worst_row, worst_loads = w, errs
        if worst_str is None or abs(w10) > abs(worst_str):
            worst_str = w10
        if drift is None or abs(dr) > abs(drift):
            drift = dr

    ic = p["icode"]
    gm0 = (base.current(25e-6) - base.current(0.0)) / (25e-6 * tomeli.R_SHUNT)
    reach = min(ic[0] - ic[32], ic[32] - ic[63]) / gm0
    sup = tomeli.dac_current(ic, 63) - ic[63]
    out = {
        "code": search.code,
        "op_relaxed": len(list(folder.glob("*.first.log"))),
        "cal_err": int(search.err),
        "residual_na": (at[t]["short"] + p["leak"]) * 1e9,
        "residual_sum_na": residual * 1e9,
        "residual_meter_na": base.current(0.0) * 1e9,
        "dac_sup_err_na": sup * 1e9,
        "thr_na": tomeli.threshold_current(p["c"], v_start_cal, p["vth"]) * 1e9,
        "err_pct": abs(worst_row) * 100,
        "err10_pct": abs(worst_str) * 100,
        "err_signed_pct": worst_row * 100,
        "reach_mv": reach * 1e3,
        "drift_na": drift * 1e9,
        "noise_pct": 3 * noise_a / base.signal(50e-6) * 100,
        "noise_sigma_pa": noise_a * 1e12,
        "gm_us": gm0 * 1e6,
        "cint_pf": p["c_cal"] * 1e12,
        "ccore_pf": p["c_core"] * 1e12,
        "swing_mv": (p["vth"] - p["vrst"]) * 1e3,
        "gout_ns": at[t]["g"] * 1e9,
        "leak_pa": p["leak"] * 1e12,
        "delay_ns": tr["delay_ns"],
        "reset_ns": tr["reset_ns"],
        "vopen_mv": tr["vopen2_mv"],
        "f100u_hz": base.freq(100e-6),
        "q100u_nc": 100e-6 / base.freq(100e-6) * 1e9,
        "q1m_nc": 1e-3 / base.freq(1e-3) * 1e9,
        "period_1m_dev_pct": (base.period(1e-3) / (tr["period_1m_ns"] * 1e-9) - 1) * 100,
    }
    for load, e in worst_loads.items():
        out[f"err_{round(load * 1e6)}u_pct"] = e * 100
    for load in tomeli.LOADS:
        out[f"q_{round(load * 1e6)}u_nc"] = load / base.freq(load) * 1e9
    return out, base, p, search


def show(out):
    for k, v in out.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


def main():
    folder = pathlib.Path(env("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    out = run(folder, float(env("SIGNOFF_TEMP")))[0]
    show(out)
    return 0


def guarded(entry, what):
    """Run a bench's entry point; any failure of a deck, record or model exits 1 with a reason."""
    try:
        sys.exit(entry())
    except (BenchError, RecordError, ModelError, OSError, ZeroDivisionError) as e:
        print(f"{what} failed: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    guarded(main, "model bench")
