#!/usr/bin/env python3
"""Writes the dco_table.txt inputs of tests/cases/measure/dco from synthetic DCOs.

Run from the project's root. The expected outputs beside each table are measure-dco's, checked by hand
against the steps built in here.
"""
import os

BANDS = 32
CODES = 64
SWEPT = (0, 31)
ROOT = "tests/cases/measure/dco"


def linear(band, fine):
    return 2.0 * 1.04 ** band * (1 + 0.0018 * fine)


def table(frequency, skip=(), extra=(), order=None):
    rows = []
    for band in range(BANDS):
        codes = range(CODES) if band in SWEPT else (0, CODES - 1)
        for fine in codes:
            if (band, fine) not in skip:
                rows.append((band, fine, frequency(band, fine)))
    rows.extend(extra)
    return "band fine freq_ghz\n" + "".join(f"{b} {c} {f:.6f}\n" for b, c, f in rows)


def bumped(at_band, up, at_fine):
    """linear, with one fine step at at_band made larger (up) or smaller"""
    def frequency(band, fine):
        value = linear(band, fine)
        if band == at_band and fine > at_fine:
            value *= 1.0006 if up else 0.9995
        return value
    return frequency


def write(case, text):
    os.makedirs(f"{ROOT}/{case}", exist_ok=True)
    with open(f"{ROOT}/{case}/dco_table.txt", "w") as out:
        out.write(text)


write("linear", table(linear))
# the largest step in the first swept band and the smallest in the last, and the other way round
write("worst_first", table(lambda b, c: bumped(0, True, 20)(b, c) if b == 0 else bumped(31, False, 40)(b, c)))
write("worst_last", table(lambda b, c: bumped(0, False, 20)(b, c) if b == 0 else bumped(31, True, 40)(b, c)))
write("missing_row", table(linear, skip={(31, 33)}))
write("missing_band_end", table(linear, skip={(7, 63)}))
write("duplicate_row", table(linear, extra=[(31, 5, linear(31, 5))]))
write("fine_not_monotonic", table(lambda b, c: linear(b, c) * (0.997 if b == 31 and c >= 32 else 1)))
write("band_not_monotonic", table(lambda b, c: linear(b, c) * (0.95 if b >= 20 else 1)))
text = table(linear).splitlines(keepends=True)
text[40] = text[40].replace(".", ",", 1)
write("garbled", "".join(text))
text = table(linear).splitlines(keepends=True)
text[60] = " ".join(text[60].split()[:2]) + "\n"
write("short_row", "".join(text))
