#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, crossing_time, read_wave, value_at  # noqa: E402

READ_BEFORE = 2e-9
SLEW_RATIO = 0.8
SMALLEST_STEP = 2e-3
RATIOS = 4
DITHER = 3e-3


def turn_ons(wave, side, after):
    """Times at which the switch's gate crosses half of the die supply towards on."""
    time = wave["time"]
    vout = column(wave, "v(vout)")
    vss = column(wave, "v(vss)")
    gate = column(wave, "v(gp)" if side == "p" else "v(gn)")
    level = [g - s - 0.5 * (o - s) for g, s, o in zip(gate, vss, vout)]
    moments = []
    start = after
    while True:
        moment = crossing_time(time, level, 0.0, rising=(side == "n"), after=start)
        if moment is None:
            return moments
        moments.append(moment)
        start = moment + READ_BEFORE


def limited_between(wave, side, start, stop):
    time = wave["time"]
    flag = column(wave, f"v(lim_{side})")
    vout = column(wave, "v(vout)")
    return any(start <= moment <= stop and value > 0.5 * supply
               for moment, value, supply in zip(time, flag, vout))


def readings(wave, side):
    """Offset control voltage 2 ns before each turn-on, and whether the conduction that follows was limited.

    The p side holds vea against vout, so its reading is vout - vea. The n side reads vea - vss.
    """
    time = wave["time"]
    act = column(wave, f"v(act_{side})")
    vout = column(wave, "v(vout)")
    enabled = crossing_time(time, act, 0.5 * vout[0], rising=True)
    if enabled is None:
        raise MeasureError(f"act_{side} never rises")
    moments = [moment for moment in turn_ons(wave, side, enabled) if moment - READ_BEFORE > enabled]
    if len(moments) < 2:
        raise MeasureError(f"{side} side: {len(moments)} turn-ons")
    vea = column(wave, f"v(vea_{side})")
    vss = column(wave, "v(vss)")
    values = []
    for moment in moments:
        read = moment - READ_BEFORE
        if side == "p":
            values.append(value_at(time, vout, read) - value_at(time, vea, read))
        else:
            values.append(value_at(time, vea, read) - value_at(time, vss, read))
    limited = [limited_between(wave, side, start, stop) for start, stop in zip(moments, moments[1:])]
    return values, limited


def update_steps(values, limited):
    """Change of the reading across each conduction that was not ended by the limit."""
    return [after - before for before, after, cut in zip(values, values[1:], limited) if not cut]


def update_gain(steps):
    """Update gain from the first linear steps.

    Steps at the start are slew-limited and nearly equal. The first linear step is the first one,
    after the first step, that is smaller than 0.8 of the step before it. From there up to four
    ratios of consecutive steps are used, stopping at a step under 2 mV, where dither and charge
    injection dominate. The gain is 1 minus the least-squares ratio of step k+1 to step k.
    """
    first = None
    for index in range(1, len(steps)):
        if abs(steps[index]) < SLEW_RATIO * abs(steps[index - 1]):
            first = index
            break
    if first is None:
        raise MeasureError("no linear step: every step is as large as the one before it")
    pairs = []
    for index in range(first, len(steps) - 1):
        if abs(steps[index]) < SMALLEST_STEP or len(pairs) == RATIOS:
            break
        pairs.append((steps[index], steps[index + 1]))
    if len(pairs) < 2:
        raise MeasureError(f"{len(pairs)} linear step ratios, at least 2 are needed")
    ratio = sum(now * later for now, later in pairs) / sum(now * now for now, _ in pairs)
    return 1.0 - ratio, first, len(pairs)


def lock_updates(values, limited, dither=DITHER):
    """Updates until the reading stays within the dither band around its final value.

    The final value is the mean of the last three readings. A loop whose last readings still
    spread by more than the band has not locked in the run, and gives the number of updates plus one.
    """
    final = values[-3:]
    centre = sum(final) / len(final)
    updates = sum(1 for cut in limited if not cut)
    if max(final) - min(final) > dither:
        return updates + 1
    count = 0
    locked_at = 0
    for index, value in enumerate(values):
        if index > 0 and not limited[index - 1]:
            count += 1
        if abs(value - centre) > dither:
            locked_at = count + 1
    return min(locked_at, updates + 1)


def main(argv):
    if len(argv) != 1:
        raise MeasureError("usage: update_gain.py, reading wave.txt in $SIGNOFF_DIR")
    wave = read_wave(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wave.txt"))
    for side in ("p", "n"):
        values, limited = readings(wave, side)
        steps = update_steps(values, limited)
        listed = " ".join(f"{step * 1e3:.1f}" for step in steps)
        # a loop that never converges has no gain, but its lock figure still tells
        try:
            gain, first, count = update_gain(steps)
        except MeasureError as error:
            print(f"{side} steps in mV: {listed}; no update gain, {error}")
        else:
            print(f"{side} steps in mV: {listed} (gain from steps {first} to {first + count})")
            print(f"update_gain_{side} = {gain:.4g}")
        print(f"lock_updates_{side} = {lock_updates(values, limited)}")
        print(f"limited_{side} = {sum(limited)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"update_gain: {error}", file=sys.stderr)
        sys.exit(2)
