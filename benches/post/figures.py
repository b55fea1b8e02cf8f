#!/usr/bin/env python3
"""Post step of the SUBCIA benches: reads what a deck wrote in $SIGNOFF_DIR and prints its figures.

    python3 benches/post/figures.py BENCH [DIR]

Each figure is printed as 'name = number'. Anything that cannot be measured ends the script with
exit status 1 and a message, and prints no figure for it.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import subcia_meas as m  # noqa: E402


def out(name, value):
    if not math.isfinite(value):
        raise m.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def path(d, name):
    return os.path.join(d, name)


def bench_ac(d):
    t = m.load_table(path(d, "ac_gain.dat"), ["gr", "gi"])
    fig = m.ac_figures(t["scale"], t["gr"] + 1j * t["gi"])
    for k in ("gain_1k_db", "bw_hz", "hp_hz", "hp_peak_db"):
        out(k, fig[k])


def loop_pm(d, files, label):
    """Phase margin of each loop; prints pm_deg for every loop, and its own figures.

    files: (tag, loop gain file) or (tag, (voltage-injection file, current-injection file)).
    """
    for tag, fname in files:
        if isinstance(fname, tuple):
            tv = m.load_table(path(d, fname[0]), ["tvr", "tvi"])
            ti = m.load_table(path(d, fname[1]), ["tir", "tii"])
            if len(tv["scale"]) != len(ti["scale"]) or np.any(tv["scale"] != ti["scale"]):
                raise m.MeasureError(f"{fname[0]} and {fname[1]} have different sweeps")
            f = tv["scale"]
            loop = m.double_injection(tv["tvr"] + 1j * tv["tvi"], ti["tir"] + 1j * ti["tii"])
        else:
            t = m.load_table(path(d, fname), ["tr", "ti"])
            f, loop = t["scale"], t["tr"] + 1j * t["ti"]
        pms, ugfs = m.phase_margins(f, loop)
        k = pms.index(m.worst(pms))
        out("pm_deg", pms[k])
        out(f"{label}{tag}_pm_deg", pms[k])
        out(f"{label}{tag}_ugf_hz", ugfs[k])


def bench_servo_pm(d):
    loop_pm(d, [("", "servo_loop.dat")], "servo")


def bench_xloop_pm(d):
    loop_pm(d, [(str(k), (f"xloop{k}_v.dat", f"xloop{k}_i.dat")) for k in (1, 2, 3, 4)], "ddcc")


def bench_cmrr(d):
    """CMRR at 50 Hz: Ad over the worst Acm of the swing (vcm, vcm + 20 mV, vcm - 20 mV), per offset.

    Beside each CMRR, the common-mode error at that worst point split into its terms, each printed as
    the CMRR it alone would give (Ad over the term): cm_pairs (X1 - X2, the DDCC input pairs),
    cm_copies (the Z copies and R1), cm_stage2 (DDCC3, the servo and VMID).
    """
    powerup(d)
    for tag, name in (("0", "cmrr_db"), ("p", "cmrr_off_db"), ("n", "cmrr_off_db")):
        t = m.load_table(path(d, f"ad_{tag}.dat"), ["adr", "adi", "gxr", "gxi", "a2r", "a2i"], min_rows=1)
        if len(t["scale"]) != 1:
            raise m.MeasureError(f"ad_{tag}.dat: {len(t['scale'])} points, one expected")
        a_d = abs(complex(t["adr"][0], t["adi"][0]))
        g_xz = complex(t["gxr"][0], t["gxi"][0])
        a2 = complex(t["a2r"][0], t["a2i"][0])
        swing = {}
        for sw in ("0", "p", "n"):
            c = m.load_table(path(d, f"acm_{tag}_{sw}.dat"),
                             ["acmr", "acmi", "xdr", "xdi", "pdr", "pdi"], min_rows=1)
            if len(c["scale"]) != 1:
                raise m.MeasureError(f"acm_{tag}_{sw}.dat: {len(c['scale'])} points, one expected")
            swing[sw] = [complex(c[a][0], c[b][0]) for a, b in (("acmr", "acmi"), ("xdr", "xdi"),
                                                                ("pdr", "pdi"))]
        a_cm = m.worst([abs(v[0]) for v in swing.values()], lower_is_worse=False)
        if a_d <= 0 or a_cm <= 0:
            raise m.MeasureError(f"offset {tag}: a gain is zero (Ad {a_d}, Acm {a_cm})")
        out(name, 20 * math.log10(a_d / a_cm))
        out(f"acm_{tag}_db", 20 * math.log10(a_cm))
        worst_sw = next(sw for sw, v in swing.items() if abs(v[0]) == a_cm)
        terms = m.cm_terms(*swing[worst_sw], g_xz, a2)
        for k in ("pairs", "copies", "stage2"):
            out(f"cm_{k}_{tag}_db", 20 * math.log10(a_d / max(abs(terms[k]), 1e-30)))


# The power-up of the cmrr and outdc decks (benches/inc/powerup.spice): a 300 ms record; the drift of
# OUT and of VMID over its last 50 ms must stay within 0.2 mV (1 % of out_dc's 20 mV). At ss_cold, the
# slowest corner (servo corner ~8.7 Hz, time constant ~18 ms), OUT comes within 1 mV of its end value
# by 194 ms in each of 20 samples; the last 50 ms start 56 ms (three time constants) later.
POWERUP_S = 0.3
POWERUP_LAST_S = 0.05
POWERUP_DRIFT_MV = 0.2


def powerup(d):
    """Drift of OUT and VMID over the power-up's last 50 ms; fails a record that is short or unsettled."""
    t = m.load_table(path(d, "powerup.dat"), ["pu_out", "pu_vmid"])
    tt = t["scale"]
    if tt[-1] < POWERUP_S * (1 - 1e-6):
        raise m.MeasureError(f"powerup.dat ends at {tt[-1]:.4g} s, before {POWERUP_S} s")
    for name, col in (("pu_out_drift_mv", "pu_out"), ("pu_vmid_drift_mv", "pu_vmid")):
        dr = m.drift(tt, t[col], tt[-1] - POWERUP_LAST_S) * 1e3
        out(name, dr)
        if dr > POWERUP_DRIFT_MV:
            raise m.MeasureError(f"the power-up has not settled: {name} {dr:.4g} mV over the last "
                                 f"{POWERUP_LAST_S * 1e3:.0f} ms (at most {POWERUP_DRIFT_MV} mV)")


def bench_outdc(d):
    """The power-up's drift figures (err_mv and the rest are printed by the deck itself)."""
    powerup(d)


def bench_func(d):
    """Gain (dB) and THD (%) of the 1 kHz tone at OUT, over the last 20 ms of the record."""
    t = m.load_table(path(d, "func.dat"), ["vout", "vdin"])
    t1 = float(t["scale"][-1])
    t0 = t1 - 0.02
    a_out, thd = m.thd_pct(t["scale"], t["vout"], 1e3, t0, t1, harmonics=9, others=[50.0])
    _, amps = m.tones(t["scale"], t["vdin"], [1e3, 50.0], t0, t1)
    a_in = amps[0]
    out("gain_db", 20 * math.log10(a_out / a_in))
    out("thd_pct", thd)


def bench_settle(d):
    """Time from EN rising until the output's 20 ms mean stays within 20 mV of VDD/2."""
    t = m.load_table(path(d, "settle.dat"), ["vout", "ven", "vsup"])
    tt = t["scale"]
    vdd = float(t["vsup"][-1])
    above = tt[t["ven"] > vdd / 2]
    if len(above) == 0:
        raise m.MeasureError("EN never rises")
    t_en = float(above[0])
    ts = m.settle_time(tt, t["vout"], vdd / 2, 0.020, 0.020, t_en, hold=0.02)
    out("settle_ms", ts * 1e3)


# Blocks of the whole amplifier by instance path (netlist/subcia.spice): pre-amplifier, second stage
# (DDCC3 and its resistors), VMID (DDCC4 and the divider), servo, bias, the leads.
NOISE_BLOCKS = [
    ("pre", [".xcore.xpre."]),
    ("stage2", [".xcore.xd3.", ".xcore.xr3a.", ".xcore.xr3b.", ".xcore.xr4."]),
    ("vmid", [".xcore.xd4.", ".xcore.xdiv."]),
    ("servo", [".xcore.xservo."]),
    ("bias", [".xcore.xbias."]),
    ("leads", ["rlead"]),
]


def bench_noise(d):
    """Input-referred noise over 10 Hz - 5 kHz, and the largest contributors by device."""
    t = m.load_table(path(d, "noise_spec.dat"), ["inoise_spectrum"])
    vn = m.integrate_density(t["scale"], t["inoise_spectrum"], 10.0, 5e3)
    out("vn_uvrms", vn * 1e6)
    tot = m.noise_totals(path(d, "noise_totals.txt"))
    ranked = m.rank_contributors(tot)
    for name, v in ranked[:8]:
        print(f"# contributor {name}: {v * 1e6:.3g} uVrms (input-referred, 5 Hz - 10 kHz)")
    rpoly = m.group_total(tot, ".rbody")
    if rpoly <= 0:
        raise m.MeasureError("the poly resistors made no noise in .noise")
    print(f"# res_high_po bodies together: {rpoly * 1e6:.3g} uVrms (input-referred, 5 Hz - 10 kHz)")
    print(f"# 10 kOhm leads: {m.group_total(tot, 'rlead') * 1e6:.3g} uVrms (input-referred, 5 Hz - 10 kHz)")
    # The noise budget's split by block (input-referred, over the .noise sweep's 5 Hz - 10 kHz):
    # the datasheet closes the budget with these; noise_rest_uv holds whatever no block claims.
    for name, v in m.block_totals(tot, NOISE_BLOCKS):
        out(f"noise_{name}_uv", v * 1e6)


def bench_startup(d):
    """Time from the ramp until the bias branches are final within 5 % and every X tracks its Ys."""
    cols = ["d1", "d2", "d3", "d4", "ib1", "ib2", "ib3", "ib4", "ibs", "rdy"]
    t = m.load_table(path(d, "startup.dat"), cols)
    sig = [(f"x-tracking {c}", t[c], 0.0, 0.005) for c in ("d1", "d2", "d3", "d4")]
    # Each IB pin is a PMOS diode's gate: 1.5 mV there is under 5 % of its current in weak or
    # moderate inversion (n UT ln 1.05 = 1.6 mV), so the band is at least as tight as the row's.
    sig += [(f"bias {c}", t[c], "final", 0.0015) for c in ("ib1", "ib2", "ib3", "ib4", "ibs")]
    out("ready_us", m.ready_time(t["scale"], sig, 0.0) * 1e6)
    rdy = t["rdy"]
    hi = t["scale"][rdy > 0.5 * rdy.max()]
    if len(hi) == 0 or rdy.max() < 1.0:
        raise m.MeasureError("RDY never rises")
    out("rdy_us", float(hi[0]) * 1e6)


def bench_bypass(d):
    """Recovery after BYP falls: the output's 20 ms mean back within 20 mV of VDD/2."""
    t = m.load_table(path(d, "bypass.dat"), ["vout", "ven", "vsup"])
    tt = t["scale"]
    vdd = float(t["vsup"][-1])
    high = t["ven"] > vdd / 2
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    if len(falls) == 0:
        raise m.MeasureError("BYP never falls")
    t_fall = float(tt[falls[0] + 1])
    out("recover_ms", m.settle_time(tt, t["vout"], vdd / 2, 0.020, 0.020, t_fall, hold=0.02) * 1e3)


BENCHES = {
    "bypass": bench_bypass,
    "noise": bench_noise,
    "startup": bench_startup,
    "ac": bench_ac,
    "cmrr": bench_cmrr,
    "outdc": bench_outdc,
    "func": bench_func,
    "settle": bench_settle,
    "servo_pm": bench_servo_pm,
    "xloop_pm": bench_xloop_pm,
}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"usage: figures.py {{{'|'.join(sorted(BENCHES))}}} [DIR]", file=sys.stderr)
        return 2
    d = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR")
    if not d:
        print("figures.py: no folder (SIGNOFF_DIR unset)", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](d)
    except m.MeasureError as e:
        print(f"figures.py {argv[1]}: cannot measure: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
