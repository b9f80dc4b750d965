#!/usr/bin/env python3
"""Agreement of model and transistors"""

import os
import subprocess
import sys
import time

import density
import model_bench
import spectrum
from model_bench import BENCHES, BenchError, ROOT, say

# The window of both sides: 128 periods after mod_g1's 32 settling periods, half of mod_g1's 256 (the
# issue allows a shorter window when both sides use it). Over 20 noise seeds of the model at each
# corner the density over it stays within 0.0012 of the ideal (design notes, note 46).
SETTLE = density.SETTLE
WINDOW = 128


def model_density(path):
    """sinc2 density of a model bitstream (1 or 0 a line) over the transistor bench's window."""
    try:
        return density.density(list(spectrum.read_bits(str(path))), SETTLE, WINDOW)
    except (spectrum.SpectrumError, density.DensityError) as error:
        raise BenchError(f"model bits: {error}")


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

        # Start the transistor run: mod_g1's circuit to the window's end, in a folder of its own
        folder = work / "transistors"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(model_bench.compose(BENCHES / "model" / "agree_tran.sp", header, netlist))
        log = open(folder / "run.log", "w")
        start = time.time()
        spice = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT)
        say("transistor run started (agree_tran.sp, mod_g1's circuit)")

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
