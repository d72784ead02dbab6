#!/usr/bin/env python3
"""Model bench: block simulations and the error model"""
import glob
import math
import os
import pathlib
import re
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
DAC_CODES = (0, 32, 63)
TRAN_FIGURES = ("vref_check_v", "vopen1_mv", "vopen2_mv", "delay_ns", "reset_ns",
                "period_1m_ns")
N_RAMP = 13                     # search ramps: levels from the held level to VTH+
N_LOAD = 45                     # Gm curve: 0 to 1.1 mA in 25 uA steps
SAME_DRAW_V = 1e-5              # VREF of two decks of one sample: same mismatch draws
GP_GATE = {"tomeli_core": "xgm_gp", "tomeli_gm": "gp"}   # extracted core, schematic Gm
GP_DEVICES = 8                  # XMP1-4 and XKP1-4 of tomeli_gm
MOS = re.compile(r"(?i)sg13_(lv|hv)_[np]mos")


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


def offset():
    """SIGNOFF_VOS in volts, or None when it is not set."""
    text = os.environ.get("SIGNOFF_VOS")
    if text is None:
        return None
    try:
        vos = float(text)
    except ValueError:
        vos = math.nan
    if not math.isfinite(vos):
        raise BenchError(f"SIGNOFF_VOS {text!r} is not a finite number of volts")
    return vos


def plant_offset(text, vos):
    """The netlist with vos in series with the GP-side gates of the Gm's input and triode pairs:
    in tomeli_core (extracted) or tomeli_gm (schematic) each MOS gate on GP moves to a new node
    vos above GP, so that calibration (inputs shorted) and metering see the same offset."""
    out, cell, moved, total = [], None, 0, 0
    for line in text.split("\n"):
        words = line.split()
        key = words[0].lower() if words else ""
        gate = GP_GATE.get(cell)
        if key == ".subckt":
            cell = words[1].lower() if len(words) > 1 else None
        elif key.startswith(".ends"):
            if moved:
                node = f"{gate}_vos"
                if re.search(rf"(?im)(?<!\S){node}(?!\S)", text):
                    raise BenchError(f"node {node} is already in the netlist")
                out.append(f"V{node} {node} {gate} DC {vos!r}")
            cell, total, moved = None, total + moved, 0
        elif (gate and key[:1] in ("x", "m") and len(words) > 5 and MOS.fullmatch(words[5])
              and words[2].lower() == gate):
            line = re.sub(r"^(\s*\S+\s+\S+\s+)\S+", rf"\g<1>{gate}_vos", line)
            moved += 1
        out.append(line)
    if total != GP_DEVICES:
        raise BenchError(f"{total} MOS gates on the Gm's GP side against {GP_DEVICES}")
    return "\n".join(out)


def netlist():
    """The cells that every deck includes: $SIGNOFF_NETLIST, or with SIGNOFF_VOS set its copy
    with that offset planted (cells_vos.spice in the run's folder)."""
    path = env("SIGNOFF_NETLIST")
    vos = offset()
    if vos is None:
        return path
    if not os.path.isfile(path):
        raise BenchError(f"netlist {path} not found")
    copy = pathlib.Path(env("SIGNOFF_DIR")) / "cells_vos.spice"
    copy.write_text(plant_offset(pathlib.Path(path).read_text(), vos))
    return str(copy)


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
        f".include {netlist()}",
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


def levels(folder, shifts):
    """Deck A, no core: VREF, static VRST, leakage into VINT, thresholds; then VREF, static
    VRST and VTH+ at each shifted temperature (ramp.ctl)."""
    vdd = float(env("SIGNOFF_VDD"))
    post = []
    for ts in shifts:
        post.append(control(vdd=vdd, tr=f"{ts:g}", tname=f"{ts:g}"))
        post.append(f".include {ROOT / 'benches/model/ramp.ctl'}")
    f = ngspice(folder, "levels",
                deck("model levels", ["code.inc", "igmload.inc"], "levels.ctl",
                     code_params(0), postamble="\n".join(post)),
                LEVEL_FIGURES + tuple(f"{k}_at_{ts:g}" for ts in shifts
                                      for k in ("vth_hi_off", "vref", "vrst")))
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
    p["shifted"] = {ts: {k: f[f"{k}_at_{ts:g}"] for k in ("vth_hi_off", "vref", "vrst")}
                    for ts in shifts}
    return p


def code_list(codes):
    """The netlist line that maps the index source of codes.inc to a list of codes."""
    pts = ", ".join(f"{j}, {c}" for j, c in enumerate(codes))
    if len(codes) == 1:
        pts += f", 1, {codes[0]}"
    return f"bcode cd 0 v = pwl(v(xc), {pts})"


def dac(folder, p):
    """Deck B, with the core: zero-input currents at codes 0, 32 and 63 (one sweep of the
    code), output conductance and capacitance."""
    pre = control(vdd=float(env("SIGNOFF_VDD")), vmid=f"{p['vmid']:.6f}",
                  ilast=len(DAC_CODES) - 1, i32=DAC_CODES.index(32))
    f = ngspice(folder, "dac", deck("model dac", ["core.inc", "codes.inc"], "dac.ctl",
                                    code_list(DAC_CODES), pre), ("ccore_pf", "gac_ns"))
    rows = records.table((folder / "codes.dat").read_text(), 2, len(DAC_CODES))
    p["icode"] = {k: r[1] for k, r in zip(DAC_CODES, rows)}
    p["g"] = f["gac_ns"] * 1e-9
    p["c"] = p["c_fix"] + f["ccore_pf"] * 1e-12


def ramp_levels(v0, v1, v_mid, n):
    """Levels of the search's ramps: steps of (v1 - v0) / (n - 1) through v_mid, from the
    first at or under v0 to the first at or over v1 (v_mid one of them: the residual)."""
    dv = (v1 - v0) / (n - 1)
    below = math.ceil((v_mid - v0) / dv - 1e-9)
    above = math.ceil((v1 - v_mid) / dv - 1e-9)
    return v_mid - below * dv, dv, below + above + 1


def ramps(folder, p, codes, name):
    """Deck S, with the core: the zero-input current at each code along the search's ramp,
    from the held level to VTH+ (about N_RAMP levels, one at mid-ramp)."""
    start, dv, n = ramp_levels(p["vrst_hold"], p["vth"], p["vmid"], N_RAMP)
    pre = control(vdd=float(env("SIGNOFF_VDD")), v0=f"{start:.9f}",
                  v1=f"{start + (n - 0.5) * dv:.9f}", dv=f"{dv:.9f}", ilast=len(codes) - 1)
    ngspice(folder, name, deck("model search ramps", ["core.inc", "codes.inc"], "search.ctl",
                               code_list(codes), pre), ("ramps_done",))
    rows = records.table((folder / "ramps.dat").read_text(), 2, n * len(codes))
    out = {}
    for j, code in enumerate(codes):
        part = rows[j * n:(j + 1) * n]
        vs = [start + k * dv for k in range(n)]
        if max(abs(r[0] - v) for r, v in zip(part, vs)) > 1e-6:
            raise BenchError(f"ramp of code {code}: levels {part[0][0]} to {part[-1][0]} V "
                             f"against {vs[0]} to {vs[-1]} V")
        out[code] = (vs, [r[1] for r in part])
    return out


def shifted_ramp(curves, leak, shift):
    """The search's view of measured ramps: the core's current plus leakage and a shift."""
    def ramp(code):
        if code not in curves:
            raise tomeli.MissingCode(code)
        vs, cur = curves[code]
        return vs, [i + leak + shift for i in cur]
    return ramp


def line(two, v):
    """A guess's straight ramp (two points) at v, inside or outside its ends."""
    (va, vb), (ia, ib) = two
    return ia + (ib - ia) * (v - va) / (vb - va)


def guided(curves, guess):
    """Measured ramps where there are any; elsewhere the guess, moved by the nearest measured
    code's difference from its own guess (to choose the codes of the next deck only)."""
    out = dict(guess)
    for code in guess:
        if code in curves:
            out[code] = curves[code]
        elif curves:
            near = min(curves, key=lambda c: (abs(c - code), c))
            vs, cur = curves[near]
            d = [i - line(guess[near], v) for v, i in zip(vs, cur)]
            out[code] = (vs, [line(guess[code], v) + x for v, x in zip(vs, d)])
    return out


def searches(folder, p, shifts):
    """The search at each offset shift (A at VINT), each trial decided on its code's measured
    ramp. The codes to measure come first from a straight line through codes 0, 32 and 63 (the
    guess); where a search then needs a code that was not measured, the rest of its path is
    guessed again from the measured codes and measured in a further deck."""
    v0, v1 = p["vrst_hold"], p["vth"]
    guess = tomeli.linear_ramps(p["icode"], p["leak"], p["g"], p["vmid"], v0, v1)
    curves = {}
    for n in range(1, 8):
        want = set()
        view = guided({c: (vs, [i + p["leak"] for i in cur]) for c, (vs, cur) in
                       curves.items()}, guess)
        for sh in shifts:
            s = tomeli.calibrate(shifted_ramp(view, 0.0, sh), p["c"], v0, v1)
            want |= {c for c, _ in s.kept} | {s.code}
        new = sorted(want - set(curves))
        if not new:
            break
        curves.update(ramps(folder, p, new, "search" if n == 1 else f"search{n}"))
    else:
        raise BenchError("the searches did not close on the measured codes")
    out = {sh: tomeli.calibrate(shifted_ramp(curves, p["leak"], sh), p["c"], v0, v1)
           for sh in shifts}
    for sh, s in out.items():
        if s.code not in curves:
            raise BenchError(f"code {s.code} of the search at {sh:g} A not measured")
    return out, curves, n - 1


def dynamics(folder, p, code, temps):
    """Deck C, with the core at the calibrated code: curves over temperature, noise. The
    output conductance is the chord from VRST + 20 mV to 10 mV under VTH-: a dc point inside
    the comparator's hysteresis read a wrong current once (tt, sample 2, 37 C). The sweep's end
    lies half a step past the second point, so that rounding cannot drop it."""
    vhi = p["vref"] + p["off_lo"] - 0.01
    pre = control(vdd=float(env("SIGNOFF_VDD")),
                  tlist=f"( {temps[0]:g} {temps[-1]:g} {T_STEP:g} )",
                  vlo=f"{p['vlo']:.6f}", vhi=f"{vhi + (vhi - p['vlo']) / 2:.6f}",
                  vst=f"{vhi - p['vlo']:.6f}",
                  vmid=f"{p['vmid']:.6f}")
    f = ngspice(folder, "dynamics", deck("model dynamics", ["core.inc", "code.inc"],
                                         "dynamics.ctl", code_params(code), pre),
                ("dynamics_done", "ccore_pf"))
    p["c_core"] = f["ccore_pf"] * 1e-12
    p["c_cal"] = p["c_fix"] + p["c_core"]
    n_t = len(temps)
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


def transient(folder, p, code, at_t):
    """Deck D, the core at the calibrated code through kit inverters: the 1 mA transient."""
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
    f = ngspice(folder, "transient",
                deck("model transient", ["core.inc", "code.inc"], "transient.ctl",
                     code_params(code), pre),
                TRAN_FIGURES)
    if abs(f["vref_check_v"] - p["vref"]) > SAME_DRAW_V:
        raise BenchError(f"VREF {f['vref_check_v']} V in the transient deck against "
                         f"{p['vref']} V in the levels deck: the decks drew different devices")
    return f


def interp_curve(a, load):
    return tomeli.interp(a["vin"], a["iout"], load * tomeli.R_SHUNT)


def pick(per_temp):
    """Worst figures over the shifted temperatures: per_temp maps each to (rel_error's worst,
    the stretch's worst, the drift, the errors at every load); each pick is the largest in
    magnitude, with its sign, and the loads' errors are those of rel_error's pick."""
    if not per_temp:
        raise BenchError("no shifted temperature")
    row = max(per_temp.values(), key=lambda v: abs(v[0]))
    return (row[0], max((v[1] for v in per_temp.values()), key=abs),
            max((v[2] for v in per_temp.values()), key=abs), row[3])


def band_margin(x, lo, hi):
    """How far x sits inside [lo, hi] (negative outside)."""
    return min(x - lo, hi - x)


def run(folder, t):
    """The model at one corner and sample: its figures, the converter at T, and the search."""
    shifts = shifted_temps(t)
    temps = sorted([t] + shifts)
    spiceinit(folder)

    p = levels(folder, shifts)
    dac(folder, p)
    ic = p["icode"]
    lsb = (ic[0] - ic[63]) / 63
    if not lsb > 0:
        raise BenchError(f"DAC step {lsb:.3e} A from code 0 to 63: no trim")
    offsets = (0.0, -lsb / 2, lsb / 2)
    found, curves, n_decks = searches(folder, p, offsets)
    search = found[0.0]

    at, noise = dynamics(folder, p, search.code, temps)
    tr = transient(folder, p, search.code, at[t])
    noise_a = tomeli.window_noise([r[0] for r in noise], [r[1] ** 2 for r in noise])

    def converter(temp, vref, vrst, off_hi):
        a = at[temp]
        return tomeli.Converter(
            vin=a["vin"], iout=a["iout"], g=a["g"], c=p["c_cal"], v_th=vref + off_hi,
            v_rst=vrst, vopen_quiet=tr["vopen1_mv"] * 1e-3,
            vopen_1m=tr["vopen2_mv"] * 1e-3, t_d_1m=tr["delay_ns"] * 1e-9,
            t_rw=tr["reset_ns"] * 1e-9, v_mid=p["vmid"], noise_a=noise_a)

    base = converter(t, p["vref_low"], p["vrst"], p["off_hi"])
    t_dead = base.t_dead()
    fits = {"cor": (tomeli.fit_at(base, t_dead), t_dead), "raw": (tomeli.fit_at(base, 0.0), 0.0)}
    picks = {}
    for kind, (fit, td) in fits.items():
        per_temp = {}
        for ts in shifts:
            sh = p["shifted"][ts]
            conv = converter(ts, sh["vref"], sh["vrst"], sh["vth_hi_off"] * 1e-3)
            errs = tomeli.errors(fit, conv, td)
            per_temp[ts] = (tomeli.worst(errs, tomeli.ROW_LOW),
                            tomeli.worst(errs, tomeli.STRETCH_LOW),
                            conv.current(0.0) - base.current(0.0), errs)
        picks[kind] = pick(per_temp)
    worst_row, worst_str, drift, worst_loads = picks["cor"]
    raw_row, raw_str = picks["raw"][0], picks["raw"][1]

    gm0 = (base.current(25e-6) - base.current(0.0)) / (25e-6 * tomeli.R_SHUNT)
    reach = min(ic[0] - ic[32], ic[32] - ic[63]) / gm0
    # the residual at each offset shift: its own search's code, its current at mid-ramp
    res = {}
    for sh, s in found.items():
        vs, cur = curves[s.code]
        res[sh] = (tomeli.interp(vs, cur, p["vmid"]) + p["leak"] + sh) * 1e9
    residual_row = res[0.0]
    worst_sh = min(res, key=lambda sh: band_margin(res[sh], 0.5, 4.0))
    out = {
        "code": search.code,
        "op_relaxed": len(list(folder.glob("*.first.log"))),
        "cal_err": int(any(s.err for s in found.values())),
        "residual_na": residual_row,
        "residual_halflsb_na": res[worst_sh],
        "halflsb_shift": 0 if worst_sh == 0 else (1 if worst_sh > 0 else -1),
        "halflsb_code": found[worst_sh].code,
        "halflsb_vos_mv": (ic[32] + worst_sh) / gm0 * 1e3,
        "residual_lo_na": res[-lsb / 2],
        "residual_hi_na": res[lsb / 2],
        "code_lo": found[-lsb / 2].code,
        "code_hi": found[lsb / 2].code,
        "search_decks": n_decks,
        "search_codes": len(curves),
        "residual_meter_na": base.current(0.0) * 1e9,
        "lsb_na": lsb * 1e9,
        "thr_na": tomeli.threshold_current(p["c"], p["vrst_hold"], p["vth"]) * 1e9,
        "err_pct": abs(worst_row) * 100,
        "err10_pct": abs(worst_str) * 100,
        "err_signed_pct": worst_row * 100,
        "err_raw_pct": abs(raw_row) * 100,
        "err10_raw_pct": abs(raw_str) * 100,
        "t_dead_ns": t_dead * 1e9,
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
    if offset() is not None:
        out["vos_mv"] = offset() * 1e3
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
