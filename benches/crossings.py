#!/usr/bin/env python3
"""Summary of the corner crossings of make crossings, beside a sign-off run's corners."""
import argparse
import glob
import os
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
REFERENCE_CORNERS = ("tt", "slow", "fast")

# figure, what it is, kind; the dcc figures also say how their samples combine
BLOCKS = (
    ("dco_f_low_ghz", "DCO lowest frequency (GHz)", "schematic"),
    ("dco_f_high_ghz", "DCO highest frequency (GHz)", "schematic"),
    ("dco_overlap_band", "smallest band overlap (band)", "schematic"),
    ("dco_overlap_worst_pair", "its band pair, lower band", "schematic"),
    ("dco_band_step_mhz", "band step at band 0 (MHz)", "schematic"),
    ("dco_fine_lsb_mhz", "fine LSB at band 0 (MHz)", "schematic"),
    ("dco_fine_range_bands", "fine range (bands)", "schematic"),
    ("dco_prop_over_quarter", "prop over quarter unit", "schematic"),
    ("dco_lock_band", "lock band", "schematic"),
    ("dco_lock_fine", "lock fine code", "schematic"),
    ("dco_amp_vpk", "tank amplitude at band 0 (V peak)", "schematic"),
    ("dco_start_margin", "DCO start-up margin at rest, bands 0, 31, 63", "schematic"),
    ("cold_lock_us", "cold lock (us)", "model"),
    ("dj_pp_ps", "deterministic jitter (ps p-p)", "model"),
    ("ref_spur_dbc", "reference spur (dBc)", "model"),
    ("div_divides", "both dividers divide at 4.0 GHz", "schematic"),
    ("div_3g45_divides", "both dividers divide at 3.45 GHz", "schematic"),
    ("div_4g6_divides", "both dividers divide at 4.6 GHz", "schematic"),
    ("div1_fmax_ghz", "first divider's highest frequency (GHz)", "schematic"),
    ("div_hold_gmr2", "second divider's hold gm*R at a 70 mV clock", "schematic"),
    ("div_hold_gmr2_gds", "the same with gds", "schematic"),
    ("div_div2_min_mvpp", "second divider's smallest dividing clock (mV p-p)", "schematic"),
    ("div_swing1_mv", "divider swings at 4.0 GHz, first (mV)", "schematic"),
    ("div_swing2_mv", "divider swings at 4.0 GHz, second (mV)", "schematic"),
    ("div_4g6_swing1_mv", "divider swings at 4.6 GHz, first (mV)", "schematic"),
    ("div_4g6_swing2_mv", "divider swings at 4.6 GHz, second (mV)", "schematic"),
    ("c2c_duty_pct", "cml2cmos duty at 1.0 GHz (%)", "schematic"),
    ("c2c_duty_hi_pct", "cml2cmos duty at 1.15 GHz (%)", "schematic"),
    ("c2c_gain1", "cml2cmos first-stage gain at 1.15 GHz", "schematic"),
    ("c2c_tpd_ps", "cml2cmos delay (ps)", "schematic"),
    ("tspc_reset_ok", "tspcdiv8 reset_ok", "schematic"),
    ("tspc_fb_ratio", "tspcdiv8 fb ratio", "schematic"),
    ("tspc_cnt_ratio", "tspcdiv8 cnt ratio", "schematic"),
    ("chain_fb_period_ns", "divider chain fb period (ns)", "schematic"),
    ("refbuf_duty_pct", "refbuf duty (%)", "schematic"),
    ("refbuf_tpd_ps", "refbuf delay (ps)", "schematic"),
    ("bias_ibias_ua", "bias current (uA)", "schematic"),
    ("bias_swing_mv", "bias replica swing (mV)", "schematic"),
    ("cmlbuf_swing_mvpp", "cmlbuf swing (mV p-p)", "schematic"),
    ("bbpd_offset_ps", "detector balance offset (ps)", "schematic"),
    ("bbpd_tau_ps", "detector metastability tau (ps)", "schematic"),
)
DCC = (
    ("duty_error_pct", "duty error after trim (%)", "max"),
    ("duty_42_pct", "duty after trim, 42 % in (%)", "range"),
    ("duty_50_pct", "duty after trim, 50 % in (%)", "range"),
    ("duty_58_pct", "duty after trim, 58 % in (%)", "range"),
    ("code50_42", "code of 50 % crossing duty, 42 % in", "range"),
    ("code50_50", "code of 50 % crossing duty, 50 % in", "range"),
    ("code50_58", "code of 50 % crossing duty, 58 % in", "range"),
    ("flip_distance_42", "flip-code distance, 42 % in", "max"),
    ("flip_distance_58", "flip-code distance, 58 % in", "max"),
    ("miss_42", "searches out of reach, 42 % in", "sum"),
    ("miss_50", "searches out of reach, 50 % in", "sum"),
    ("miss_58", "searches out of reach, 58 % in", "sum"),
    ("dac_step_min_pct", "smallest trim step (%)", "min"),
    ("dac_step_max_pct", "largest trim step (%)", "max"),
    ("swing_mvpp", "serializer clock swing (mV p-p)", "range"),
)
EDGE = (
    ("dco_start_margin", "edge: DCO start-up margin at rest", "schematic"),
    ("dco_amp_v", "edge: DCO settled amplitude, smallest (V)", "schematic"),
    ("chain_errors", "edge: divider chain errors at 3.45, 4.0, 4.6 GHz", "schematic"),
)
STATUS = re.compile(r"^(met|missed|measured|not measured)( on the schematic)?$")


class SummaryError(Exception):
    pass


def read_figures(path, table=BLOCKS + DCC):
    """The 'name = number' lines of a bench's log, as {name: text}. A line
    that names a figure of the table but holds no number is an error."""
    if not os.path.isfile(path):
        raise SummaryError("%s: no such log" % path)
    wanted = {name for name, *_ in table}
    figures = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"^(\w+) = (.*?)\s*$", line)
            if not m or m.group(1) not in wanted:
                continue
            if not re.fullmatch(NUMBER, m.group(2)):
                raise SummaryError("%s: unreadable figure line %r" % (path, line.rstrip()))
            figures[m.group(1)] = m.group(2)
    return figures


def read_rows(path):
    """signoff sim's verdicts, {row: (status, text)}, from its printed lines."""
    if not os.path.isfile(path):
        raise SummaryError("%s: no such log" % path)
    rows = {}
    with open(path) as f:
        for line in f:
            if not line.startswith("row "):
                continue
            m = re.match(r"^row (\w+), ([^:]+): (.*)$", line.rstrip("\n"))
            if not m or not STATUS.match(m.group(2)):
                raise SummaryError("%s: unreadable row line %r" % (path, line.rstrip()))
            rows[m.group(1)] = (m.group(2).replace(" on the schematic", ""), m.group(3))
    if not rows:
        raise SummaryError("%s: signoff printed no row" % path)
    return rows


def netlist_kind(tuning):
    """The blocks bench's netlist kind, from the first line of its tuning.csv."""
    if not os.path.isfile(tuning):
        raise SummaryError("%s: no such file" % tuning)
    with open(tuning) as f:
        m = re.match(r"^# blocks bench at \w+ \((.*)\)", f.readline())
    if not m:
        raise SummaryError("%s: no netlist kind on its first line" % tuning)
    return m.group(1)


def combine(values, how):
    numbers = [float(v) for v in values]
    if how == "max":
        return values[numbers.index(max(numbers))]
    if how == "min":
        return values[numbers.index(min(numbers))]
    if how == "sum":
        return "%d" % sum(numbers)
    low, high = values[numbers.index(min(numbers))], values[numbers.index(max(numbers))]
    return low if low == high else "%s to %s" % (low, high)


def bench_error(path):
    """The bench's own 'bench error:' line in its log, shortened, or None."""
    with open(path) as f:
        for line in f:
            if line.startswith("bench error:"):
                return line.strip()[:300] + (" ..." if len(line.strip()) > 300 else "")
    return None


# the edge rows run at their own points (signoff's `at`), one folder each:
# the worst over the points is the crossing's figure
EDGE_WORST = {"dco_start_margin": min, "dco_amp_v": min, "chain_errors": max}


def edge_column(edge_spec, corner):
    """The edge bench's figures at one crossing, the worst over its points
    (folders CORNER_temp_T_vdd_V): {name: text or None} and what is missing."""
    import glob
    logs = sorted(glob.glob(os.path.join(edge_spec, "edge", corner + "_temp_*", "command.log")))
    if not logs:
        raise SummaryError("%s: no edge point folders with a command.log" % os.path.join(
            edge_spec, "edge", corner + "_temp_*"))
    found = {name: [] for name, _, _ in EDGE}
    problems = []
    for log in logs:
        figures = read_figures(log, EDGE)
        missing = [name for name, _, _ in EDGE if name not in figures]
        if missing:
            problems.append("%s, edge: %d figures missing; %s" % (
                os.path.basename(os.path.dirname(log)), len(missing),
                bench_error(log) or "no bench error line"))
        for name in figures:
            found[name].append(figures[name])
    out = {}
    for name, _, _ in EDGE:
        values = found[name]
        if len(values) < len(logs):
            out[name] = None
            continue
        pick = EDGE_WORST[name]
        out[name] = values[[float(v) for v in values].index(pick(float(v) for v in values))]
    return out, problems


def column(blocks_spec, dcc_spec, corner, samples=None):
    """Figures of one corner from the spec folders of its runs: {name: text
    or None}, the netlist kind, the mismatch samples read, and what is
    missing."""
    out, problems = {}, []
    log = os.path.join(blocks_spec, "blocks", corner, "command.log")
    blocks = read_figures(log)
    tuning = os.path.join(blocks_spec, "blocks", corner, "tuning.csv")
    kind = netlist_kind(tuning) if os.path.isfile(tuning) else None
    missing = [name for name, _, _ in BLOCKS if name not in blocks]
    if missing:
        problems.append("%s, blocks: %d figures missing; %s" % (
            corner, len(missing), bench_error(log) or "no bench error line"))
    for name, _, _ in BLOCKS:
        out[name] = blocks.get(name)

    found = sorted(int(p.rsplit("_", 1)[1]) for p in
                   glob.glob(os.path.join(dcc_spec, "dcc", corner + "_sample_*")))
    chosen = [n for n in found if samples is None or n in samples]
    if not chosen or samples is not None and len(chosen) != len(samples):
        raise SummaryError("%s: dcc samples %s, wanted %s" % (dcc_spec, found, samples or "some"))
    logs = []
    for n in chosen:
        path = os.path.join(dcc_spec, "dcc", "%s_sample_%d" % (corner, n), "command.log")
        logs.append(read_figures(path))
        if any(name not in logs[-1] for name, _, _ in DCC):
            problems.append("%s, dcc sample %d: figures missing; %s" % (
                corner, n, bench_error(path) or "no bench error line"))
    for name, _, how in DCC:
        values = [log[name] for log in logs if name in log]
        out[name] = combine(values, how) if len(values) == len(logs) else None
    return out, kind, chosen, problems


def summary(folder, crossings, reference=None):
    """The summary's text, and the list of what is missing."""
    columns, kinds, rows, samples, problems, edges = {}, {}, {}, None, [], {}
    for name in crossings:
        runs = os.path.join(folder, name)
        columns[name], kinds[name], chosen, missing = column(
            os.path.join(runs, "blocks", "spec"), os.path.join(runs, "dcc", "spec"), name)
        problems += missing
        edges[name], missing = edge_column(os.path.join(runs, "edge", "spec"), name)
        problems += missing
        if samples is not None and chosen != samples:
            raise SummaryError("%s: dcc samples %s, the other crossings %s" % (name, chosen, samples))
        samples = chosen
        rows[name] = read_rows(os.path.join(runs, "blocks.txt"))
        rows[name].update(read_rows(os.path.join(runs, "dcc.txt")))
        rows[name].update(read_rows(os.path.join(runs, "edge.txt")))
    corners = list(crossings)
    if reference:
        for corner in REFERENCE_CORNERS:
            columns[corner], kinds[corner], _, missing = column(reference, reference, corner, samples)
            problems += missing
        corners += REFERENCE_CORNERS

    def cell(text):
        return "none" if text is None else text

    lines = ["# Corner crossings", "",
             "dcc figures over mismatch samples %s of each corner." % ", ".join(map(str, samples)), ""]
    lines += ["| corner | blocks netlist |", "|---|---|"]
    lines += ["| %s | %s |" % (c, cell(kinds[c])) for c in corners]
    lines += ["", "| figure | kind | " + " | ".join(corners) + " |", "|---" * (len(corners) + 2) + "|"]
    for name, label, kind in BLOCKS:
        lines.append("| %s | %s | " % (label, kind) + " | ".join(cell(columns[c][name]) for c in corners) + " |")
    for name, label, _ in DCC:
        lines.append("| %s | schematic | " % label + " | ".join(cell(columns[c][name]) for c in corners) + " |")
    lines += ["", "| figure | kind | " + " | ".join(crossings) + " |", "|---" * (len(crossings) + 2) + "|"]
    for name, label, kind in EDGE:
        lines.append("| %s | %s | " % (label, kind) + " | ".join(cell(edges[c][name]) for c in crossings) + " |")
    lines += ["", "| row (signoff sim) | " + " | ".join(crossings) + " |", "|---" * (len(crossings) + 1) + "|"]
    for row in sorted({r for c in crossings for r in rows[c]}):
        cells = []
        for c in crossings:
            status, text = rows[c].get(row, ("absent", ""))
            if len(text) > 160:
                text = text[:160] + " ..."
            cells.append(status + (": " + text.replace("|", r"\|") if text else ""))
        lines.append("| %s | " % row + " | ".join(cells) + " |")
    if problems:
        lines += ["", "Missing:", ""] + ["- " + p.replace("|", r"\|") for p in problems]
    return "\n".join(lines) + "\n", problems


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("folder", help="the crossings' folder (build/crossings)")
    ap.add_argument("crossings", nargs="+")
    ap.add_argument("--reference", help="a sign-off run's spec folder, for tt, slow and fast")
    args = ap.parse_args(argv)
    try:
        text, problems = summary(args.folder, args.crossings, args.reference)
    except (SummaryError, OSError, ValueError) as exc:
        print("crossings: %s" % exc, file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
