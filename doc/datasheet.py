#!/usr/bin/env python3
# ---------------------------------------------------------------------
# datasheet.py    Specification table and pictures of the datasheet
# ---------------------------------------------------------------------

import csv
import difflib
import glob
import hashlib
import math
import os
import re
import shutil
import statistics
import subprocess
import sys

USAGE = """usage: datasheet.py table BUILD_SPEC_DIR OUTPUT [--design DIR]
       datasheet.py compare GENERATED DATASHEET
       datasheet.py pictures BUILD_DIR OUTPUT_DIR [--work DIR] [--design DIR]"""

ROOT          = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGURATION = "signoff/puf_sa.toml"
RUN_NAME      = "puf_sa"
CORNERS       = ("tt", "ss", "ff")

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

BEGIN_MARKER  = ".. begin specification table"
END_MARKER    = ".. end specification table"

# The optional group may be absent in a checkout. Every other group must
# match a file, so that a wrong design folder fails instead of hashing nothing.
DESIGN_SOURCES = [
    ("lib/mildlatch.tcl",     True),
    ("lib/mildlatch/*.tcl",   True),
    ("layout/*.tcl",          True),
    ("xschem/puf_sa*.sch",    True),
    ("xschem/puf_sa*.sym",    True),
    ("xschem/primitives/*",   False),
    ("model/*.spice",         True),
    ("model/*.map",           True),
]

# layout/lef.tcl writes the abstract view and changes no figure of the
# table, so a change to it must not move the digest.
NOT_DESIGN = {"layout/lef.tcl"}

NUMBER      = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NUMBER_CELL = re.compile(r"(?P<lead>\s*(?:\* )?- )(?P<figure>[-+]?(?:\d+\.?\d*|\.\d+))")
LIMIT       = re.compile(r"(?:at least (?P<least>\S+?)(?:, (?=at most))?)?(?:at most (?P<most>\S+))?")

DECISION_TEMPERATURES = (-40, 0, 27, 85, 125)


class Failure(Exception):
    pass


class Usage(Exception):
    pass


# ---------------------------------------------------------------------
# Small helpers
# ---------------------------------------------------------------------

def shown(path):
    """A path inside the project as it is named from the project root."""
    root, full = os.path.realpath(ROOT), os.path.realpath(path)
    if full == root or full.startswith(root + os.sep):
        return os.path.relpath(full, root)
    return full


def figure(value):
    return f"{value:.5g}"


def number(text, place):
    if not NUMBER.fullmatch(text.strip()):
        raise Failure(f"{place}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise Failure(f"{place}: {text!r} is not a finite number")
    return value


def read_text(path):
    if not os.path.isfile(path):
        raise Failure(f"{path} does not exist or is not a file")
    with open(path, encoding="utf-8") as stream:
        return stream.read()


def write_text(path, text):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(text)


# ---------------------------------------------------------------------
# values.csv
# ---------------------------------------------------------------------

def read_values(path):
    """The rows of values.csv in file order, each as (name, [(value, where, unit)])."""
    lines = read_text(path).splitlines()
    rows = []
    try:
        records = list(csv.reader(lines, strict=True))
    except csv.Error as error:
        raise Failure(f"{path} cannot be read: {error}")

    if not records or records[0] != VALUES_HEADER:
        raise Failure(f"{path} does not open with the header {','.join(VALUES_HEADER)}")

    for line, record in enumerate(records[1:], start=2):
        place = f"{path} line {line}"
        if len(record) != len(VALUES_HEADER):
            raise Failure(f"{place} has {len(record)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = record
        if not name or not where:
            raise Failure(f"{place} has no row name or no place")
        value = number(text, place)
        if rows and rows[-1][0] == name:
            rows[-1][1].append((value, where, unit))
        elif name in [row[0] for row in rows]:
            raise Failure(f"{place}: row {name} is given in two places")
        else:
            rows.append((name, [(value, where, unit)]))

    if not rows:
        raise Failure(f"{path} holds no row")
    for name, values in rows:
        if len({unit for _, _, unit in values}) > 1:
            raise Failure(f"{path}: row {name} is given in more than one unit")
    return rows


# ---------------------------------------------------------------------
# table.md
# ---------------------------------------------------------------------

def cells_of(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    parts = re.split(r"(?<!\\)\|", line[1:-1])
    return [part.strip().replace(r"\|", "|") for part in parts]


def read_limit(text, place):
    if text == "no limit":
        return None, None
    found = LIMIT.fullmatch(text)
    if not text or not found or not (found["least"] or found["most"]):
        raise Failure(f"{place}: the limit {text!r} cannot be read")
    least = number(found["least"], place) if found["least"] else None
    most = number(found["most"], place) if found["most"] else None
    return least, most


def read_table(path):
    """The rows of table.md, each as a dict by the column names."""
    lines = [line.rstrip() for line in read_text(path).splitlines() if line.strip()]
    if not lines or cells_of(lines[0]) != TABLE_HEADER:
        raise Failure(f"{path} does not open with the columns {', '.join(TABLE_HEADER)}")
    if len(lines) < 2 or cells_of(lines[1]) != ["---"] * len(TABLE_HEADER):
        raise Failure(f"{path} line 2 is not the rule under the header")

    rows = []
    for line, text in enumerate(lines[2:], start=3):
        place = f"{path} line {line}"
        cells = cells_of(text)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise Failure(f"{place} does not hold {len(TABLE_HEADER)} columns")
        row = dict(zip(TABLE_HEADER, cells))
        row["least_bar"], row["most_bar"] = read_limit(row["Limit"], place)
        row["place"] = place
        given = [row[column] != "" for column in ("Worst", "Least", "Greatest")]
        if any(given) and not all(given):
            raise Failure(f"{place} gives only some of Worst, Least and Greatest")
        for column in ("Worst", "Least", "Greatest"):
            if row[column]:
                number(row[column], f"{place}, {column}")
        rows.append(row)

    if not rows:
        raise Failure(f"{path} holds no row")
    return rows


# ---------------------------------------------------------------------
# Worst, least and greatest
# ---------------------------------------------------------------------

def margin(value, least, most):
    """Distance inside the nearest edge of the limit, negative outside it."""
    edges = []
    if least is not None:
        edges.append(value - least)
    if most is not None:
        edges.append(most - value)
    return min(edges)


def first_by(values, key):
    chosen = values[0]
    for value in values[1:]:
        if key(value) < key(chosen):
            chosen = value
    return chosen


def summary(name, values, table_row):
    """One line of the specification table, checked against table.md."""
    least_bar, most_bar = table_row["least_bar"], table_row["most_bar"]
    place = table_row["place"]
    unit = values[0][2]

    least = first_by(values, lambda item: item[0])
    greatest = first_by(values, lambda item: -item[0])
    if least_bar is None and most_bar is None:
        worst = None
    else:
        worst = first_by(values, lambda item: margin(item[0], least_bar, most_bar))

    # Cross-check
    if table_row["Unit"] != unit:
        raise Failure(f"{place}: row {name} is in {unit!r} in values.csv and in {table_row['Unit']!r} in table.md")
    if table_row["Least"] != figure(least[0]) or table_row["Greatest"] != figure(greatest[0]):
        raise Failure(f"{place}: row {name} runs from {figure(least[0])} to {figure(greatest[0])} in values.csv,"
                      f" and from {table_row['Least']} to {table_row['Greatest']} in table.md")
    if worst is not None:
        if (figure(worst[0]), worst[1]) != (table_row["Worst"], table_row["Where"]):
            raise Failure(f"{place}: the worst of row {name} is {figure(worst[0])} at {worst[1]} in values.csv,"
                          f" and {table_row['Worst']} at {table_row['Where']} in table.md")
    elif (table_row["Worst"], table_row["Where"]) not in [(figure(value), where) for value, where, _ in values]:
        raise Failure(f"{place}: table.md gives row {name} {table_row['Worst']} at {table_row['Where']},"
                      " which values.csv does not hold")

    return {
        "Row":      name,
        "Limit":    table_row["Limit"],
        "Worst":    figure(worst[0]) if worst else "",
        "At worst": worst[1] if worst else "",
        "Least":    figure(least[0]),
        "At least": least[1],
        "Greatest": figure(greatest[0]),
        "At most":  greatest[1],
        "Unit":     unit,
        "Status":   table_row["Status"],
        "bars":     (least_bar, most_bar),
    }


def unmeasured(table_row):
    return {
        "Row":      table_row["Row"],
        "Limit":    table_row["Limit"],
        "Worst":    "", "At worst": "",
        "Least":    "", "At least": "",
        "Greatest": "", "At most":  "",
        "Unit":     table_row["Unit"],
        "Status":   table_row["Status"],
        "bars":     (table_row["least_bar"], table_row["most_bar"]),
    }


def specification(folder):
    values = read_values(os.path.join(folder, "values.csv"))
    table = read_table(os.path.join(folder, "table.md"))

    # table.md names a row by its description and values.csv by its name.
    # Both list the rows in one order, and a row without values has no
    # line in values.csv, so the measured rows pair up in turn.
    measured = [row for row in table if row["Worst"]]
    if len(measured) != len(values):
        raise Failure(f"{folder}: table.md gives values for {len(measured)} rows and values.csv for {len(values)}")

    lines = []
    pairs = iter(values)
    for table_row in table:
        if table_row["Worst"]:
            name, row_values = next(pairs)
            lines.append(summary(name, row_values, table_row))
        else:
            lines.append(unmeasured(table_row))
    return lines


# ---------------------------------------------------------------------
# Design digest
# ---------------------------------------------------------------------

def design_files(design):
    found = set()
    for pattern, required in DESIGN_SOURCES:
        matched = [path for path in glob.glob(os.path.join(design, pattern)) if os.path.isfile(path)]
        if required and not matched:
            raise Failure(f"no design source matches {pattern} in {design}")
        found.update(os.path.relpath(path, design).replace(os.sep, "/") for path in matched)
    return sorted(found - NOT_DESIGN)


def design_digest(design):
    """sha256 of the listing that 'sha256sum FILES' prints in the design folder."""
    listing = []
    for name in design_files(design):
        if re.search(r"[\\\n\s]", name):
            raise Failure(f"the design source {name!r} has a name that sha256sum would escape")
        with open(os.path.join(design, name), "rb") as stream:
            listing.append(f"{hashlib.sha256(stream.read()).hexdigest()}  {name}\n")
    return hashlib.sha256("".join(listing).encode()).hexdigest()


# ---------------------------------------------------------------------
# reStructuredText table
# ---------------------------------------------------------------------

COLUMNS = [
    ("Row",      "Row",      16),
    ("Limit",    "Limit",    12),
    ("Worst",    "Worst",     8),
    ("At worst", "Where",    12),
    ("Least",    "Least",     8),
    ("At least", "Where",    12),
    ("Greatest", "Greatest",  8),
    ("At most",  "Where",    12),
    ("Unit",     "Unit",      5),
    ("Status",   "Status",    7),
]


def escaped(text):
    # A cell of punctuation alone reads as a section adornment, and one
    # that opens like a list item reads as a nested list.
    if re.fullmatch(r"[!-/:-@\[-`{-~]+", text):
        return "".join("\\" + character for character in text)
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    text = re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)
    if re.match(r"([-+*]|\d+[.)]|#\.)(\s|$)", text):
        text = "\\" + text
    return text


def rst_table(lines, folder, digest):
    title = (f"Specification rows of {CONFIGURATION}, run folder {shown(folder)},"
             f" design digest {digest}")
    out = [f".. list-table:: {escaped(title)}",
           "   :header-rows: 1",
           "   :widths: " + " ".join(str(width) for _, _, width in COLUMNS),
           ""]
    for row in [{key: heading for key, heading, _ in COLUMNS}] + lines:
        for index, (key, _, _) in enumerate(COLUMNS):
            lead = "   * - " if index == 0 else "     - "
            out.append((lead + escaped(row[key])).rstrip())
    return "\n".join(out) + "\n"


def table_mode(arguments):
    design = take_option(arguments, "--design", ROOT)
    if len(arguments) != 2:
        raise Usage()
    folder, output = arguments
    if not os.path.isdir(folder):
        raise Failure(f"{folder} does not exist or is not a folder")
    lines = specification(folder)
    digest = design_digest(design)
    write_text(output, rst_table(lines, folder, digest))
    print(f"datasheet: {len(lines)} rows from {shown(folder)} written to {output}")
    return 0


# ---------------------------------------------------------------------
# Comparison with the datasheet
# ---------------------------------------------------------------------

def trimmed(lines):
    lines = [line.rstrip() for line in lines]
    while lines and not lines[0]:
        lines.pop(0)
    while lines and not lines[-1]:
        lines.pop()
    return lines


def marked_block(path):
    lines = read_text(path).splitlines()
    places = {}
    for marker in (BEGIN_MARKER, END_MARKER):
        found = [index for index, line in enumerate(lines) if line.strip() == marker]
        if len(found) != 1:
            raise Failure(f"{path} holds the line '{marker}' {len(found)} times, not once")
        places[marker] = found[0]
    begin, end = places[BEGIN_MARKER], places[END_MARKER]
    if end < begin:
        raise Failure(f"{path} closes the specification table before it opens it")
    return lines[begin + 1:end]


def last_place(text):
    """One unit of the last decimal written in a figure."""
    decimals = text.split(".", 1)[1] if "." in text else ""
    return 10.0 ** -len(decimals)


# A figure cell may differ by one unit of its last written decimal, since
# ngspice on another processor was seen to print 0.8106 for 0.8107 here.
# Every other line, and any cell that is not a figure alone, must be equal.
def same_line(committed, fresh):
    if committed == fresh:
        return True
    old, new = NUMBER_CELL.fullmatch(committed), NUMBER_CELL.fullmatch(fresh)
    if not old or not new or old["lead"] != new["lead"]:
        return False
    unit = min(last_place(old["figure"]), last_place(new["figure"]))
    difference = abs(float(old["figure"]) - float(new["figure"]))
    return difference <= unit * (1 + 1e-9)


def compare_mode(arguments):
    if len(arguments) != 2:
        raise Usage()
    generated, datasheet = arguments
    fresh = trimmed(read_text(generated).splitlines())
    committed = trimmed(marked_block(datasheet))
    if fresh == committed:
        print(f"datasheet: the specification table of {datasheet} equals {generated}")
        return 0
    if len(fresh) == len(committed) and all(map(same_line, committed, fresh)):
        moved = sum(1 for old, new in zip(committed, fresh) if old != new)
        print(f"datasheet: the specification table of {datasheet} equals {generated}"
              f" but for {moved} figure{'' if moved == 1 else 's'} one unit apart in the last decimal")
        return 0
    sys.stdout.writelines(difflib.unified_diff(
        [line + "\n" for line in committed], [line + "\n" for line in fresh],
        fromfile=datasheet, tofile=generated))
    print(f"datasheet: the specification table of {datasheet} differs from {generated}")
    return 1


# ---------------------------------------------------------------------
# Pictures: offset histograms
# ---------------------------------------------------------------------

def sample_offsets(spec):
    """{corner: [offset_mv of each sample in sample order]} from the sign-off run."""
    folder = os.path.join(spec, "offset")
    if not os.path.isdir(folder):
        raise Failure(f"{folder} does not exist; the sign-off run has no offset runs")
    found = {}
    for entry in sorted(os.listdir(folder)):
        named = re.fullmatch(r"(\w+?)_sample_(\d+)", entry)
        if not named:
            continue
        log = os.path.join(folder, entry, "run.log")
        printed = re.findall(r"(?m)^offset_mv = (\S+)$", read_text(log))
        if len(printed) != 1:
            raise Failure(f"{log} prints offset_mv {len(printed)} times, not once")
        found.setdefault(named[1], {})[int(named[2])] = number(printed[0], log)

    offsets = {}
    for corner in CORNERS:
        samples = found.get(corner, {})
        if len(samples) < 2 or sorted(samples) != list(range(1, len(samples) + 1)):
            raise Failure(f"{folder} does not hold samples 1 to N of corner {corner}")
        offsets[corner] = [samples[index] for index in sorted(samples)]
    return offsets


def check_sigma(spec, offsets):
    """The samples must give the offset_sigma that the run reports."""
    reported = dict(read_values(os.path.join(spec, "values.csv")))
    if "offset_sigma" not in reported:
        raise Failure(f"{spec}/values.csv has no row offset_sigma")
    for corner, values in offsets.items():
        where = f"{corner}, sigma of {len(values)} samples"
        sigma = [value for value, place, _ in reported["offset_sigma"] if place == where]
        if len(sigma) != 1 or not math.isclose(sigma[0], statistics.stdev(values), rel_tol=1e-9):
            raise Failure(f"the offset samples of {corner} do not give the offset_sigma of {spec}/values.csv")


def offset_histogram(pyplot, corner, values, limit, path):
    mean, sigma = statistics.fmean(values), statistics.stdev(values)

    # The bisection lands on odd multiples of 0.625 mV, so edges every
    # 2.5 mV never hold a sample.
    reach = max(limit + 2.5, max(abs(value) for value in values) + 2.5)
    reach = 2.5 * math.ceil(reach / 2.5)
    edges = [2.5 * step for step in range(-round(reach / 2.5), round(reach / 2.5) + 1)]

    canvas, axes = pyplot.subplots(figsize=(6.0, 3.6), dpi=100)
    axes.hist(values, bins=edges, color="#4c72b0", edgecolor="white")
    for bar in (-limit, limit):
        axes.axvline(bar, color="#c44e52", linewidth=1.5)
    for edge in (mean - 3 * sigma, mean + 3 * sigma):
        axes.axvline(edge, color="#55a868", linewidth=1.2, linestyle="--")
    axes.set_xlim(-reach, reach)
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Offset at {corner}, {len(values)} mismatch samples")
    axes.text(0.02, 0.95, f"mean {mean:.2f} mV\nsigma {sigma:.2f} mV\n"
              f"dashed: mean +- 3 sigma\nsolid: limit +-{limit:g} mV",
              transform=axes.transAxes, verticalalignment="top", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.85})
    canvas.tight_layout()
    canvas.savefig(path)
    pyplot.close(canvas)


# ---------------------------------------------------------------------
# Pictures: decision time against temperature
# ---------------------------------------------------------------------

def decision_sweep(work):
    folder = os.path.join(work, "decision")
    command = ["signoff", "sim", CONFIGURATION, "decision",
               "--corner", ",".join(CORNERS),
               "--at", "temp=" + ",".join(str(temp) for temp in DECISION_TEMPERATURES),
               "--out", os.path.abspath(folder),
               "-j", str(min(3, os.cpu_count() or 1))]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    write_text(os.path.join(work, "decision.log"), done.stdout + done.stderr)

    # signoff sim exits 1 for a missed row too, so the sweep is judged by
    # its values: every corner and temperature must have one.
    values_path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(values_path):
        raise Failure(f"{' '.join(command)} wrote no values.csv (exit {done.returncode});"
                      f" see {os.path.join(work, 'decision.log')}")
    rows = dict(read_values(values_path))
    decision_row = read_table(os.path.join(folder, "spec", "table.md"))[0]
    times = {}
    for value, where, _ in rows.get("decision_time", []):
        named = re.fullmatch(r"(\w+) temp=(\S+)", where)
        if not named:
            raise Failure(f"{values_path}: the place {where!r} cannot be read")
        times[(named[1], number(named[2], values_path))] = value
    wanted = [(corner, float(temp)) for corner in CORNERS for temp in DECISION_TEMPERATURES]
    if missing := [f"{corner} {temp:g} C" for corner, temp in wanted if (corner, temp) not in times]:
        raise Failure(f"the decision sweep has no value at {', '.join(missing)}; see {os.path.join(work, 'decision.log')}")
    return times, decision_row["most_bar"], " ".join(command[:-4])


def check_decision(spec, times):
    """The sweep must repeat the sign-off figures at -40 C and 125 C."""
    reported = dict(read_values(os.path.join(spec, "values.csv")))
    for value, where, _ in reported.get("decision_time", []):
        corner, temp = re.fullmatch(r"(\w+) temp=(\S+)", where).groups()
        swept = times.get((corner, float(temp)))
        if swept is None or not math.isclose(swept, value, rel_tol=1e-6):
            raise Failure(f"the decision sweep gives {swept} ns at {where}, and the sign-off run {value} ns")


def decision_picture(pyplot, times, limit, path):
    canvas, axes = pyplot.subplots(figsize=(6.0, 3.6), dpi=100)
    markers = {"tt": "o", "ss": "v", "ff": "^"}
    for corner in CORNERS:
        temps = list(DECISION_TEMPERATURES)
        axes.plot(temps, [times[(corner, float(temp))] for temp in temps],
                  marker=markers.get(corner, "o"), label=corner)
    if limit is not None:
        axes.axhline(limit, color="#c44e52", linewidth=1.5, label=f"limit {limit:g} ns")
    axes.set_ylim(0, (limit or 0) * 1.15 or None)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("SAE to Q (ns)")
    axes.set_title("Decision time at a 10 mV input, 10 fF on Q")
    axes.grid(True, linewidth=0.5, alpha=0.5)
    axes.legend(fontsize=8, loc="lower right")
    canvas.tight_layout()
    canvas.savefig(path)
    pyplot.close(canvas)


# ---------------------------------------------------------------------
# Pictures: one read of a 1 and a 0
# ---------------------------------------------------------------------

ARRAY_CONTROL = """.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.1n {stop}n 0 50p
wrdata {waves} {nodes}
quit
.endc
"""


READ_BITS = (0, 1, 0)


def array_read(spec, work):
    """Reruns the first three reads of the array bench at tt and returns its waves."""
    source = os.path.join(spec, "array", "tt")
    deck = read_text(os.path.join(source, "run.sp"))
    words = {int(row): int(word) for row, word in re.findall(r"(?m)^\.csparam array_row(\d+)\s*=\s*(\d+)\s*$", deck)}
    if any(row not in words for row in range(len(READ_BITS))):
        raise Failure(f"{source}/run.sp does not give the words of rows 0 to {len(READ_BITS) - 1}")

    # The hold latch comes up in either state, so the read of the 1 is
    # taken after a read of a 0 to show Q rising as well as falling.
    columns = [column for column in range(16)
               if all((words[row] >> column & 1) == bit for row, bit in enumerate(READ_BITS))]
    if not columns:
        raise Failure(f"no column of {source}/run.sp reads {', '.join(map(str, READ_BITS))} in rows 0 to {len(READ_BITS) - 1}")
    column = columns[0]

    # The bench's own checks need all 16 reads. The copy stops after three,
    # so its control block is replaced whole and writes the waves instead.
    rows = [f"wl{row}" for row in range(len(READ_BITS))]
    nodes = rows + ["rst", "sae", f"bl{column}", f"blb{column}", f"q{column}"]
    control = ARRAY_CONTROL.format(stop=35 * len(READ_BITS), waves="waves.txt",
                                   nodes=" ".join(f"v({node})" for node in nodes))
    replaced, count = re.subn(r"(?ms)^\.control\b.*?^\.endc\b[^\n]*\n?", lambda _: control, deck)
    if count != 1:
        raise Failure(f"{source}/run.sp holds {count} control blocks, not one")

    folder = os.path.join(work, "array_tt")
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    shutil.copy(os.path.join(source, "cells.spice"), folder)
    write_text(os.path.join(folder, "run.sp"), replaced)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(os.path.join(folder, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              stdout=log, stderr=subprocess.STDOUT, timeout=600)
    waves_path = os.path.join(folder, "waves.txt")
    if done.returncode != 0 or not os.path.isfile(waves_path):
        raise Failure(f"ngspice failed on {folder}/run.sp (exit {done.returncode}); see {folder}/run.log")

    lines = read_text(waves_path).splitlines()
    names = lines[0].split()
    if len(names) != len(nodes) + 1:
        raise Failure(f"{waves_path} has {len(names)} columns, not {len(nodes) + 1}")
    waves = {name: [] for name in ["time"] + nodes}
    for line, text in enumerate(lines[1:], start=2):
        fields = text.split()
        if len(fields) != len(nodes) + 1:
            raise Failure(f"{waves_path} line {line} has {len(fields)} fields")
        for name, field in zip(waves, fields):
            waves[name].append(number(field, f"{waves_path} line {line}"))

    # Q is read where SAE falls, 30 ns into each 35 ns read.
    supply = max(waves["rst"])
    for row, bit in enumerate(READ_BITS):
        strobe = (35 * row + 30) * 1e-9
        index = min(range(len(waves["time"])), key=lambda at: abs(waves["time"][at] - strobe))
        if (waves[f"q{column}"][index] > supply / 2) != bool(bit):
            raise Failure(f"column {column} does not read {bit} in row {row} in {folder}")
    return column, waves, shown(source)


def array_picture(pyplot, column, waves, path):
    time = [at * 1e9 for at in waves["time"]]
    canvas, (controls, bitlines, output) = pyplot.subplots(3, 1, sharex=True, figsize=(7.0, 5.6), dpi=100)

    controls.plot(time, waves["rst"], label="RST")
    controls.plot(time, waves["sae"], label="SAE")
    for row, style in zip(range(len(READ_BITS)), ("--", ":", "-.")):
        controls.plot(time, waves[f"wl{row}"], label=f"row {row}", linestyle=style)
    controls.set_ylabel("V")
    controls.legend(fontsize=7, ncol=5, loc="upper center")
    controls.set_ylim(-0.1, max(waves["rst"]) * 1.45)

    bitlines.plot(time, [value * 1e3 for value in waves[f"bl{column}"]], label=f"BL{column}")
    bitlines.plot(time, [value * 1e3 for value in waves[f"blb{column}"]], label=f"BLB{column}")
    bitlines.set_ylabel("mV")
    bitlines.legend(fontsize=7, loc="upper left")

    output.plot(time, waves[f"q{column}"], color="#8172b2", label=f"Q{column}")
    for row, bit in enumerate(READ_BITS):
        strobe = 35 * row + 30
        output.axvline(strobe, color="grey", linewidth=0.8, linestyle="--")
        output.text(strobe - 1, max(waves["rst"]) * 0.5, f"reads {bit}", fontsize=7, horizontalalignment="right")
    output.set_ylabel("V")
    output.set_xlabel("time (ns)")
    output.legend(fontsize=7, loc="upper left")

    for axes in (controls, bitlines, output):
        axes.grid(True, linewidth=0.5, alpha=0.5)
    bits = ", ".join(map(str, READ_BITS))
    controls.set_title(f"Array bench at tt, column {column}: rows 0 to {len(READ_BITS) - 1} read {bits}")
    canvas.tight_layout()
    canvas.savefig(path)
    pyplot.close(canvas)


# ---------------------------------------------------------------------
# Pictures: layout and captions
# ---------------------------------------------------------------------

def layout_picture(build, path):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise Failure("PYTHON_EXE is not set; it names the Python that has the klayout module")
    gds = os.path.join(build, "gds", f"{RUN_NAME}.gds")
    if not os.path.isfile(gds):
        raise Failure(f"{gds} does not exist")

    # The committed layout pictures are drawn at these sizes.
    done = subprocess.run([python, os.path.join(ROOT, "doc", "pictures", "draw_layout.py"),
                           gds, path, "500", "1400"], capture_output=True, text=True)
    if done.returncode != 0 or not os.path.isfile(path):
        raise Failure(f"draw_layout.py failed on {gds}: {(done.stdout + done.stderr).strip()}")
    return shown(gds)


def captions(entries, digest):
    out = ["# " + "-" * 69,
           "# pictures.txt    Runs behind the datasheet pictures",
           "# " + "-" * 69, ""]
    for picture, fields in entries:
        out.append(picture)
        for key, value in [("configuration", CONFIGURATION)] + fields + [("design digest", digest)]:
            out.append(f"    {key:<15} {value}")
        out.append("")
    return "\n".join(out)


def pictures_mode(arguments):
    design = take_option(arguments, "--design", ROOT)
    work = take_option(arguments, "--work", None)
    if len(arguments) != 2:
        raise Usage()
    build, output = arguments
    work = work or os.path.join(build, "datasheet")
    spec = os.path.join(build, "signoff", RUN_NAME, "spec")
    if not os.path.isdir(spec):
        raise Failure(f"{spec} does not exist; the pictures read a sign-off run")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    digest = design_digest(design)
    os.makedirs(output, exist_ok=True)
    os.makedirs(work, exist_ok=True)
    entries = []

    # Offset histograms
    offsets = sample_offsets(spec)
    check_sigma(spec, offsets)
    rows = {row["Row"]: row for row in specification(spec)}
    if "offset_3sigma" not in rows or rows["offset_3sigma"]["bars"][1] is None:
        raise Failure(f"{spec} has no offset_3sigma row with an upper limit")
    limit = rows["offset_3sigma"]["bars"][1]
    for corner, values in offsets.items():
        picture = f"offset_histogram_{corner}.png"
        offset_histogram(pyplot, corner, values, limit, os.path.join(output, picture))
        entries.append((picture, [("bench", f"offset, {len(values)} mismatch samples"),
                                  ("corner", corner),
                                  ("run", f"signoff run, {shown(os.path.join(spec, 'offset'))}")]))

    # Decision time against temperature
    times, decision_limit, command = decision_sweep(work)
    check_decision(spec, times)
    decision_picture(pyplot, times, decision_limit, os.path.join(output, "decision_temperature.png"))
    entries.append(("decision_temperature.png",
                    [("bench", "decision, no mismatch"),
                     ("corner", ", ".join(CORNERS) + " at " + ", ".join(f"{temp} C" for temp in DECISION_TEMPERATURES)),
                     ("run", command)]))

    # A read of a 1 and of a 0
    column, waves, source = array_read(spec, work)
    array_picture(pyplot, column, waves, os.path.join(output, "array_read.png"))
    entries.append(("array_read.png",
                    [("bench", f"array, rows 0 to {len(READ_BITS) - 1} of column {column}"),
                     ("corner", "tt"),
                     ("run", f"ngspice on a copy of {source}/run.sp, stopped after {len(READ_BITS)} reads")]))

    # Layout
    gds = layout_picture(build, os.path.join(output, f"{RUN_NAME}.png"))
    entries.append((f"{RUN_NAME}.png", [("bench", "none, the built layout"),
                                        ("corner", "none"),
                                        ("run", f"draw_layout.py on {gds}")]))

    write_text(os.path.join(output, "pictures.txt"), captions(entries, digest))
    for picture, _ in entries:
        size = os.path.getsize(os.path.join(output, picture))
        print(f"datasheet: {os.path.join(output, picture)} {size // 1024} kB")
    return 0


# ---------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------

def take_option(arguments, name, default):
    if name not in arguments:
        return default
    index = arguments.index(name)
    if index + 1 >= len(arguments):
        raise Usage()
    value = arguments[index + 1]
    del arguments[index:index + 2]
    return value


def main(argv):
    modes = {"table": table_mode, "compare": compare_mode, "pictures": pictures_mode}
    if not argv or argv[0] not in modes:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        return modes[argv[0]](list(argv[1:]))
    except Usage:
        print(USAGE, file=sys.stderr)
        return 2
    except Failure as error:
        print(f"datasheet: FAIL {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
