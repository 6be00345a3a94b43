"""The ring drawn: pll_ring on its schematic against its extracted layout, from two sign-off runs' spec folders.

    python3 docs/ring_table.py SCHEMATIC_SPEC_DIR EXTRACTED_SPEC_DIR [EXTRACTED_SPEC_DIR ...]
        --schematic-run "TEXT" --extracted-run "TEXT" [--partial] [-o docs/tables/ring_drawn.md]

A spec folder is a sign-off run's build/signoff/pll/spec/ (or a single bench's build/<name>/spec/). Read from it:
  ring_table/<corner>_temp_<t>[.0]/command.log  the ring bench's whole table (bench/ring.py table, `make ring-table`)
                                   at t = -40 and 125 C of every corner, or ring/<corner>_temp_<t>/command.log, the
                                   ring bench of a sign-off run made when it ran the whole table in CI: its "run at"
                                   line, its "table b<b> f035 .. f080 .." lines (the slower view's where it runs
                                   two) and "name = value" figures, every one of which it prints (CI's ring bench
                                   now runs what its rows read, and its log fails here for want of them);
  ring/<corner>_temp_<t>/run.log   or, from a run of the deck bench before it (bench/ring.sp with its own control),
                                   its log, and run.sp beside it, the deck as it ran, read only where a figure is
                                   absent from the log: the figure is "not printed" only if no echo of that deck
                                   prints it (else the log is short);
  model_rj/<corner>/command.log    `make rj-corners` (the model bench with its random jitter at every corner), or
  model/<corner>/command.log       the model bench of a sign-off run (bench/model.py; CI's at slow alone): rj_ps and
                                   rj_row_n (bench/rj.py).
A side given as several folders (one bench's run each) takes each file from the one folder that holds it.
Writes a Markdown file: per corner and temperature the 16 bands' frequency at VCTRL = 0.35 and 0.80 V, schematic,
extracted and the change 100 (extracted / schematic - 1) in %; per corner a summary of the ring bench's figures
and the model bench's rj_ps (model estimate).

Strict: a missing file, a figure missing or printed twice, a band missing or twice, a line starting with "table"
that does not parse, a log of another corner or temperature, or a run with failed measurements raises
RingTableError naming the file. A figure is "not printed" only where neither run's deck prints it; where one does
and the other does not, that is an error too. --partial (a trial before a whole run exists): a model bench log
absent from a side reads "not run" in its cell; without it, that too is an error.
"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"          # the sign-off corners (process, supply, temperature)
TEMPS = (-40, 125)                                     # the ring bench's rows run at both ends (signoff/pll.toml)
BANDS = 16                                             # the ring bench: every band 0..15
NOT_PRINTED = "not printed"
NOT_RUN = "not run"

# summary rows of the ring bench: (figure, what it is, unit); "k_lock" is k_b<lock_band>
RING_ROWS = [
    ("fmin_mhz", "lowest over bands at 0.35 V", "MHz"),
    ("fmax_mhz", "highest over bands at 0.80 V", "MHz"),
    ("overlap_pct", "smallest overlap of adjacent bands: 100 (f080 of b+1 / f035 of b - 1)", "%"),
    ("kvco_lock_mhz_v", "Kvco at the 800 MHz lock point (lock band, 0.40..0.75 V)", "MHz/V"),
    ("lock_band", "lock band of 800 MHz", ""),
    ("k_lock", "k of the lock band, k_b[lock_band]: f ~ I_vi^k over 0.35..0.80 V", ""),
    ("kmin_lo", "smallest k over bands, near 0.35 V (0.35..0.40 V)", ""),
    ("kmin_hi", "smallest k over bands, near 0.80 V (0.75..0.80 V)", ""),
    ("ring_mw", "ring and buffer power (band nearest 800 MHz at 0.80 V)", "mW"),
    ("vdd_push_pct", "supply push at the lock point, VDD 1.14 to 1.26 V", "%"),
]
MODEL_ROWS = [
    ("rj_ps", "random jitter, the row's figure (largest over N)", "ps"),
    ("rj_row_n", "the N rj_ps is read at", ""),
]


class RingTableError(ValueError):
    """A spec folder's file is missing, short, garbled or of another run; the message names the file."""


def corners(path=LIMITS):
    """[(name, process, vdd, temp)] of the sign-off corners, in the limits file's order."""
    return [(c["name"], c["process"], float(c["vdd"]), c["temp"]) for c in tomllib.loads(path.read_text())["corner"]]


def number(path, name, text):
    """text as a finite float, else RingTableError naming path and figure."""
    try:
        x = float(text)
    except ValueError:
        raise RingTableError(f"{path}: {name} = {text!r} is not a number") from None
    if not math.isfinite(x):
        raise RingTableError(f"{path}: {name} = {text!r} is not a finite number")
    return x


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise RingTableError(f"{path}: missing") from None


def deck_prints(deck, name):
    """True if one of the deck's echo lines prints `name = ...` ($&var and {$&var} in its name stand for any word)."""
    for m in re.finditer(r"^\s*echo\s+(.*)$", deck, re.M | re.I):
        text = m.group(1).strip().strip('"')
        if " = " not in text:
            continue
        left = text.split(" = ", 1)[0].strip()
        pat = "".join(r"\w+" if re.fullmatch(r"\{?\$&\w+\}?", p) else re.escape(p)
                      for p in re.split(r"(\{?\$&\w+\}?)", left) if p)
        if re.fullmatch(pat, name):
            return True
    return False


class RingLog:
    """One ring bench run: its bands' table lines and its "name = value" figures, read strictly."""

    def __init__(self, path, process, vdd, temp, bands=BANDS):
        self.path = Path(path)
        self.command = self.path.name == "command.log"          # bench/ring.py's log: it prints every figure
        self._deck = None
        text = read_text(self.path)
        self.bands = {}
        self.values = {}
        heads = set()
        for lineno, line in enumerate(text.splitlines(), start=1):
            where = f"{self.path}:{lineno}"
            m = re.match(r"^(?:Circuit:|Reset re-loads circuit)\s*\*\s*run at (.*)$", line) or \
                (self.command and re.match(r"^run at (.*)$", line))
            if m:
                heads.add(m.group(1).strip())
            if re.match(r"^\s*table\b", line):
                self._table(where, line, bands)
                continue
            m = re.match(r"^([A-Za-z_]\w*)\s*=\s*(.*?)\s*$", line)
            if m:
                self.values.setdefault(m.group(1), []).append((where, m.group(2)))
        if len(heads) != 1:
            raise RingTableError(f"{self.path}: {len(heads)} distinct 'run at' headers ({sorted(heads)}), one expected")
        head = heads.pop()
        m = re.match(r"^(\w+), ([\d.]+) v, (-?[\d.]+) c\b", head.lower())
        if not m or m.group(1) != process or float(m.group(2)) != vdd or float(m.group(3)) != temp:
            raise RingTableError(f"{self.path}: run at '{head}', expected {process}, {vdd:g} V, {temp} C")
        missing = [b for b in range(bands) if b not in self.bands]
        if missing:
            raise RingTableError(f"{self.path}: no table line for band(s) {missing}")
        if self.value("meas_failures") != 0:
            raise RingTableError(f"{self.path}: meas_failures = {self.value('meas_failures'):g}: the run failed")

    def _table(self, where, line, bands):
        """`table b<b> key value key value ...` with f035 and f080 among the keys."""
        tok = line.split()
        m = re.fullmatch(r"b(\d+)", tok[1]) if len(tok) > 1 else None
        if tok[0] != "table" or not m or len(tok) % 2:
            raise RingTableError(f"{where}: garbled table line: {line.strip()!r}")
        b = int(m.group(1))
        if b >= bands:
            raise RingTableError(f"{where}: band {b} outside 0..{bands - 1}")
        if b in self.bands:
            raise RingTableError(f"{where}: band {b}'s table line again (first at {self.bands[b]['where']})")
        row = {"where": where}
        for key, val in zip(tok[2::2], tok[3::2]):
            if not re.fullmatch(r"[a-z]\w*", key) or key in row:
                raise RingTableError(f"{where}: garbled table line (key {key!r}): {line.strip()!r}")
            row[key] = (val, number(where, key, val))
        for key in ("f035", "f080"):
            if key not in row:
                raise RingTableError(f"{where}: table line without {key}: {line.strip()!r}")
            if row[key][1] <= 0:
                raise RingTableError(f"{where}: band {b} {key} = {row[key][0]} is not a frequency")
        self.bands[b] = row

    def raw(self, name):
        """The figure's text as printed, or NOT_PRINTED where the deck (run.sp beside the log) prints no such line."""
        got = self.values.get(name, [])
        if len(got) > 1:
            raise RingTableError(f"{self.path}: {name} printed {len(got)} times ({', '.join(w for w, _ in got)})")
        if got:
            number(got[0][0], name, got[0][1])
            return got[0][1]
        if self.command:
            raise RingTableError(f"{self.path}: no '{name} = ' line (the ring bench prints every figure)")
        if self._deck is None:
            self._deck = read_text(self.path.parent / "run.sp")
        if deck_prints(self._deck, name):
            deck = self.path.parent / "run.sp"
            raise RingTableError(f"{self.path}: no '{name} = ' line, which its deck {deck} prints")
        return NOT_PRINTED

    def value(self, name):
        r = self.raw(name)
        if r == NOT_PRINTED:
            raise RingTableError(f"{self.path}: no '{name} = ' line (its deck prints none), needed here")
        return float(r)

    def figure(self, name):
        """A summary figure's text; k_lock is the lock band's k_b."""
        if name != "k_lock":
            return self.raw(name)
        lb = self.raw("lock_band")
        if lb == NOT_PRINTED:
            return NOT_PRINTED
        if not float(lb).is_integer() or int(float(lb)) not in self.bands:
            raise RingTableError(f"{self.path}: lock_band = {lb} is not a band")
        return self.raw(f"k_b{int(float(lb))}")


def model_figures(path, partial):
    """{name: text} of MODEL_ROWS from a model bench log, each exactly once; all NOT_RUN if absent and partial."""
    path = Path(path)
    if partial and not path.exists():
        return {name: NOT_RUN for name, _, _ in MODEL_ROWS}
    text = read_text(path)
    out = {}
    for name, _, _ in MODEL_ROWS:
        got = re.findall(rf"^{name}\s*=\s*(.*?)\s*$", text, re.M)
        if len(got) != 1:
            raise RingTableError(f"{path}: '{name} = ' printed {len(got)} times, once expected")
        number(path, name, got[0])
        out[name] = got[0]
    return out


def locate(dirs, rel, partial_ok=False):
    """The one file rel among the side's folders; missing (or, with partial_ok, None) if none holds it."""
    hits = [Path(d) / rel for d in dirs if (Path(d) / rel).exists()]
    if len(hits) > 1:
        raise RingTableError(f"{rel}: in more than one folder of a side: {', '.join(map(str, hits))}")
    if hits:
        return hits[0]
    if partial_ok:
        return Path(dirs[0]) / rel
    raise RingTableError(f"{' or '.join(str(Path(d) / rel) for d in dirs)}: missing")


def model_log(dirs, corner, partial=False):
    """The side's model bench log at the corner: `make rj-corners`' (model_rj/, the random jitter at every corner)
    where a folder holds it, else a sign-off run's model bench's (model/; CI estimates the jitter at slow alone)."""
    for rel in (f"model_rj/{corner}/command.log", f"model/{corner}/command.log"):
        if any((Path(d) / rel).exists() for d in dirs):
            return locate(dirs, rel)
    return locate(dirs, f"model/{corner}/command.log", partial)


def ring_log(dirs, rel):
    """The side's one ring bench log in folder rel (or ring_table/ in place of its ring/): command.log (bench/ring.py)
    or run.log (the deck bench before it); two, or none, is an error."""
    rels = [rel]
    if rel.startswith("ring/"):                 # make ring-table's runs: signoff sim --at writes temp=-40 as -40.0
        alt = rel.replace("ring/", "ring_table/", 1)
        rels += [alt, re.sub(r"_temp_(-?\d+)$", r"_temp_\1.0", alt)]
    hits = [Path(d) / r / n for d in dirs for r in rels for n in ("command.log", "run.log")
            if (Path(d) / r / n).exists()]
    if len(hits) != 1:
        where = ", ".join(f"{Path(d) / rel / 'command.log'} or run.log" for d in dirs)
        raise RingTableError(f"{where}: missing" if not hits else f"{rel}: ring logs {', '.join(map(str, hits))}: one "
                             "expected")
    return hits[0]


def pair(s, e, what):
    """The two cells of a figure; "not printed" on one side only is an error (the table compares like with like)."""
    for a, b in ((s, e), (e, s)):
        if a[1] == NOT_PRINTED and b[1] != NOT_PRINTED:
            raise RingTableError(f"{a[0]}: {what} not printed by its deck, while {b[0]} prints it")
    return s[1], e[1]


def change_pct(s, e):
    return f"{100 * (e / s - 1):+.2f}"


def build(schematic, extracted, schematic_run, extracted_run, partial=False, corner_list=None, bands=BANDS):
    """The Markdown text. schematic, extracted: lists of spec folders."""
    corner_list = corners() if corner_list is None else corner_list
    logs = {}
    for c, process, vdd, _ in corner_list:
        for t in TEMPS:
            logs[c, t] = (RingLog(ring_log(schematic, f"ring/{c}_temp_{t}"), process, vdd, t, bands),
                          RingLog(ring_log(extracted, f"ring/{c}_temp_{t}"), process, vdd, t, bands))
    models = {}
    for c, *_ in corner_list:
        ps, pe = model_log(schematic, c, partial), model_log(extracted, c, partial)
        models[c] = ((ps, model_figures(ps, partial)), (pe, model_figures(pe, partial)))

    out = [f"<!-- generated by docs/ring_table.py from {schematic_run} and {extracted_run}; do not edit -->",
           "",
           "# pll_ring drawn: schematic against extracted layout",
           "",
           "Every figure is from a run named here; none is simulated by this script.",
           "",
           f"- **schematic**: ring bench on transistors, pll_ring's schematic with estimated wire "
           f"loads and fixed caps; {schematic_run}.",
           f"- **extracted**: ring bench on transistors, pll_ring's extracted layout (bands: the slower view where "
           f"the bench runs two, rows' figures the worse view); "
           f"{extracted_run}.",
           "- **change**: 100 (extracted / schematic - 1), %.",
           "- **rj_ps**, **rj_row_n**: model bench (bench/model.py, bench/rj.py) at the corner's own supply and "
           "temperature, model estimate (not a transient's jitter), each side in its own run above.",
           f"- **{NOT_PRINTED}**: neither run's deck (its run.sp, a deck bench's run) prints the figure.",
           ]
    if partial:
        out.append(f"- **{NOT_RUN}**: trial (--partial): the model bench's log is absent from that side's folders.")
    out.append("")
    out.append("Frequencies in MHz at VCTRL = 0.35 and 0.80 V (the tuning window's ends), as the logs print them.")
    out.append("")
    for c, process, vdd, tc in corner_list:
        out += [f"## {c} ({process}, {vdd:g} V)", ""]
        for t in TEMPS:
            s, e = logs[c, t]
            out += [f"### {c}, {t} C: bands", "",
                    "| Band | 0.35 V schematic | 0.35 V extracted | change % | 0.80 V schematic | 0.80 V extracted "
                    "| change % |",
                    "|---:|---:|---:|---:|---:|---:|---:|"]
            for b in range(bands):
                row = [str(b)]
                for key in ("f035", "f080"):
                    (rs, xs), (re_, xe) = s.bands[b][key], e.bands[b][key]
                    row += [rs, re_, change_pct(xs, xe)]
                out.append("| " + " | ".join(row) + " |")
            out.append("")
        out += [f"### {c}: summary", "",
                "| Figure | Unit | -40 C schematic | -40 C extracted | 125 C schematic | 125 C extracted |",
                "|---|---|---:|---:|---:|---:|"]
        for name, what, unit in RING_ROWS:
            cells = []
            for t in TEMPS:
                s, e = logs[c, t]
                cells += pair((s.path, s.figure(name)), (e.path, e.figure(name)), name)
            label = "k_b (lock band)" if name == "k_lock" else name
            out.append(f"| {label}: {what} | {unit} | " + " | ".join(cells) + " |")
        out += ["", f"| Figure (model bench, {c} at {tc} C, model estimate) | Unit | schematic | extracted |",
                "|---|---|---:|---:|"]
        (_, fs), (_, fe) = models[c]
        for name, what, unit in MODEL_ROWS:
            out.append(f"| {name}: {what} | {unit} | {fs[name]} | {fe[name]} |")
        out.append("")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("schematic", help="spec folder of the run on the ring's schematic")
    ap.add_argument("extracted", nargs="+", help="spec folder(s) of the run(s) on the extracted ring")
    ap.add_argument("--schematic-run", required=True, help="the schematic run, as the table names it")
    ap.add_argument("--extracted-run", required=True, help="the extracted run(s), as the table names them")
    ap.add_argument("--partial", action="store_true", help="a model bench log absent reads 'not run'")
    ap.add_argument("-o", "--out", default=str(ROOT / "docs" / "tables" / "ring_drawn.md"))
    a = ap.parse_args(argv)
    try:
        text = build([a.schematic], a.extracted, a.schematic_run, a.extracted_run, a.partial)
    except RingTableError as err:
        print(f"ring_table: {err}", file=sys.stderr)
        return 1
    Path(a.out).write_text(text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
