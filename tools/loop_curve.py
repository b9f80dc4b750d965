#!/usr/bin/env python3
"""OTA1 loop gain curve"""

import shutil
import sys
from pathlib import Path

import model_bench
from model_bench import BENCHES, BenchError, ROOT, say


def main():
    try:
        header, netlist, work, corner = model_bench.signoff_env()
    except BenchError as error:
        say(str(error))
        return 1

    # Run ota1_loop with its loop gain written out, then keep the curve for the datasheet
    try:
        figures, folder = model_bench.run_deck("ota1_loop", BENCHES / "ota1_loop.sp", work, header,
                                               netlist, ("wrdata loopgain.txt tm tph",))
        (pm_deg,) = model_bench.need(figures, ["pm_deg"], "ota1_loop")
        curve = folder / "loopgain.txt"
        if not curve.is_file() or curve.stat().st_size == 0:
            raise BenchError(f"{curve}: not written")
    except BenchError as error:
        say(str(error))
        return 1
    target = ROOT / "build" / "datasheet" / f"loopgain_{corner}.txt"
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(curve, target)
    print(f"pm_deg={pm_deg:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
