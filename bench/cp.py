"""Bench `cp`: the static phase error of the charge pump pll_cp alone, at both ends of the tuning window W.

Run by signoff from signoff/cp.toml (kind analog), whose $SIGNOFF_NETLIST holds pll_cp alone: its schematic until
the layout exists, then its extracted netlist. The pump is driven as in the PLL, on the pump bench's fixture
(pumpchar.fixture: pll_bias, pll_vi, the kit's buffers, pll_pfd, pll_cp, pll_fcpump, pll_lf): the other blocks are
added here as schematics from spice/, and pll_cp comes from $SIGNOFF_NETLIST alone, so that the pump simulated is
the configuration's (extracted) one.

At VCTRL = 0.35 and 0.80 V, untrimmed (trim 4, the reset value: specification row 4 reads the error untrimmed, and
the pump bench sweeps at trim 4 too), the net charge per REF cycle against phase through the PFD's reset overlap and
the buffers' real edges, in the pump bench's 25 ps steps, gives the static phase error, its zero crossing. The row
reads the crossing alone (within +-100 ps), so the sweep is the mismatch sample's (pumpchar.zero_sweep: -25..+50 ps,
and the rest of +-100 ps on the crossing's side only where it lies outside them); the slope, dead zone, held
currents and PFD timing are the pump bench's (at the lock point). The extracted pump is swept in both views (RV-14,
bench/views.py, pump.view_netlists): the faster (pre_layout=0, as Magic writes it and cp.toml gives it) and the
slower (pre_layout=1), two ngspice runs side by side. Prints each view's spe_035_{view}_ps and spe_080_{view}_ps
(signed, REF leading positive) and spe_{view}_ps; the row's figures are the worse view's: spe_035_ps and spe_080_ps
the larger magnitude with its sign, spe_ps the larger magnitude of all. A schematic pll_cp (no pre_layout) has one
view (views = 1). Exits non-zero when a variable is missing, a simulation fails, a line is not read or the crossing
lies outside +-100 ps.
"""
import math
import sys
import time

import pllbench as pb
import pump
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


def view_figures(zeros):
    """The figures of every view and the row's from {view: (z035, z080)} (s): each view's with its name
    (spe_035_slow_ps, spe_slow_ps, ...), and spe_035_ps, spe_080_ps, spe_ps the worse view's (the larger magnitude,
    signed at each end). One view (pump.ONE) gives the row's figures alone."""
    if not zeros:
        raise ValueError("no view's crossings")
    per = {}
    for view, z in zeros.items():
        if not (isinstance(z, (tuple, list)) and len(z) == 2):
            raise ValueError(f"view {view}: two crossings needed, got {z!r}")
        per[view] = figures(*z)
    out = {}
    for key in ("spe_035_ps", "spe_080_ps"):
        out[key] = max((f[key] for f in per.values()), key=abs)
    out["spe_ps"] = max(f["spe_ps"] for f in per.values())
    if pump.ONE not in per:
        for view, f in per.items():
            out.update({k.replace("_ps", f"_{view}_ps"): v for k, v in f.items()})
    return out


def main():
    start = time.time()
    e = pb.env()
    nets = pump.view_netlists(pb.assemble(e["netlist"], DUT, OTHERS))
    keys = [(vctrl, name, view) for vctrl, name in POINTS for view in nets]
    tag = (lambda name, view: f"zero_{name}" if view == pump.ONE else f"zero_{name}_{view}")
    sweeps = pump.side_by_side([lambda k=k: pc.zero_sweep(dict(e, netlist=nets[k[2]]), k[0], TRIM,
                                                          tag=tag(k[1], k[2])) for k in keys])
    r = {(name, view): s for (_, name, view), s in zip(keys, sweeps)}
    lines = []
    for _, name in POINTS:
        for view in nets:
            sfx = "" if view == pump.ONE else f"_{view}"
            lines += [f"sweep_{name}{sfx}_s = {r[name, view]['seconds']:.1f}",
                      f"zero_decks_{name}{sfx} = {r[name, view]['decks']}"]
    fig = view_figures({view: (r["035", view]["zero"], r["080", view]["zero"]) for view in nets})
    print(f"trim = {TRIM}")
    print(f"views = {len(nets)}")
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
