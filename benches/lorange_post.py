# ----------------------------------------------------------------------------
# lorange_post.py   gain and commutation at both ends of the LO range
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from benches.mixer_post import measure, report
from benches.record import RecordError

RF_FREQUENCY = 1430e6
RF_PERIODS   = 143
LEVELS       = (150, 600)   # LO peak per side, mV


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("lorange_post: SIGNOFF_DIR is not set")

    figures = []
    for level in LEVELS:
        try:
            result = measure(Path(folder) / f"lorange_{level}.txt", RF_FREQUENCY, RF_PERIODS)
        except (RecordError, ValueError) as error:
            sys.exit(f"lorange_post: LO {level} mV: {error}")
        figures += [
            (f"gain_lo{level}_db",             result["gain_db"]),
            (f"both_off_lo{level}_ps",         result["both_off"] * 1e12),
            (f"delta_lo{level}_ps",            result["delta"] * 1e12),
            (f"headroom_cg_lo{level}_mv",      result["headroom_cg"] * 1e3),
            (f"headroom_switch_lo{level}_mv",  result["headroom_switch"] * 1e3),
        ]

    report("lorange_post", figures)


if __name__ == "__main__":
    main()
