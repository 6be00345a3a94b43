"""The datasheet's plots, drawn from files the benches leave.

    python3 docs/plot.py tuning TABLE --source "RUN" [-o docs/tuning_tt.png]
        TABLE: text lines `band vctrl f_mhz` (lines starting with # or * are comments): frequency against VCTRL,
        one curve a band.
    python3 docs/plot.py lock WRDATA --source "RUN" [-o docs/lock_tt.png]
        WRDATA: ngspice wrdata columns `t vctrl t phase_err_ps`: VCTRL and phase error against time.

    python3 docs/plot.py cold TRACE --source "RUN" [-o build/start/cold_start_tt.png]
        TRACE: the model's cold start (pllmodel PARAMS cold N OUT; the model bench's cold_trace.txt), one row a REF
        edge `t_s phase_error_s vctrl_v vc_v band trim fcup fcdn hold lock` (phase error nan where no FB edge lies
        within half a REF period): VCTRL and VC, band and trim, and the phase error against time.

    python3 docs/plot.py phase_noise TABLE --source "RUN" [-o docs/phase_noise_slow.png]
        TABLE: the model bench's rj_pn.txt (bench/rj.py): a header line `# f_hz L_total L_<source>... L_ring_free`,
        then one row an offset frequency (dBc/Hz): the closed loop's phase noise by source, the total and the ring's
        free-running phase noise, model estimate.

RUN names the run that made the data (deck, corner, and schematic or layout); it goes in the plot's title.
Needs matplotlib (drawn with the Agg backend, no display).
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import pllmeas  # noqa: E402

WINDOW_V = (0.35, 0.80)                                # tuning window of VCTRL (docs/design.md)
RANGE_MHZ = (500, 800)                                 # CLKOUT range
PHASE_TOL_PS = 100                                     # lock criterion


def read_tuning(path):
    """{band: ([vctrl], [f_mhz])} from `band vctrl f_mhz` lines; raises ValueError on a garbled line."""
    bands = defaultdict(lambda: ([], []))
    for lineno, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text[0] in "#*":
            continue
        fields = text.split()
        try:
            if len(fields) != 3:
                raise ValueError
            band, vctrl, f_mhz = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise ValueError(f"{path}:{lineno}: expected `band vctrl f_mhz`, got {text!r}") from None
        bands[band][0].append(vctrl)
        bands[band][1].append(f_mhz)
    if not bands:
        raise ValueError(f"{path}: no data lines")
    return dict(bands)


def plot_tuning(table, out, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bands = read_tuning(table)
    fig, ax = plt.subplots(figsize=(7, 4), dpi=100)
    ax.axvspan(*WINDOW_V, color="0.92", label="tuning window")
    for f in RANGE_MHZ:
        ax.axhline(f, color="0.5", lw=0.8, ls="--")
    order = sorted(bands)
    for k, band in enumerate(order):
        v, f = zip(*sorted(zip(*bands[band])))
        color = plt.cm.viridis(k / max(1, len(order) - 1))
        ax.plot(v, f, marker=".", ms=3, lw=1, color=color, label=f"B={band}")
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("frequency (MHz)")
    ax.set_title(f"Ring frequency against VCTRL, every band\n{source}", fontsize=9)
    ax.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.01, 0.5), frameon=False)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_lock(wrdata, out, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t, (vctrl, phase_ps) = pllmeas.read_wrdata(wrdata, 2)
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    ax1.plot(t * 1e6, vctrl, lw=0.8)
    ax1.set_ylabel("VCTRL (V)")
    ax1.grid(True, lw=0.3)
    ax2.plot(t * 1e6, phase_ps, lw=0.8, color="C1")
    for y in (-PHASE_TOL_PS, PHASE_TOL_PS):
        ax2.axhline(y, color="0.5", lw=0.8, ls="--")
    ax2.set_ylabel("phase error (ps)")
    ax2.set_xlabel("time (us)")
    ax2.grid(True, lw=0.3)
    ax1.set_title(f"Lock transient\n{source}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


COLD_COLUMNS = ("t", "pe", "vctrl", "vc", "band", "trim", "fcup", "fcdn", "hold", "lock")


def read_cold(path):
    """{column: [values]} from a pllmodel cold-start trace (COLD_COLUMNS, comment lines skipped); a row of the
    wrong length or an unparsed number raises ValueError, as does a file without rows or with time going back."""
    rows = []
    for lineno, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text[0] == "#":
            continue
        fields = text.split()
        try:
            if len(fields) != len(COLD_COLUMNS):
                raise ValueError
            rows.append([float(x) for x in fields])
        except ValueError:
            raise ValueError(f"{path}:{lineno}: expected {len(COLD_COLUMNS)} values, got {text!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data lines")
    cols = {name: [r[k] for r in rows] for k, name in enumerate(COLD_COLUMNS)}
    if any(b <= a for a, b in zip(cols["t"], cols["t"][1:])):
        raise ValueError(f"{path}: time does not rise row by row")
    return cols


def plot_cold(trace, out, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    c = read_cold(trace)
    t = [x * 1e6 for x in c["t"]]
    fig, (ax1, ax2, ax3) = plt.subplots(3, 1, figsize=(6.5, 6), dpi=100, sharex=True)
    ax1.plot(t, c["vctrl"], lw=0.9, label="VCTRL")
    ax1.plot(t, c["vc"], lw=0.9, ls="--", label="VC")
    ax1.set_ylabel("V")
    ax1.legend(fontsize=7, loc="lower right")
    ax2.step(t, c["band"], where="post", lw=0.9, label="band")
    ax2.step(t, c["trim"], where="post", lw=0.9, label="trim")
    ax2.set_ylabel("code")
    ax2.legend(fontsize=7, loc="upper right")
    ax3.plot(t, [x * 1e9 for x in c["pe"]], ".", ms=1.5, color="C2")
    ax3.set_ylabel("phase error (ns)")
    ax3.set_xlabel("time from reset (us)")
    locked = [tk for tk, lk in zip(t, c["lock"]) if lk]
    for ax in (ax1, ax2, ax3):
        ax.grid(True, lw=0.3)
        if locked:
            ax.axvspan(locked[0], t[-1], color="0.9", zorder=0)
    ax1.set_title(f"Cold start (model; shaded: lock flag raised)\n{source}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def read_phase_noise(path):
    """(names, f, {name: L}) from rj_pn.txt: the `# f_hz ...` line names the columns; other comment lines are
    skipped; a row of the wrong length or an unparsed number raises ValueError."""
    names = None
    rows = []
    for lineno, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.strip()
        if text.startswith("# f_hz"):
            names = text[1:].split()[1:]
            names = [n for n in names if n != "(dBc/Hz)"]
            continue
        if not text or text[0] in "#*":
            continue
        fields = text.split()
        try:
            if names is None or len(fields) != len(names) + 1:
                raise ValueError
            rows.append([float(x) for x in fields])
        except ValueError:
            raise ValueError(f"{path}:{lineno}: expected f and {len(names or [])} values, got {text!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data lines")
    cols = list(zip(*rows))
    return names, cols[0], {n: cols[k + 1] for k, n in enumerate(names)}


def plot_phase_noise(table, out, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names, f, curves = read_phase_noise(table)
    fig, ax = plt.subplots(figsize=(7, 4), dpi=100)
    for k, name in enumerate(n for n in names if n not in ("L_total", "L_ring_free")):
        ax.semilogx(f, curves[name], lw=1, color=f"C{k}", label=name[2:])
    if "L_ring_free" in curves:
        ax.semilogx(f, curves["L_ring_free"], lw=0.8, ls="--", color="0.5", label="ring, free-running")
    ax.semilogx(f, curves["L_total"], lw=2, color="k", label="total")
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    import textwrap
    title = "Phase noise by source, closed loop (model estimate)\n" + "\n".join(textwrap.wrap(source, 90))
    ax.set_title(title, fontsize=8)
    ax.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5), frameon=False)
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("kind", choices=("tuning", "lock", "phase_noise", "cold"))
    parser.add_argument("input", help="the bench's output file")
    parser.add_argument("--source", required=True, help="the run that made the data: deck, corner, schematic/layout")
    parser.add_argument("-o", "--output", help="PNG to write (default docs/tuning_tt.png, docs/lock_tt.png or "
                        "docs/phase_noise_slow.png)")
    args = parser.parse_args(argv)
    src = Path(args.input)
    if not src.is_file():
        sys.exit(f"plot.py: input file not found: {src}")
    default = "phase_noise_slow.png" if args.kind == "phase_noise" else f"{args.kind}_tt.png"
    out = Path(args.output) if args.output else ROOT / "docs" / default
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        sys.exit("plot.py: matplotlib is not installed (pip install matplotlib==3.10.8)")
    try:
        {"tuning": plot_tuning, "lock": plot_lock, "phase_noise": plot_phase_noise,
         "cold": plot_cold}[args.kind](src, out, args.source)
    except ValueError as err:
        sys.exit(f"plot.py: {err}")
    print(f"plot.py: wrote {out}")


if __name__ == "__main__":
    main()
