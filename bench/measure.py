#!/usr/bin/env python3
import math
import os
import sys

PERIOD = 1 / 6.78e6


class MeasureError(Exception):
    pass


def read_wave(path):
    """Columns of a wrdata file by vector name, the time first."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        while header and header[0].startswith("#"):
            header = handle.readline().split()
        if len(header) < 2:
            raise MeasureError(f"{path}: no vector names in the first line")
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            for name, value in zip(header, values):
                columns[name].append(value)
    time = columns[header[0]]
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    columns["time"] = time
    return columns


def column(wave, name):
    for key in wave:
        if key.lower() == name.lower():
            return wave[key]
    raise MeasureError(f"no vector {name}")


def time_average(time, values, start, stop):
    """Trapezoidal mean of values over [start, stop]."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run")
    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        value_left = values[index - 1] + (values[index] - values[index - 1]) * (left - time[index - 1]) / span
        value_right = values[index - 1] + (values[index] - values[index - 1]) * (right - time[index - 1]) / span
        area += 0.5 * (value_left + value_right) * (right - left)
    return area / (stop - start)


def settle_time(time, values, start, band=0.02, window=5e-6, target=3.3, tolerance=0.05):
    """Time from start until values last enter the band of +-band around their final mean.

    The final mean is taken over the last window of the run. A run that does not end
    regulating (final mean more than tolerance from target) or whose last point is outside
    the band has not settled and returns the whole run.
    """
    final = time_average(time, values, time[-1] - window, time[-1])
    if abs(final - target) > tolerance * target:
        return time[-1] - start, final
    low, high = final * (1 - band), final * (1 + band)
    last_outside = None
    for moment, value in zip(time, values):
        if moment >= start and not low <= value <= high:
            last_outside = moment
    if last_outside is None:
        return 0.0, final
    return last_outside - start, final


def crossing_time(time, values, level, rising=True, after=None):
    """First time values cross level in the given direction, after a given time."""
    for index in range(1, len(time)):
        if after is not None and time[index] <= after:
            continue
        before, now = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= now) or (not rising and before > 0 >= now):
            fraction = before / (before - now) if before != now else 0.0
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    return None


def conductions(wave, side):
    """Conduction windows of one switch: on edge, off edge, end of the gate's off ramp.

    The p switch conducts while its gate is below half of vout, the n switch while its gate
    is above half of vout. A window ends when the gate has completed 90% of its off ramp.
    """
    time = wave["time"]
    vout = column(wave, "v(vout)")
    gate = column(wave, "v(xdut.gp)" if side == "p" else "v(xdut.gn)")
    windows = []
    state = "off"
    for index, moment in enumerate(time):
        level = gate[index] / vout[index] if vout[index] > 0.5 else None
        if level is None:
            continue
        on = level < 0.5 if side == "p" else level > 0.5
        done = level > 0.9 if side == "p" else level < 0.1
        if state == "off" and on:
            start, state = index, "on"
        elif state == "on" and not on:
            stop, state = index, "ramp"
        elif state == "ramp" and done:
            windows.append((start, stop, index))
            state = "off"
        elif state == "ramp" and on:
            state = "on"
    return windows


def charges(wave, window, side):
    """Forward and reverse charge of one conduction, from the current into the ac pin."""
    time = wave["time"]
    current = column(wave, "i(lpk_ac)")
    sign = 1.0 if side == "p" else -1.0
    forward = reverse = 0.0
    start, _, end = window
    for index in range(start + 1, end + 1):
        span = time[index] - time[index - 1]
        value = sign * 0.5 * (current[index] + current[index - 1])
        if value >= 0:
            forward += value * span
        else:
            reverse -= value * span
    return forward, reverse


def limited(wave, window, side):
    flag = column(wave, "v(xdut.lim_p)" if side == "p" else "v(xdut.lim_n)")
    vout = column(wave, "v(vout)")
    start, _, end = window
    return any(flag[index] > 0.5 * vout[index] for index in range(start, end + 1))


def ratio_percent(forward, reverse):
    if forward <= 0:
        raise MeasureError("a conduction with no forward charge")
    return 100.0 * reverse / forward


def reverse_figure(wave, release, settle_updates=5, settle_volts=5e-3):
    """Worse reverse charge ratio of the first comparator-ended conduction after release.

    Returns the ratio and whether both offset loops had settled before the skip, that is
    whether their last updates before the skip spread by no more than settle_volts.
    """
    time = wave["time"]
    worst = None
    settled = True
    skip_start = crossing_time(time, column(wave, "v(en)"), 0.5 * column(wave, "v(vout)")[0], rising=False)
    if skip_start is None or skip_start >= release:
        raise MeasureError("en does not fall before the release")
    for side in ("p", "n"):
        windows = conductions(wave, side)
        vea = column(wave, f"v(xdut.vea_{side})")
        before = [window for window in windows if time[window[2]] < skip_start and not limited(wave, window, side)]
        if len(before) < settle_updates:
            raise MeasureError(f"{side} side: {len(before)} updates before the skip")
        held = [vea[window[2]] for window in before[-settle_updates:]]
        if max(held) - min(held) > settle_volts:
            settled = False
        after = [window for window in windows if time[window[0]] > release and not limited(wave, window, side)]
        if not after:
            raise MeasureError(f"{side} side: no comparator-ended conduction after the skip")
        value = ratio_percent(*charges(wave, after[0], side))
        worst = value if worst is None else max(worst, value)
    return worst, settled


def lock_cycles(wave, limit=10.0):
    """Cycles until the reverse charge ratio stays at or below limit, worse switch.

    Cycles are counted from the start of the link; a switch that never locks gives the
    number of cycles in the run plus one.
    """
    time = wave["time"]
    cycles_run = int(round(time[-1] / PERIOD))
    worst = 0
    for side in ("p", "n"):
        last_bad = 0
        seen = 0
        for window in conductions(wave, side):
            if limited(wave, window, side):
                continue
            seen += 1
            cycle = int(time[window[0]] // PERIOD) + 1
            if ratio_percent(*charges(wave, window, side)) > limit:
                last_bad = cycle
        if seen == 0:
            raise MeasureError(f"{side} side: no conduction")
        if last_bad >= cycles_run - 1:
            last_bad = cycles_run + 1
        worst = max(worst, last_bad)
    return worst


def bias_settle(wave, threshold=2.5, band=0.01):
    """Time from the supply passing threshold until vref stays within band of its final value."""
    time = wave["time"]
    supply = column(wave, "v(vout)")
    vref = column(wave, "v(vref)")
    start = crossing_time(time, supply, threshold, rising=True)
    if start is None:
        raise MeasureError(f"the supply never passes {threshold} V")
    final = vref[-1]
    last_outside = None
    for moment, value in zip(time, vref):
        if abs(value - final) > band * abs(final):
            last_outside = moment
    if last_outside is None or last_outside <= start:
        return 0.0
    return last_outside - start


def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: measure.py startup|reverse|offset_loop|bias_start")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    kind = argv[1]
    if kind == "startup":
        wave = read_wave(os.path.join(folder, "wave.txt"))
        settle, final = settle_time(wave["time"], column(wave, "v(vout_probe)"), 0.0)
        print(f"t_settle_us = {settle * 1e6:.4g}")
        print(f"vout_final = {final:.5g}")
        ref_ok = crossing_time(wave["time"], column(wave, "v(xdut.ref_ok)"), 0.5 * final)
        if ref_ok is not None:
            print(f"t_ref_ok_us = {ref_ok * 1e6:.4g}")
    elif kind == "reverse":
        wave = read_wave(os.path.join(folder, "wave.txt"))
        en = column(wave, "v(en)")
        level = 0.5 * column(wave, "v(vout)")[0]
        skip_start = crossing_time(wave["time"], en, level, rising=False)
        if skip_start is None:
            raise MeasureError("en never falls")
        release = crossing_time(wave["time"], en, level, rising=True, after=skip_start)
        if release is None:
            raise MeasureError("en never rises after the skip")
        value, settled = reverse_figure(wave, release)
        if settled:
            print(f"q_ratio_pct = {value:.4g}")
        else:
            print("vea had not settled before the skip, so the row gets no value")
            print(f"q_ratio_unsettled_pct = {value:.4g}")
    elif kind == "offset_loop":
        counts = [lock_cycles(read_wave(os.path.join(folder, name))) for name in ("wave_rest.txt", "wave_full.txt")]
        print(f"lock_cycles_rest = {counts[0]}")
        print(f"lock_cycles_full = {counts[1]}")
        print(f"lock_cycles = {max(counts)}")
    elif kind == "bias_start":
        wave = read_wave(os.path.join(folder, "wave.txt"))
        print(f"settle_us = {bias_settle(wave) * 1e6:.4g}")
        ref_ok = crossing_time(wave["time"], column(wave, "v(ref_ok)"), 1.65)
        if ref_ok is not None:
            start = crossing_time(wave["time"], column(wave, "v(vout)"), 2.5)
            print(f"ref_ok_us = {(ref_ok - start) * 1e6:.4g}")
    else:
        raise MeasureError(f"unknown figure group {kind}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(2)
