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


def die_ground(wave):
    """The die's VSS, against which gates and held voltages are read."""
    return column(wave, "v(vss)")


def conductions(wave, side):
    """Conduction windows of one switch: on edge, off edge, end of the gate's off ramp.

    The gate is read against the die's VSS and VOUT. The p switch conducts while its gate is
    below half of the supply, the n switch while its gate is above half of it. A window ends
    when the gate has completed 90% of its off ramp. A gate that is already on when the run
    starts has no turn-on edge, so that conduction is not counted.
    """
    time = wave["time"]
    vout = column(wave, "v(vout)")
    ground = die_ground(wave)
    gate = column(wave, "v(xdut.gp)" if side == "p" else "v(xdut.gn)")
    windows = []
    state = "start"
    for index in range(len(time)):
        supply = vout[index] - ground[index]
        if supply <= 0.5:
            continue
        level = (gate[index] - ground[index]) / supply
        on = level < 0.5 if side == "p" else level > 0.5
        done = level > 0.9 if side == "p" else level < 0.1
        if state == "start":
            state = "on_at_start" if on else "off"
        elif state == "on_at_start" and not on:
            state = "off"
        elif state == "off" and on:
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


def value_at(time, values, moment):
    """Linear interpolation of values at one moment inside the run."""
    if moment < time[0] or moment > time[-1]:
        raise MeasureError(f"{moment:g} s is outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (moment - time[low]) / span


def turn_on_time(wave, window, side):
    """Moment the gate crosses half of the die supply on its way on."""
    time = wave["time"]
    start = window[0]
    if start == 0:
        return time[0]
    ground = die_ground(wave)
    vout = column(wave, "v(vout)")
    gate = column(wave, "v(xdut.gp)" if side == "p" else "v(xdut.gn)")
    before = (gate[start - 1] - ground[start - 1]) / (vout[start - 1] - ground[start - 1]) - 0.5
    after = (gate[start] - ground[start]) / (vout[start] - ground[start]) - 0.5
    fraction = before / (before - after) if before != after else 1.0
    return time[start - 1] + fraction * (time[start] - time[start - 1])


def vea_readings(wave, windows, side, ahead=2e-9):
    """Held offset voltage, ahead seconds before the turn-on of each window.

    Each VEA is read against the die rail its hold capacitor returns to: VOUT - VEA_P on the
    p side and VEA_N - VSS on the n side, so the supply's ripple does not enter the reading.
    """
    time = wave["time"]
    vea = column(wave, f"v(xdut.vea_{side})")
    rail = column(wave, "v(vout)") if side == "p" else die_ground(wave)
    readings = []
    for window in windows:
        moment = turn_on_time(wave, window, side) - ahead
        held = value_at(time, vea, moment) - value_at(time, rail, moment)
        readings.append(-held if side == "p" else held)
    return readings


def trend(readings):
    """Least-squares slope of readings against their index, times the number of readings."""
    count = len(readings)
    if count < 2:
        raise MeasureError("a trend needs at least two readings")
    mean_index = (count - 1) / 2
    mean_value = sum(readings) / count
    numerator = sum((index - mean_index) * (value - mean_value) for index, value in enumerate(readings))
    denominator = sum((index - mean_index) ** 2 for index in range(count))
    return numerator / denominator * count


class ReverseResult:
    def __init__(self):
        self.ratio = None
        self.settled = True
        self.sides = {}


def reverse_figure(wave, skip_start, release, before_count=5, trend_count=10, trend_limit=10e-3):
    """Reverse charge ratio of the regulated run around one skip.

    On each switch the figure is the larger of the first comparator-ended conduction after the
    release and the worst of the last before_count comparator-ended conductions before the
    skip; the worse switch gives the result. The run is settled when, on both switches, the
    trend of the last trend_count VEA readings before the skip is under trend_limit.
    """
    time = wave["time"]
    if not skip_start < release:
        raise MeasureError("the release does not follow the skip")
    result = ReverseResult()
    for side in ("p", "n"):
        windows = conductions(wave, side)
        ended = [window for window in windows if not limited(wave, window, side)]
        before = [window for window in ended if time[window[2]] < skip_start]
        if len(before) < max(before_count, trend_count):
            raise MeasureError(f"{side} side: {len(before)} comparator-ended conductions before the skip")
        after = [window for window in ended if time[window[0]] > release]
        if not after:
            raise MeasureError(f"{side} side: no comparator-ended conduction after the skip")
        first_after = ratio_percent(*charges(wave, after[0], side))
        worst_before = max(ratio_percent(*charges(wave, window, side)) for window in before[-before_count:])
        turned_on = [window for window in windows if time[window[0]] < skip_start]
        readings = vea_readings(wave, turned_on[-trend_count:], side)
        side_trend = trend(readings)
        if abs(side_trend) >= trend_limit:
            result.settled = False
        result.sides[side] = {
            "first_after": first_after,
            "worst_before": worst_before,
            "trend": side_trend,
            "spread": max(readings) - min(readings),
            "updates": len(before),
        }
        value = max(first_after, worst_before)
        result.ratio = value if result.ratio is None else max(result.ratio, value)
    return result


def lock_cycles(wave, start, limit=10.0):
    """Cycles until the reverse charge ratio stays at or below limit, worse switch.

    Cycles are counted from start, the release of the test fixture just before the link
    starts; a switch that never locks gives the number of cycles in the run plus one. Also
    returns VEA against the die's VSS 2 ns before the first conduction of each switch.
    """
    time = wave["time"]
    cycles_run = int(round((time[-1] - start) / PERIOD))
    worst = 0
    first_vea = {}
    for side in ("p", "n"):
        windows = [window for window in conductions(wave, side) if time[window[0]] > start]
        if not windows:
            raise MeasureError(f"{side} side: no conduction")
        first_vea[side] = vea_readings(wave, windows[:1], side)[0]
        last_bad = 0
        seen = 0
        for window in windows:
            if limited(wave, window, side):
                continue
            seen += 1
            cycle = int((time[window[0]] - start) // PERIOD) + 1
            if ratio_percent(*charges(wave, window, side)) > limit:
                last_bad = cycle
        if seen == 0:
            raise MeasureError(f"{side} side: no comparator-ended conduction")
        if last_bad >= cycles_run - 1:
            last_bad = cycles_run + 1
        worst = max(worst, last_bad)
    return worst, first_vea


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
        raise MeasureError("usage: measure.py startup|dropout|reverse|offset_loop|bias_start")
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
    elif kind == "dropout":
        wave = read_wave(os.path.join(folder, "wave.txt"))
        link = column(wave, "v(link_on)")
        gone = crossing_time(wave["time"], link, 0.5, rising=False)
        if gone is None:
            raise MeasureError("the link never drops out")
        back = crossing_time(wave["time"], link, 0.5, rising=True, after=gone)
        if back is None:
            raise MeasureError("the link never returns")
        vout = column(wave, "v(vout_probe)")
        recover, final = settle_time(wave["time"], vout, back)
        print(f"t_recover_us = {recover * 1e6:.4g}")
        print(f"vout_final = {final:.5g}")
        low = min(value for moment, value in zip(wave["time"], vout) if moment >= gone)
        print(f"vout_low = {low:.4g}")
        pgood = column(wave, "v(pgood)")
        fell = crossing_time(wave["time"], pgood, 0.5 * final, rising=False, after=gone)
        print(f"pgood_fell = {0 if fell is None else 1}")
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
        result = reverse_figure(wave, skip_start, release)
        for side, figures in result.sides.items():
            print(f"q_first_after_{side}_pct = {figures['first_after']:.4g}")
            print(f"q_worst_before_{side}_pct = {figures['worst_before']:.4g}")
            print(f"vea_trend_{side}_mv = {figures['trend'] * 1e3:.4g}")
            print(f"vea_spread_{side}_mv = {figures['spread'] * 1e3:.4g}")
            print(f"updates_before_{side} = {figures['updates']}")
        if result.settled:
            print(f"q_ratio_pct = {result.ratio:.4g}")
        else:
            print("vea trend over the last ten updates reached 10 mV, so the row gets no value")
            print(f"q_ratio_unsettled_pct = {result.ratio:.4g}")
    elif kind == "offset_loop":
        worst = 0
        for start in ("zero", "full"):
            wave = read_wave(os.path.join(folder, f"wave_{start}.txt"))
            release = crossing_time(wave["time"], column(wave, "v(pre_on)"), 0.5, rising=False)
            if release is None:
                raise MeasureError("the test fixture is never released")
            cycles, first_vea = lock_cycles(wave, release)
            print(f"lock_cycles_{start} = {cycles}")
            for side, value in first_vea.items():
                print(f"vea_first_{side}_{start} = {value:.4g}")
            worst = max(worst, cycles)
        print(f"lock_cycles = {worst}")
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
