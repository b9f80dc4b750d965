#!/usr/bin/env python3
"""Agreement of model and transistors"""

import os
import subprocess
import sys
import time
from pathlib import Path

import density
import model_bench
from model_bench import BENCHES, BenchError, ROOT, say

SETTLE = density.SETTLE
WINDOW = density.WINDOW


def model_density(path):
    """sinc2 density of a model bitstream (1 or 0 a line) over the transistor bench's window."""
    bits = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.strip() not in ("0", "1"):
            raise BenchError(f"{path}:{number}: not a bit: {line.strip()!r}")
        bits.append(1 if line.strip() == "1" else -1)
    try:
        return density.density(bits, SETTLE, WINDOW)
    except density.DensityError as error:
        raise BenchError(f"{path}: {error}")


def main():
    try:
        header, netlist, work, corner = model_bench.signoff_env()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (BenchError, KeyError) as error:
        say(f"no usable environment: {error} (run under signoff)")
        return 1
    binary = ROOT / "build" / "model" / "model_run"
    try:
        if not binary.is_file():
            raise BenchError(f"{binary} not built (make model)")

        # Start the transistor run: mod_g1's circuit and window, in a folder of its own
        folder = work / "transistors"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(model_bench.compose(BENCHES / "mod_g1.sp", header, netlist))
        log = open(folder / "run.log", "w")
        start = time.time()
        spice = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT)
        say("transistor run started (mod_g1's deck)")

        # Characterise the blocks at this corner while it runs, then run the model
        try:
            params = model_bench.characterise(work / "blocks", header, netlist, corner)
        except BenchError:
            spice.kill()
            raise
        params_file = work / "model.params"
        model_bench.write_params(params_file, params, corner, model_bench.netlist_kind(netlist))
        model_bench.run_model(binary, params_file, work / "bits_model.txt", SETTLE + WINDOW,
                              ["+x_mv=300", "+y_mv=150", "+ripple_mv=10"])
        d_model = model_density(work / "bits_model.txt")

        # Read the transistor run's bits
        code = spice.wait()
        log.close()
        say(f"transistor run: ngspice exited {code} after {time.time() - start:.0f} s")
        if code != 0:
            raise BenchError(f"the transistor run exited {code}; see {folder / 'run.log'}")
        try:
            bits = density.bits_at_strobes(density.read_wrdata(str(folder / "bits.txt")), vdd)
            d_spice = density.density(bits, SETTLE, WINDOW)
        except density.DensityError as error:
            raise BenchError(f"transistor run: {error}")
    except BenchError as error:
        say(str(error))
        return 1
    print(f"density_model={d_model:.6f}")
    print(f"density_transistors={d_spice:.6f}")
    print(f"ratio_diff={d_model - d_spice:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
