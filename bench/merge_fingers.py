#!/usr/bin/env python3
"""A drawn block's extracted netlist with its parallel fingers merged: the netlist that signoff/pll.toml simulates.

Usage: python3 bench/merge_fingers.py IN.spice OUT.spice   (make extract: Magic's extraction by `signoff extract`,
build/extracted/CELL.spice, into build/extracted/CELL_merged.spice; generated, never committed)

Magic lists each drawn finger as a device of its own: the ring's source array alone is 48 fingers and 6 dummies.
ngspice then solves each finger's internal nodes (735 equations against 534 for the ring bench's circuit) and a
transient takes 1.7 times as long (6.36 against 3.76 s of analysis for the same 1493 time points, ring deck at tt),
for the same answer (PH's rises within 0.3 ps). Fingers in parallel (one model, gate and bulk, drain and source
either way round, one width, length and every other parameter) become one line with m = their number (times
their own m), each junction's area and perimeter the fingers' mean, taken at the merged line's drain and source,
so that the devices' total current and junctions are those drawn; the kit's mismatch scales with sqrt(m w l), so a
merged line's mismatch is that of its fingers together. Every other line (capacitors, resistors, the caps and
floating nets of the wiring) is kept as written. LVS merges the same fingers (signoff: "parallel ones as one").
"""
import re
import sys
from pathlib import Path

_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
JUNCTION = ("as", "ad", "ps", "pd")


class MergeError(RuntimeError):
    """A netlist this script cannot read: it is never written half-merged."""


def si(text):
    """A SPICE number with its scale suffix (8u, 64.1255p, 0.81279m, 1meg); a garbled one raises."""
    hit = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", str(text).lower())
    if not hit:
        raise MergeError(f"not a SPICE number: {text!r}")
    return float(hit.group(1)) * _SI.get(hit.group(2) or "", 1.0)


def is_mos(words):
    return len(words) > 5 and words[0][:1].upper() == "X" and re.fullmatch(r"sg13_(lv|hv)_[np]mos", words[5])


def merge(text):
    """The netlist text with each subcircuit's parallel MOS fingers merged; returns (text, fingers, lines)."""
    out, groups, order, n_in, start = [], {}, [], 0, 0
    inside = False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if inside:
                raise MergeError(".subckt inside a .subckt")
            inside, groups, order = True, {}, []
            out.append(line)
            start = len(out)
            continue
        if head == ".ends":
            if not inside:
                raise MergeError(".ends with no .subckt")
            taken = [int(w_[0][1:]) for w_ in (x.split() for x in out[start:]) if w_ and re.fullmatch(r"X\d+", w_[0])]
            first = max(taken, default=-1) + 1            # past every name kept, so that no two lines share one
            for k, key in enumerate(order):
                out.append(_merged_line(first + k, key, groups[key]))
            inside = False
            out.append(line)
            continue
        if inside and words and is_mos(words):
            n_in += 1
            d, g, s, b, model = words[1:6]
            params = {}
            for kv in words[6:]:
                if "=" not in kv:
                    raise MergeError(f"unparsed device parameter {kv!r} in: {line}")
                k_, v_ = kv.split("=", 1)
                params[k_.lower()] = v_
            missing = [k_ for k_ in ("w", "l") + JUNCTION if k_ not in params]
            if missing:
                raise MergeError(f"device without {missing}: {line}")
            if s.lower() < d.lower():                     # one orientation: the merged line's drain sorts first
                d, s = s, d
                params["as"], params["ad"] = params["ad"], params["as"]
                params["ps"], params["pd"] = params["pd"], params["ps"]
            rest = tuple(sorted((k_, v_) for k_, v_ in params.items() if k_ not in JUNCTION + ("m",)))
            key = (d, g, s, b, model, rest)
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(params)
            continue
        out.append(line)
    if inside:
        raise MergeError(".subckt without .ends")
    if n_in == 0:
        raise MergeError("no MOS device found: not an extracted netlist of a transistor block")
    n_out = sum(1 for line in out if is_mos(line.split()))
    return "\n".join(out) + "\n", n_in, n_out


def _merged_line(k, key, fingers):
    d, g, s, b, model, rest = key
    m = sum(si(p.get("m", "1")) for p in fingers)
    junction = " ".join(f"{j}={sum(si(p[j]) for p in fingers) / len(fingers):.6g}" for j in JUNCTION)
    other = " ".join(f"{k_}={v_}" for k_, v_ in rest)
    # named X and a number, as Magic names its devices (bench/rj.py reads such a netlist as extracted)
    return f"X{k} {d} {g} {s} {b} {model} {other} m={m:g} {junction}"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_fingers.py IN.spice OUT.spice")
    src = Path(argv[1])
    text, n_in, n_out = merge(src.read_text())
    header = (f"* generated by bench/merge_fingers.py from {src} (Magic's extraction by signoff extract): "
              f"{n_in} MOS fingers merged into {n_out} lines; do not edit\n")
    Path(argv[2]).write_text(header + text)
    print(f"{argv[2]}: {n_in} MOS fingers merged into {n_out} lines")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MergeError, OSError) as exc:
        raise SystemExit(f"merge_fingers: {exc}")
