#!/usr/bin/env python3
import os
import sys

from measure import MeasureError, column, read_wave

GATE = {"p": "gate_p", "n": "gate_n"}
SENSE = {"p": "i(vsense_p)", "n": "i(vsense_n)"}
FLAG = {"p": "lim_p", "n": "lim_n"}

# forward current enters the p switch at its ac pin and leaves the n switch there
SIGN = {"p": 1.0, "n": -1.0}


def windows(wave, side):
    """Index spans while a switch gate is away from its off level by more than a tenth of vout.

    A span counts only if the gate passes half of vout inside it, so ringing of an off gate is
    no conduction. A span already open at the first sample or still open at the last is dropped.
    """
    vout = column(wave, "vout_die")
    gate = column(wave, GATE[side])
    spans = []
    start = None
    for index, (level, supply) in enumerate(zip(gate, vout)):
        if supply < 1.0:
            raise MeasureError(f"vout is {supply:.3g} V at sample {index}")
        share = level / supply if side == "p" else 1.0 - level / supply
        if share < 0.9 and start is None:
            start, turned_on = index, False
        if start is not None and share < 0.5:
            turned_on = True
        if share >= 0.9 and start is not None:
            if start > 0 and turned_on:
                spans.append((start, index))
            start = None
    return spans


def forward_charge(wave, span, side):
    time = wave["time"]
    current = column(wave, SENSE[side])
    start, stop = span
    charge = 0.0
    for index in range(start + 1, stop + 1):
        value = SIGN[side] * 0.5 * (current[index] + current[index - 1])
        if value > 0:
            charge += value * (time[index] - time[index - 1])
    return charge


def limited(wave, span, side):
    flag = column(wave, FLAG[side])
    vout = column(wave, "vout_die")
    start, stop = span
    return any(flag[index] > 0.5 * vout[index] for index in range(start, stop + 1))


def split(wave):
    """Forward charges of every complete conduction of both switches, limited and natural."""
    bounded, natural = [], []
    for side in ("p", "n"):
        spans = windows(wave, side)
        if not spans:
            raise MeasureError(f"{side} switch never conducts")
        for span in spans:
            charge = forward_charge(wave, span, side)
            (bounded if limited(wave, span, side) else natural).append(charge)
    return bounded, natural


def main(argv):
    if len(argv) != 1:
        raise MeasureError("usage: charge_bound.py, with the run folder in SIGNOFF_DIR")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    link = os.environ.get("SIGNOFF_VPK")
    if link is None:
        raise MeasureError("SIGNOFF_VPK is not set")
    bounded, natural = split(read_wave(os.path.join(folder, "wave.txt")))
    print(f"conductions_limited = {len(bounded)}")
    print(f"conductions_natural = {len(natural)}")
    if bounded:
        print(f"charge_limited_min_nc = {min(bounded) * 1e9:.4g}")
        print(f"charge_limited_max_nc = {max(bounded) * 1e9:.4g}")
    elif float(link) >= 3.0:
        raise MeasureError(f"no conduction was limited on the {link} V link")
    if natural:
        print(f"charge_natural_max_nc = {max(natural) * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"charge_bound: {error}", file=sys.stderr)
        sys.exit(2)
