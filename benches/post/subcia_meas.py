"""SUBCIA measurements: the figures that the benches' post step computes from ngspice's data.

Every function raises MeasureError when it cannot measure (a missing or garbled input, a crossing that
the data does not hold, a signal that never settles): a figure that cannot be measured is never printed.
"""

import math
import os

import numpy as np


class MeasureError(Exception):
    """The data does not allow the measurement."""


# ---------------------------------------------------------------------------------------------------
# Reading ngspice's wrdata files (written with `set wr_singlescale` and `set wr_vecnames`).

def load_table(path, names, min_rows=2):
    """Read a wrdata file: a header of vector names, then rows of numbers, one scale column first.
    Lines that start with '#' are comments.

    Returns a dict name -> numpy array for the scale (first column, under its own header name and
    under 'scale') and for every name asked for. Fails on a missing file, a missing column, a row of
    the wrong width, a non-number, a NaN or infinity, fewer than 2 rows, or a scale that does not rise.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as fh:
        lines = [ln.split() for ln in fh if ln.strip() and not ln.lstrip().startswith("#")]
    if len(lines) < 1 + min_rows:
        raise MeasureError(f"{path}: fewer than {min_rows} rows of data")
    header = lines[0]
    width = len(header)
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        if len(ln) != width:
            raise MeasureError(f"{path}:{k}: {len(ln)} columns, the header has {width}")
        try:
            rows.append([float(v) for v in ln])
        except ValueError:
            raise MeasureError(f"{path}:{k}: not a number: {' '.join(ln)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the scale ({header[0]}) does not rise")
    out = {"scale": scale, header[0]: scale}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name} (has {' '.join(header)})")
        out[name] = data[:, header.index(name)]
    return out


# ---------------------------------------------------------------------------------------------------
# Frequency response.

def db(x):
    return 20.0 * np.log10(np.abs(x))


def value_at(f, y, f0):
    """y at frequency f0, interpolated linearly in log f."""
    f = np.asarray(f, float)
    if not (f[0] <= f0 <= f[-1]):
        raise MeasureError(f"{f0} Hz lies outside the sweep {f[0]}..{f[-1]} Hz")
    return float(np.interp(math.log10(f0), np.log10(f), np.asarray(y, float)))


def crossing(f, y, level, start, direction):
    """The first frequency, going from `start` up (direction +1) or down (-1), where y crosses `level`.

    Interpolated linearly in log f. Fails if y never reaches `level` on that side.
    """
    f = np.asarray(f, float)
    y = np.asarray(y, float)
    i0 = int(np.searchsorted(f, start))
    idx = range(i0, len(f) - 1) if direction > 0 else range(min(i0, len(f) - 1), 0, -1)
    for i in idx:
        j = i + 1 if direction > 0 else i - 1
        a, b = y[i] - level, y[j] - level
        if a == 0:
            return float(f[i])
        if a * b <= 0:
            lf = np.log10([f[i], f[j]])
            x = lf[0] + (lf[1] - lf[0]) * a / (a - b)
            return float(10 ** x)
    side = "above" if direction > 0 else "below"
    raise MeasureError(f"the response never crosses {level:.3f} {side} {start} Hz")


def ac_figures(f, gain, f_mid=1e3):
    """Midband gain (dB) at f_mid, the upper and lower -3 dB frequencies from it (Hz), and the
    high-pass peaking (dB): the largest gain at or below f_mid minus the gain at f_mid."""
    f = np.asarray(f, float)
    g = db(gain)
    g_mid = value_at(f, g, f_mid)
    hp = crossing(f, g, g_mid - 3.0, f_mid, -1)
    below = g[f <= f_mid]
    peak = max(float(below.max()), g_mid) if len(below) else g_mid
    return {
        "gain_1k_db": g_mid,
        "bw_hz": crossing(f, g, g_mid - 3.0, f_mid, +1),
        "hp_hz": hp,
        "hp_peak_db": peak - g_mid,
    }


def phase_margins(f, loop):
    """Phase margin (deg) at every downward unity crossing of the loop gain T (T = -v_ret/v_inj).

    PM = 180 + phase(T) at the crossing, the phase taken in (-360, 0]: a loop whose phase has run
    past -180 at the crossing, or whose sign is wrong (positive feedback), gets a negative margin.
    The phase is interpolated between the two points around the crossing, in log f. Also returns
    the crossing frequencies. Fails if |T| starts at or below 1 (no loop gain) or never falls
    through 1.
    """
    f = np.asarray(f, float)
    t = np.asarray(loop, complex)
    mag = np.abs(t)
    if mag[0] <= 1.0:
        raise MeasureError(f"|T| = {mag[0]:.3g} at the lowest frequency: no loop gain")
    lm = np.log10(mag)
    pms = []
    ugfs = []
    for i in range(len(f) - 1):
        if lm[i] > 0 >= lm[i + 1]:
            w = lm[i] / (lm[i] - lm[i + 1])
            lf = math.log10(f[i]) + w * (math.log10(f[i + 1]) - math.log10(f[i]))
            p0 = float(np.angle(t[i]))
            p = p0 + w * float(np.angle(t[i + 1] / t[i]))
            p -= 2 * math.pi * math.ceil(p / (2 * math.pi))
            pms.append(180.0 + math.degrees(p))
            ugfs.append(10 ** lf)
    if not pms:
        raise MeasureError("|T| never falls through 1 in the sweep")
    return pms, ugfs


def double_injection(tv, ti):
    """Middlebrook's double injection: the loop gain from the voltage- and current-injection ratios,
    T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    tv = np.asarray(tv, complex)
    ti = np.asarray(ti, complex)
    den = tv + ti + 2
    if np.any(den == 0):
        raise MeasureError("double injection: Tv + Ti + 2 is zero")
    return (tv * ti - 1) / den


def worst(values, lower_is_worse=True):
    """The worst of several figures: the least (or the greatest)."""
    vals = list(values)
    if not vals:
        raise MeasureError("no value to pick a worst from")
    return min(vals) if lower_is_worse else max(vals)



def cm_terms(acm, xd_cm, pd_cm, g_xz, a2):
    """Split the amplifier's common-mode gain into the terms of its stages (complex, at OUT).

    acm:   OUT over the input common mode
    xd_cm: X1 - X2 over the input common mode (the DDCC input pairs' conversion)
    pd_cm: VOP - VOM over the input common mode (adds the Z copies' error)
    g_xz:  VOP - VOM over X1 - X2 for a differential input (6 R1 / 3 R2 = 2 by design)
    a2:    OUT over VOP - VOM for a differential input (the second stage with the servo)
    Returns {"pairs", "copies", "stage2"}, which add up to acm.
    """
    if g_xz == 0 or a2 == 0:
        raise MeasureError("common-mode terms: a stage gain is zero")
    pairs = a2 * g_xz * xd_cm
    copies = a2 * (pd_cm - g_xz * xd_cm)
    return {"pairs": pairs, "copies": copies, "stage2": acm - a2 * pd_cm}

# ---------------------------------------------------------------------------------------------------
# Transient waveforms.

def resample(t, y, t0, t1, n):
    t = np.asarray(t, float)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError(f"window {t0}..{t1} s lies outside the record {t[0]}..{t[-1]} s")
    tu = np.linspace(t0, t1, n, endpoint=False)
    return tu, np.interp(tu, t, np.asarray(y, float))


def tones(t, y, freqs, t0, t1, n=8192):
    """Least-squares amplitudes of the tones `freqs` (with a DC term) over the window t0..t1.

    Returns (dc, [amplitude of each tone]). The fit is exact for a sum of those tones whatever the
    window; in a window of whole cycles it equals the DFT bins.
    """
    tu, yu = resample(t, y, t0, t1, n)
    cols = [np.ones_like(tu)]
    for fr in freqs:
        cols += [np.cos(2 * np.pi * fr * tu), np.sin(2 * np.pi * fr * tu)]
    a = np.column_stack(cols)
    coef, *_ = np.linalg.lstsq(a, yu, rcond=None)
    amps = [float(math.hypot(coef[1 + 2 * k], coef[2 + 2 * k])) for k in range(len(freqs))]
    return float(coef[0]), amps


def thd_pct(t, y, f0, t0, t1, harmonics=9, others=()):
    """Total harmonic distortion (%) of the tone f0: harmonics 2..harmonics over the fundamental.

    `others` are further tones known to be present (such as the 50 Hz common mode), fitted and left
    out of the figure. Returns (fundamental amplitude, thd %).
    """
    freqs = [f0 * k for k in range(1, harmonics + 1)] + list(others)
    _, amps = tones(t, y, freqs, t0, t1)
    a1 = amps[0]
    if a1 <= 0:
        raise MeasureError("no fundamental")
    return a1, 100.0 * math.sqrt(sum(a * a for a in amps[1:harmonics])) / a1


def moving_mean(t, y, window, t0, t1, step):
    """Mean of y over the trailing `window` seconds, on a grid of `step` from t0 + window to t1."""
    n = int((t1 - t0) / step)
    tu, yu = resample(t, y, t0, min(t0 + n * step, t1), n)
    k = int(round(window / step))
    if k < 1 or k > len(yu):
        raise MeasureError("the averaging window does not fit the record")
    c = np.concatenate([[0.0], np.cumsum(yu)])
    means = (c[k:] - c[:-k]) / k
    return tu[k - 1:] + step, means


def settle_time(t, y, target, tol, window, t_from, hold, step=None):
    """Time from t_from until the trailing mean of y over `window` stays within target +/- tol.

    The record must end with at least `hold` seconds inside the band, else MeasureError
    (the signal did not settle within the record).
    """
    t = np.asarray(t, float)
    step = step or window / 200.0
    tm, m = moving_mean(t, y, window, t_from, float(t[-1]), step)
    out = np.abs(m - target) > tol
    if out[-1]:
        raise MeasureError(f"mean {m[-1]:.4f} is still outside {target:.4f} +/- {tol} at the end")
    last_out = np.nonzero(out)[0]
    t_in = float(tm[last_out[-1] + 1]) if len(last_out) else float(tm[0])
    if tm[-1] - t_in < hold:
        raise MeasureError(f"inside the band only for the last {tm[-1] - t_in:.4g} s (< {hold} s)")
    return t_in - t_from


def drift(t, y, t0):
    """Largest minus smallest y over the record's part from t0 to its end (a settled record's drift).

    The part must hold at least 3 samples; t0 must lie inside the record.
    """
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if len(y) != len(t):
        raise MeasureError(f"{len(y)} samples against {len(t)} times")
    if not (t[0] <= t0 < t[-1]):
        raise MeasureError(f"the record ({t[0]:.4g} to {t[-1]:.4g} s) does not hold {t0:.4g} s")
    part = y[t >= t0]
    if len(part) < 3:
        raise MeasureError(f"{len(part)} samples from {t0:.4g} s to the end")
    return float(part.max() - part.min())


def ready_time(t, signals, t_from):
    """Time from t_from after which every signal stays within its band.

    signals: list of (name, y, ref, tol), where ref is a number, an array like y, or 'final' (the last
    sample, which must itself be steady: the last 10 % of the record within tol/2 of it).
    """
    t = np.asarray(t, float)
    latest = t_from
    for name, y, ref, tol in signals:
        y = np.asarray(y, float)
        if len(y) != len(t):
            raise MeasureError(f"{name}: {len(y)} samples against {len(t)} times")
        if isinstance(ref, str):
            if ref != "final":
                raise MeasureError(f"{name}: unknown reference {ref}")
            r = y[-1]
            tail = t >= t[-1] - 0.1 * (t[-1] - t_from)
            if np.any(np.abs(y[tail] - r) > tol / 2):
                raise MeasureError(f"{name}: not steady at the end of the record")
        else:
            r = ref
        bad = np.abs(y - r) > tol
        bad &= t >= t_from
        if bad[-1]:
            raise MeasureError(f"{name}: outside its band at the end of the record")
        idx = np.nonzero(bad)[0]
        if len(idx):
            latest = max(latest, float(t[idx[-1] + 1]))
    return latest - t_from


# ---------------------------------------------------------------------------------------------------
# Noise.

def integrate_density(f, dens, f0, f1):
    """RMS of a noise density (V/sqrt(Hz)) over f0..f1, the power density taken as a power law
    between points (exact for white and 1/f noise), ends interpolated in log-log."""
    f = np.asarray(f, float)
    s = np.asarray(dens, float) ** 2
    if f0 < f[0] or f1 > f[-1] or f1 <= f0:
        raise MeasureError(f"band {f0}..{f1} Hz lies outside the sweep {f[0]}..{f[-1]} Hz")
    if np.any(s <= 0):
        raise MeasureError("a noise density is zero or negative")
    lf, ls = np.log(f), np.log(s)
    grid = np.concatenate([[f0], f[(f > f0) & (f < f1)], [f1]])
    lg = np.log(grid)
    lsg = np.interp(lg, lf, ls)
    total = 0.0
    for i in range(len(grid) - 1):
        a, b = grid[i], grid[i + 1]
        sa, sb = math.exp(lsg[i]), math.exp(lsg[i + 1])
        k = (lsg[i + 1] - lsg[i]) / (lg[i + 1] - lg[i])
        if abs(k + 1) < 1e-9:
            total += sa * a * math.log(b / a)
        else:
            total += sa * a / (k + 1) * ((b / a) ** (k + 1) - 1)
    return math.sqrt(total)


def noise_totals(path):
    """Read ngspice's 'print all' of the noise2 plot: name = value lines."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    tot = {}
    with open(path) as fh:
        for k, ln in enumerate(fh, start=1):
            if not ln.strip() or ln.lstrip().startswith("#"):
                continue
            parts = ln.split("=")
            if len(parts) != 2:
                raise MeasureError(f"{path}:{k}: not 'name = value': {ln.strip()}")
            try:
                tot[parts[0].strip()] = float(parts[1])
            except ValueError:
                raise MeasureError(f"{path}:{k}: not a number: {ln.strip()}") from None
    if "inoise_total" not in tot:
        raise MeasureError(f"{path}: no inoise_total")
    return tot


def rank_contributors(tot):
    """Input-referred totals by device, largest first (sub-generators _thermal, _1overf, ... left out).

    ngspice 45 names a resistor's total 'inoise_total_r.NAME' with sub-generators '_thermal' and
    '_1overf', and a MOS's 'inoise_total.m.NAME' with sub-generators '.1overf', '.id', '.rd', ...;
    both layouts are read.
    """
    subs = ("thermal", "1overf", "id", "rd", "rs", "rg", "flicker", "shot", "igs", "igd", "igb")
    devs = []
    for name, v in tot.items():
        if name.startswith("inoise_total_"):
            dev = name[len("inoise_total_"):]
        elif name.startswith("inoise_total."):
            dev = name[len("inoise_total."):]
        else:
            continue
        if any(dev.endswith(sep + sfx) for sfx in subs for sep in ("_", ".")):
            continue
        devs.append((dev, v))
    if not devs:
        raise MeasureError("no device contributions (was .noise run with a summary?)")
    return sorted(devs, key=lambda x: -x[1])


def group_total(tot, key):
    """RMS sum of the input-referred totals of the devices whose name holds `key`."""
    return math.sqrt(sum(v * v for dev, v in rank_contributors(tot) if key in dev))


def block_totals(tot, blocks):
    """Input-referred totals by block: blocks is [(name, [keys])]; a device goes to the first block
    one of whose keys its name holds. Returns [(name, rms)] in the given order and ('rest', rms) of
    the devices no block claimed; the squares add up to the sum over every device."""
    sums = {name: 0.0 for name, _ in blocks}
    rest = 0.0
    for dev, v in rank_contributors(tot):
        for name, keys in blocks:
            if any(k in dev for k in keys):
                sums[name] += v * v
                break
        else:
            rest += v * v
    return [(name, math.sqrt(sums[name])) for name, _ in blocks] + [("rest", math.sqrt(rest))]
