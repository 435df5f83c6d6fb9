"""Static linearity against the endpoint line."""

import sys

import numpy as np

from .records import RecordError, read_table, report

CODES = 256
HEADROOM_CODES = (0, 16, 31, 128, 255)
CARRIES = tuple(range(32, CODES, 32))


def endpoint(currents):
    """DNL and INL in endpoint LSBs, for currents indexed by code."""
    currents = np.asarray(currents, dtype=float)
    if currents.size != CODES:
        raise RecordError(f"{currents.size} codes where {CODES} are needed")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise RecordError(f"full scale {currents[-1]:.6g} A is not above zero scale {currents[0]:.6g} A")
    codes = np.arange(CODES)
    inl = (currents - currents[0]) / lsb - codes
    dnl = np.diff(currents) / lsb - 1
    return dnl, inl


def worst(values):
    """The value of largest magnitude, with its index."""
    values = np.asarray(values, dtype=float)
    index = int(np.argmax(np.abs(values)))
    return values[index], index


def carry_offset(offsets):
    """The change of bus offset across the thermometer carry where it is largest, with the upper code of that carry."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size != CODES:
        raise RecordError(f"{offsets.size} bus offsets where {CODES} are needed")
    steps = offsets[list(CARRIES)] - offsets[[code - 1 for code in CARRIES]]
    step, index = worst(steps)
    return step, CARRIES[index]


def figures(path):
    table = read_table(path, ["scale", "iout", "source_margin", "cascode_margin", "bus_offset"])
    if table["scale"].size != CODES or np.abs(table["scale"] - np.arange(CODES)).max() > 1e-6:
        raise RecordError(f"{path}: codes are not 0 to {CODES - 1} in order")
    dnl, inl = endpoint(table["iout"])
    dnl_worst, dnl_step = worst(dnl)
    inl_worst, inl_code = worst(inl)
    found = {"dnl_lsb": abs(dnl_worst), "dnl_step": dnl_step, "inl_lsb": abs(inl_worst), "inl_code": inl_code,
             "lsb_ua": (table["iout"][-1] - table["iout"][0]) / (CODES - 1) * 1e6}
    for code in HEADROOM_CODES:
        found[f"source_margin_mv_code{code}"] = table["source_margin"][code] * 1e3
        found[f"cascode_margin_mv_code{code}"] = table["cascode_margin"][code] * 1e3
    found["bus_offset_mv"] = table["bus_offset"][CODES // 2] * 1e3
    step, code = carry_offset(table["bus_offset"])
    found["carry_offset_mv"] = abs(step) * 1e3
    found["carry_offset_code"] = code
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python3 -m withstanddac.linearity RECORD")
    try:
        report(figures(argv[0]))
    except RecordError as error:
        sys.exit(f"linearity: {error}")


if __name__ == "__main__":
    main()
