"""Conversion gain of the mixer core bench from its wrdata file."""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure import IF_WINDOW, MeasureError, db, read_wrdata, tone  # noqa: E402


def gain(folder, settle, count=1, f_rf=135e6, f_lo=140e6):
    wave = read_wrdata(os.path.join(folder, "mixer_gain.dat"))
    for name in ("v(rfp)", "v(rfn)", "v(outp)"):
        if name not in wave:
            raise MeasureError(f"mixer_gain.dat has no {name}")
    time = wave["time"]
    start, stop = settle, settle + count * IF_WINDOW
    rf = tone(time, wave["v(rfp)"] - wave["v(rfn)"], f_rf, start, stop)
    output = tone(time, wave["v(outp)"], f_lo - f_rf, start, stop)
    return {"gain_db": db(output / rf), "rf_mv": rf * 1e3, "if_mv": output * 1e3}


def main(argv):
    if len(argv) < 2:
        raise MeasureError("usage: mixer_gain.py SETTLE_S [WINDOWS]")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    arguments = [float(argv[1])] + [int(a) for a in argv[2:]]
    for name, value in gain(folder, *arguments).items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"mixer_gain: {error}", file=sys.stderr)
        sys.exit(1)
