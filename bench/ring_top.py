"""Bench `ring` of signoff/ring.toml: the top of the drawn ring's range, its fastest band (code 0) at VCTRL = 0.80 V,
on both views of its extracted netlist (RV-14), each from a settled window (RV-15).

$SIGNOFF_NETLIST holds pll_ring alone, as Magic extracts it (pre_layout=0, the faster view); the slower view sets
pre_layout=1 (bench/views.py). The circuit is bench/ring.sp's and the point's deck bench/ring.py's, one deck a view,
the two side by side. fmax_mhz, row ring_top_drawn's figure, is the smaller of the two (the slower view's).
"""
import sys
import time

import pllbench as pb
import ring

CODE, VCTRL = 0, 0.80                                       # the fastest band at the top of the window W
F_GUESS = 1.2e9                                             # where the probe's count finds no period (Hz)


def point(temp, vdd):
    return ring.Point(CODE, VCTRL, vdd, ring.rises_wanted(CODE, temp), est="probe", fallback=1 / F_GUESS)


def figures(results):
    """{view: Result} -> the bench's figures: fmax_mhz the smaller frequency; each view's frequency, settle figure,
    ring current and steps a period with the view in its name (one view: a schematic, no suffix)."""
    if not results:
        raise pb.SimError("no view measured")
    out = {"fmax_mhz": min(r.f for r in results.values()), "views": len(results)}
    for view, r in results.items():
        tag = "" if view == "schematic" else f"_{view}"
        out.update({f"fmax{tag}_mhz": r.f, f"settle{tag}_pct": r.settle_pct, f"ring{tag}_ma": r.i_ring * 1e3,
                    f"steps_per_period{tag}": r.steps})
    return out


def measure(e, runner=None):
    """{view: Result} of the one point on each view, the views' decks side by side."""
    vw = [(v, pb.assemble(n, ring.DUT, ring.OTHERS)) for v, n in ring.view_netlists(e["netlist"])]

    def one(view, netlist):
        def fn(done):
            res, _ = ring.run_points(e, view, netlist, [point(e["temp"], e["vdd"])], f"ring_top_{view}", e["temp"],
                                     runner)
            return res[0]
        return (view, [], fn)

    done = ring.run_jobs([one(v, n) for v, n in vw])
    return {v: done[v] for v, _ in vw}


def main():
    start = time.time()
    e = ring.env_run()
    fig = figures(measure(e))
    for name, value in fig.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"run_s = {time.time() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (pb.SimError, ValueError, OSError) as exc:
        print(f"ring bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
