import argparse
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

import numpy as np

from atrel import corners, hand
from atrel.hand.check import SPOT_HZ, spice_noise
from atrel.sizes import load

CORNERS = ("tt", "hbt_wcs")


def by_device(result):
    shares = defaultdict(float)
    for term in result.noise.terms:
        shares[term.device] += term.value
    return shares


def table(sizes, folder):
    lines = []
    for corner in CORNERS:
        result = hand.analyse(sizes, corner, freqs_hz=[SPOT_HZ])
        simulated = spice_noise(sizes, Path(folder) / corner, corners.sections(corner))
        ours, theirs = by_device(result), simulated["devices"]
        total_hand, total_spice = result.noise.f_minus_1, simulated["f_minus_1"]
        lines += [f"### {corner}", "",
                  f"F - 1 at 2 GHz is {total_hand:.3f} by the hand model and {total_spice:.3f} by `.noise` "
                  f"(NF {10 * np.log10(1 + total_hand):.2f} dB and {10 * np.log10(1 + total_spice):.2f} dB).", "",
                  "| device | hand | .noise | share of F - 1 (.noise) |", "|---|---|---|---|"]
        for device in sorted(theirs, key=theirs.get, reverse=True):
            if theirs[device] < 0.01 * total_spice:
                continue
            lines.append(f"| {device} | {ours.get(device, 0.0):.4f} | {theirs[device]:.4f} | "
                         f"{100 * theirs[device] / total_spice:.1f} % |")
        bias = [d for d in theirs if d.startswith(("Qs", "Qref", "Rs", "Rref", "Rsref", "Rq", "Rinj", "Cq", "C2", "C3"))]
        lines += ["", f"The bias devices ({', '.join(sorted(bias))}) add {sum(theirs[d] for d in bias):.4f} "
                  f"to F - 1 in `.noise`.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atrel.hand.budget")
    parser.add_argument("sizes", nargs="?", default="design/lna/sizes.toml")
    parser.add_argument("--out", default="reports/noise_budget.md")
    arguments = parser.parse_args(argv)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    with tempfile.TemporaryDirectory(prefix="atrel-budget-") as folder:
        body = table(load(arguments.sizes), folder)
    text = (f"# Noise budget with the real bias devices\n\n"
            f"Written by `python -m atrel.hand.budget {arguments.sizes}` at commit {commit}, at 2 GHz, "
            f"50 ohm source, noiseless 50 ohm load. Rows below 1 % of F - 1 are left out.\n\n{body}")
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
