"""Bench `cp`: the static phase error of the charge pump pll_cp alone, at both ends of the tuning window W.

Run by signoff from signoff/cp.toml (kind analog), whose $SIGNOFF_NETLIST holds pll_cp alone: its schematic until
the layout exists, then its extracted netlist. The pump is driven as in the PLL, on the pump bench's fixture
(pumpchar.fixture: pll_bias, pll_vi, the kit's buffers, pll_pfd, pll_cp, pll_fcpump, pll_lf): the other blocks are
added here as schematics from spice/, and pll_cp comes from $SIGNOFF_NETLIST alone, so that the pump simulated is
the configuration's (extracted) one.

At VCTRL = 0.35 and 0.80 V, untrimmed (trim 4, the reset value: specification row 4 reads the error untrimmed, and
the pump bench sweeps at trim 4 too), pumpchar.sweep gives the net charge per REF cycle against phase over
-300..+300 ps through the PFD's reset overlap and the buffers' real edges; its zero crossing is the static phase
error. Prints spe_035_ps and spe_080_ps (signed, REF leading positive), spe_ps (the larger magnitude of the two),
and for reading each sweep's held currents, slope and dead zone. Exits non-zero when a variable is missing, a
simulation fails, a line is not read or the crossing lies outside the sweep.
"""
import math
import sys
import time

import pllbench as pb
import pumpchar as pc

TRIM = 4                                   # untrimmed: the reset value (the pump bench's TRIM)
POINTS = ((0.35, "035"), (0.80, "080"))     # W's ends (pllbench.W_LO, W_HI) and their names in the figures
DUT = "pll_cp"
# the rest of pumpchar.fixture's blocks; the kit's buffers come from its own .include of the stdcell library
OTHERS = ("pll_bias", "pll_vi", "pll_pfd", "pll_fcpump", "pll_lf")


def _number(x, name):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ValueError(f"{name} = {x!r}: a finite number needed")
    return float(x)


def figures(z035, z080):
    """The bench's figures in ps from the two zero crossings (s): each signed, and spe_ps the larger magnitude
    (so a lone max is met by neither sign of a large error)."""
    a, b = _number(z035, "spe at 0.35 V") * 1e12, _number(z080, "spe at 0.80 V") * 1e12
    return {"spe_035_ps": a, "spe_080_ps": b, "spe_ps": max(abs(a), abs(b))}


def main():
    start = time.time()
    e = pb.env()
    e["netlist"] = pb.assemble(e["netlist"], DUT, OTHERS)
    zero, lines = {}, []
    for vctrl, name in POINTS:
        r = pc.sweep(e, vctrl, TRIM, tag=f"sweep_{name}")
        zero[name] = r["zero"]
        lines += [f"icp_{name}_ua = {r['icp'] * 1e6:.3f}",
                  f"idn_{name}_ua = {r['idn'] * 1e6:.3f}",
                  f"slope_{name}_pct = {100 * r['slope'] / r['icp']:.1f}",
                  f"deadzone_{name}_ps = {r['deadzone'] * 1e12:.1f}",
                  f"pfd_reset_{name}_ps = {r['pfd_reset'] * 1e12:.1f}",
                  f"sweep_{name}_s = {r['seconds']:.1f}"]
    fig = figures(zero["035"], zero["080"])
    print(f"trim = {TRIM}")
    print("\n".join(lines))
    for key, value in fig.items():
        print(f"{key} = {value:.2f}")
    print(f"run_s = {time.time() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (pb.SimError, ValueError, OSError) as exc:
        print(f"cp bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
