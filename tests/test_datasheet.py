# ------------------------------------------------------------------
# test_datasheet.py   datasheet tables against sizing and bench decks
# ------------------------------------------------------------------
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from faults import planted_copy
from frontend import sizing

ROOT      = Path(__file__).resolve().parent.parent
DATASHEET = Path("doc") / "primitives.rst"


class DatasheetError(Exception):
    pass


# ==================================================================
# Tables of the datasheet
# ==================================================================

MOS_COLUMNS = {"W (um)": "{}_w", "L (um)": "{}_l", "Fingers": "{}_fingers"}

# Size tables: title -> (column -> sizing key, row -> key prefix)
SIZE_TABLES = {
    "Switch test cell sizes": (MOS_COLUMNS, {
        "NMOS":        "switch_nmos",
        "PMOS":        "switch_pmos",
        "NMOS dummy":  "switch_dummy_nmos",
        "PMOS dummy":  "switch_dummy_pmos",
    }),
    "Pair test cell sizes": (MOS_COLUMNS, {
        "a, b (each)":  "pair",
        "end dummies":  "pair_dummy",
    }),
    "Mirror test cell devices": (MOS_COLUMNS, {
        "XM1 mirror reference":     "mirror_ref",
        "XM2 mirror output":        "mirror_out",
        "XM3 cascode reference":    "cascode_ref",
        "XM4 cascode output":       "cascode_out",
        "XM5 mirror-row dummies":   "mirror_dummy",
        "XM6 cascode-row dummies":  "cascode_dummy",
    }),
    "Array test cell units": ({"Units": "{}_units", "Side (um)": "cap_unit_w"}, {
        "cs1":      "cap_cs1",
        "cs2":      "cap_cs2",
        "ci":       "cap_ci",
        "dummies":  "cap_dummy",
    }),
}

NS_DEVICES = "Ns cell devices"

# Bias tables: title -> (deck, sources that the table must list)
BIAS_TABLES = {
    "Switch bench bias":   ("benches/switch.sp", ("Vdd", "Vss", "Vclk", "Vclkb", "Vron", "Vdrop", "Vlevel",
                                                  "Vstep")),
    "Pair bench bias":     ("benches/pair.sp",   ("Vdd", "Vss", "Itail", "Vcm", "Vdiff", "Vda", "Vdb")),
    "Mirror bench bias":   ("benches/mirror.sp", ("Vdd", "Vss", "Iref", "Vref", "Vcasc", "Vout")),
    "Array bench bias":    ("benches/array.sp",  ("Vdd", "Vss", "Vcs1_top", "Vcs2_top", "Vci_top",
                                                  "Vcs1_bot", "Vcs2_bot", "Vci_bot")),
    "Ns cell bench bias":  ("benches/nscell.sp", ("Vdd", "Vss", "Vcm", "Vin", "Vdac", "Vground",
                                                  "Vunit_top", "Vunit_bot")),
}

ROW    = re.compile(r"^(\s*)\* -(?: (.*))?$")
CELL   = re.compile(r"^(\s*)- ?(.*)$")
OPTION = re.compile(r"^\s*:([\w-]+):\s*(.*)$")


def list_table(text, title):
    """Header and body rows of the list-table TITLE, each row a list of cell texts."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == f".. list-table:: {title}"]
    if not starts:
        raise DatasheetError(f"{title}: no table of that title")
    if len(starts) > 1:
        raise DatasheetError(f"{title}: {len(starts)} tables of that title")

    rows = []
    options = {}
    indent = None
    for line in lines[starts[0] + 1:]:
        if not line.strip():
            continue
        if not line[0].isspace():
            break
        row = ROW.match(line)
        cell = CELL.match(line)
        option = OPTION.match(line)
        if option and not rows:
            options[option.group(1)] = option.group(2)
        elif row and (indent is None or len(row.group(1)) == indent):
            indent = len(row.group(1))
            rows.append([(row.group(2) or "").strip()])
        elif rows and cell and len(cell.group(1)) == indent + 2:
            rows[-1].append(cell.group(2).strip())
        elif rows and len(line) - len(line.lstrip()) > indent + 2:
            rows[-1][-1] = f"{rows[-1][-1]} {line.strip()}".strip()
        else:
            raise DatasheetError(f"{title}: unreadable line '{line.strip()}'")

    if options.get("header-rows") != "1":
        raise DatasheetError(f"{title}: not one header row")
    if len(rows) < 2:
        raise DatasheetError(f"{title}: no rows")
    header, *body = rows
    for row in body:
        if len(row) != len(header):
            raise DatasheetError(f"{title}, row '{row[0]}': {len(row)} cells for {len(header)} columns")
    return header, body


def table_rows(text, title):
    """Header and rows of TITLE, each row a dict by column, in the table's order by first cell."""
    header, body = list_table(text, title)
    rows = {}
    for row in body:
        if row[0] in rows:
            raise DatasheetError(f"{title}, row '{row[0]}': listed twice")
        rows[row[0]] = dict(zip(header, row))
    return header, rows


# ==================================================================
# Values
# ==================================================================

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)
TERM         = re.compile(r"\s*([+-])?\s*(vdd\b|(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?[a-z]*)\s*", re.I)
TABLE_VALUE  = re.compile(r"(vdd)?\s*(?:([+-])?\s*(\d+(?:\.\d+)?)\s*([kmunpf]?)([VA]))?")


def spice_number(text):
    """A SPICE number such as 10u, 1.65 or 1meg, in SI units."""
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    number, scale = match.groups()
    return float(number) * SCALES.get((scale or "").lower(), 1.0)


def linear(expression):
    """A deck expression of vdd and numbers, as (constant, vdd coefficient)."""
    constant = coefficient = 0.0
    position = 0
    while position < len(expression):
        match = TERM.match(expression, position)
        if not match or match.end() == position or (position and not match.group(1)):
            raise ValueError(f"cannot read '{{{expression}}}'")
        sign = -1.0 if match.group(1) == "-" else 1.0
        if match.group(2).lower() == "vdd":
            coefficient += sign
        else:
            constant += sign * spice_number(match.group(2))
        position = match.end()
    if not position:
        raise ValueError("empty expression")
    return constant, coefficient


def deck_level(specification):
    """DC value of a source's specification in a deck, as (constant, vdd coefficient)."""
    words = specification.strip()
    if re.match(r"dc\s", words, re.I):
        words = words[2:].strip()
    elif re.match(r"ac\b", words, re.I):
        return 0.0, 0.0
    waveform = re.match(r"(?:pulse|pwl)\s*\(\s*(\{[^}]*\}|[^\s)]+)", words, re.I)
    if waveform:
        first = waveform.group(1)
    else:
        first = re.match(r"\{[^}]*\}|\S+", words)
        if not first:
            raise ValueError("no value")
        first = first.group(0)
    if first.startswith("{"):
        return linear(first[1:-1])
    return spice_number(first), 0.0


def table_level(text):
    """A bias table's value ("10 uA", "vdd" or "vdd - 2.5 V") as (constant, vdd coefficient, unit)."""
    match = TABLE_VALUE.fullmatch(text.strip())
    if not match or not text.strip():
        raise ValueError(f"'{text}' is not a value")
    vdd, sign, number, prefix, unit = match.groups()
    if vdd and number and not sign:
        raise ValueError(f"'{text}' is not a value")
    constant = 0.0 if number is None else float(number) * PREFIXES[prefix]
    if sign == "-":
        constant = -constant
    return constant, 1.0 if vdd else 0.0, unit or "V"


def described(level):
    constant, coefficient = level[:2]
    if not coefficient:
        return f"{constant:g}"
    vdd = "vdd" if coefficient == 1 else f"{coefficient:g} vdd"
    return vdd if not constant else f"{vdd} {'-' if constant < 0 else '+'} {abs(constant):g}"


def same_level(first, second):
    return (math.isclose(first[0], second[0], rel_tol=1e-9, abs_tol=1e-18)
            and math.isclose(first[1], second[1], rel_tol=1e-9, abs_tol=1e-12))


# ==================================================================
# Bench decks
# ==================================================================

def deck_sources(deck):
    """Independent sources of DECK outside .control, by lower-case name, as (kind, specification)."""
    lines = []
    for line in deck.splitlines()[1:]:
        line = re.sub(r"\s[$;].*", "", line)
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    sources = {}
    control = False
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control and word[0] in "vi" and len(fields) > 3:
            sources[word] = (word[0], " ".join(fields[3:]))
    return sources


# ==================================================================
# Checks
# ==================================================================

def _number(text, integer):
    pattern = r"\d+" if integer else r"\d+(?:\.\d+)?"
    if not re.fullmatch(pattern, text):
        raise ValueError(f"'{text}' is not {'a whole number' if integer else 'a number'}")
    return int(text) if integer else float(text)


def size_problems(text, sizes):
    """Mismatches of the size tables in TEXT against SIZES, one line each."""
    problems = []
    for title, (columns, prefixes) in SIZE_TABLES.items():
        try:
            header, rows = table_rows(text, title)
        except DatasheetError as error:
            problems.append(str(error))
            continue
        for column in columns:
            if column not in header:
                problems.append(f"{title}: no column '{column}'")
        for label in prefixes:
            if label not in rows:
                problems.append(f"{title}: no row '{label}'")

        for label, row in rows.items():
            if label not in prefixes:
                problems.append(f"{title}, row '{label}': not held to the sizing source")
                continue
            for column, key in columns.items():
                if column not in row:
                    continue
                key = key.format(prefixes[label])
                if key not in sizes:
                    problems.append(f"{title}, row '{label}', {column}: no size {key} in frontend/sizing.py")
                    continue
                size = sizes[key]
                try:
                    value = _number(row[column], isinstance(size, int))
                except ValueError as error:
                    problems.append(f"{title}, row '{label}', {column}: {error}")
                    continue
                if not math.isclose(value, size, rel_tol=1e-9):
                    problems.append(f"{title}, row '{label}', {column}: table {row[column]}, {key} {size}")

    # The Ns cell table holds no sizes, but one cap_cmim per unit of the stack.
    try:
        header, rows = table_rows(text, NS_DEVICES)
    except DatasheetError as error:
        problems.append(str(error))
    else:
        if "Device" not in header:
            problems.append(f"{NS_DEVICES}: no column 'Device'")
        else:
            units = sum(row["Device"] == "cap_cmim" for row in rows.values())
            if units != sizes["ns_order"]:
                problems.append(f"{NS_DEVICES}: {units} cap_cmim rows, ns_order {sizes['ns_order']}")
    return problems


def bias_problems(text, decks):
    """Mismatches of the bias tables in TEXT against DECKS (path -> text, None when missing)."""
    problems = []
    for title, (path, required) in BIAS_TABLES.items():
        try:
            header, rows = table_rows(text, title)
        except DatasheetError as error:
            problems.append(str(error))
            continue
        missing = [column for column in ("Source", "Value") if column not in header]
        if missing:
            problems.append(f"{title}: no column '{missing[0]}'")
            continue
        if decks.get(path) is None:
            problems.append(f"{title}: no deck {path}")
            continue
        sources = deck_sources(decks[path])

        listed = {}
        for label, row in rows.items():
            for name in row["Source"].split(","):
                listed[name.strip().lower()] = label
        for name in required:
            if name.lower() not in listed:
                problems.append(f"{title}: no row for {name}")

        for label, row in rows.items():
            try:
                expected = table_level(row["Value"])
            except ValueError as error:
                problems.append(f"{title}, row '{label}': {error}")
                continue
            for name in (name.strip() for name in row["Source"].split(",")):
                if name.lower() not in sources:
                    problems.append(f"{title}, row '{label}': no source {name} in {path}")
                    continue
                kind, specification = sources[name.lower()]
                unit = {"v": "V", "i": "A"}[kind]
                if expected[2] != unit:
                    problems.append(f"{title}, row '{label}': {name} takes {unit}, the table gives {expected[2]}")
                    continue
                try:
                    found = deck_level(specification)
                except ValueError as error:
                    problems.append(f"{title}, row '{label}': {name} in {path}: {error}")
                    continue
                if not same_level(expected, found):
                    problems.append(f"{title}, row '{label}': table {row['Value']}, "
                                    f"{name} {described(found)} in {path}")
    return problems


def ratio_problems(deck, sizes):
    """Multiples of I(Vref) in the mirror bench against mirror_ratio."""
    found = re.findall(r"(\d+(?:\.\d+)?)\s*\*\s*i\(Vref\)", deck, re.I)
    if not found:
        return ["benches/mirror.sp: no multiple of i(Vref)"]
    ratio = sizes["mirror_ratio"]
    return [f"benches/mirror.sp: {value} * i(Vref), mirror_ratio {ratio}" for value in found
            if not math.isclose(float(value), ratio)]


def sizing_values(root):
    """sizes() of the sizing source under ROOT, run in a process of its own."""
    script = ("import json; from frontend import sizing; "
              "print(json.dumps({'file': sizing.__file__, 'sizes': sizing.sizes()}))")
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONSAFEPATH"}
    result = subprocess.run([sys.executable, "-c", script], cwd=root, capture_output=True, text=True,
                            env=environment, timeout=120)
    if result.returncode:
        raise DatasheetError(f"sizing under {root} failed: {result.stderr.strip()}")
    found = json.loads(result.stdout)

    # The editable install also maps frontend to the working tree, so the
    # module's own path is checked.
    source = Path(found["file"]).resolve()
    if source != (Path(root) / "frontend" / "sizing.py").resolve():
        raise DatasheetError(f"sizing was read from {source}, not from {root}")
    return found["sizes"]


def datasheet_problems(root):
    """Every mismatch of the datasheet under ROOT against its sizing source and bench decks."""
    root = Path(root)
    text = (root / DATASHEET).read_text()
    decks = {}
    for path, _ in BIAS_TABLES.values():
        deck = root / path
        decks[path] = deck.read_text() if deck.is_file() else None
    return size_problems(text, sizing_values(root)) + bias_problems(text, decks)


# ==================================================================
# Garbled copies
# ==================================================================

def _table_lines(lines, title):
    start = lines.index(f".. list-table:: {title}")
    end = start + 1
    while end < len(lines) and (not lines[end] or lines[end][0].isspace()):
        end += 1
    return start, end


def _row_lines(lines, title, label):
    start, end = _table_lines(lines, title)
    first = lines.index(f"   * - {label}", start, end)
    last = first + 1
    while last < end and lines[last].startswith("     "):
        last += 1
    return first, last


def without_row(text, title, label):
    lines = text.splitlines()
    first, last = _row_lines(lines, title, label)
    return "\n".join(lines[:first] + lines[last:]) + "\n"


def with_row(text, title, after, cells):
    lines = text.splitlines()
    _, last = _row_lines(lines, title, after)
    row = [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines[:last] + row + lines[last:]) + "\n"


def with_cell(text, title, label, column, value):
    header, _ = list_table(text, title)
    lines = text.splitlines()
    first, _ = _row_lines(lines, title, label)
    position = first + header.index(column)
    lead = "   * - " if position == first else "     - "
    assert lines[position].startswith(lead)
    lines[position] = lead + value
    return "\n".join(lines) + "\n"


def retitled(text, title):
    heading = f".. list-table:: {title}\n"
    assert text.count(heading) == 1
    return text.replace(heading, f".. list-table:: {title} (draft)\n")


def with_source(decks, path, name, line):
    """DECKS with the line of source NAME in PATH replaced by LINE, or removed for None."""
    pattern = re.compile(rf"^{name}\s.*\n", re.M)
    assert len(pattern.findall(decks[path])) == 1, name
    return dict(decks, **{path: pattern.sub("" if line is None else line + "\n", decks[path])})


# ==================================================================
# Tests
# ==================================================================

@pytest.fixture(scope="module")
def datasheet():
    return (ROOT / DATASHEET).read_text()


@pytest.fixture(scope="module")
def sizes():
    return sizing_values(ROOT)


@pytest.fixture(scope="module")
def decks():
    return {path: (ROOT / path).read_text() for path, _ in BIAS_TABLES.values()}


# Clean tree
def test_size_tables_match_the_sizing_source(datasheet, sizes):
    problems = size_problems(datasheet, sizes)
    assert not problems, "\n".join(problems)


def test_bias_tables_match_the_benches(datasheet, decks):
    problems = bias_problems(datasheet, decks)
    assert not problems, "\n".join(problems)


def test_sizing_is_read_from_the_tree(sizes):
    assert sizes == json.loads(json.dumps(sizing.sizes()))


# Table reader
def test_reader_joins_continued_cells(datasheet):
    _, rows = table_rows(datasheet, "Switch rows")
    assert rows["switch_feedthrough"]["Reason"] == \
        "Vdac steps every cycle, so coupling from a reaches the sampling capacitors"


def test_reader_keeps_empty_cells(datasheet):
    header, rows = table_rows(datasheet, "Array test cell units")
    assert header == ["Capacitor", "Units", "Side (um)", "C at cap_typ (fF)"]
    assert rows["dummies"]["C at cap_typ (fF)"] == ""
    assert list(rows) == ["cs1", "cs2", "ci", "dummies"]


def test_short_row_fails(datasheet, sizes):
    lines = datasheet.splitlines()
    first, last = _row_lines(lines, "Pair test cell sizes", "end dummies")
    text = "\n".join(lines[:last - 1] + lines[last:]) + "\n"
    assert size_problems(text, sizes) == ["Pair test cell sizes, row 'end dummies': 3 cells for 4 columns"]


def test_table_listed_twice_fails(datasheet, sizes):
    start, end = _table_lines(datasheet.splitlines(), "Pair test cell sizes")
    copy = "\n".join(datasheet.splitlines()[start:end])
    problems = size_problems(datasheet + "\n" + copy + "\n", sizes)
    assert problems == ["Pair test cell sizes: 2 tables of that title"]


# Missing tables, rows and columns
ALL_TABLES = [*SIZE_TABLES, NS_DEVICES, *BIAS_TABLES]


@pytest.mark.parametrize("title", ALL_TABLES)
def test_missing_table_fails(title, datasheet, sizes, decks):
    text = retitled(datasheet, title)
    problems = size_problems(text, sizes) + bias_problems(text, decks)
    assert problems == [f"{title}: no table of that title"]


@pytest.mark.parametrize("title, label, expected", [
    ("Switch test cell sizes",    "PMOS dummy",              "Switch test cell sizes: no row 'PMOS dummy'"),
    ("Pair test cell sizes",      "end dummies",             "Pair test cell sizes: no row 'end dummies'"),
    ("Mirror test cell devices",  "XM1 mirror reference",
     "Mirror test cell devices: no row 'XM1 mirror reference'"),
    ("Array test cell units",     "dummies",                 "Array test cell units: no row 'dummies'"),
    ("Ns cell devices",           "XC2",                     "Ns cell devices: 1 cap_cmim rows, ns_order 2"),
    ("Pair bench bias",           "Itail",                   "Pair bench bias: no row for Itail"),
    ("Mirror bench bias",         "Vcasc",                   "Mirror bench bias: no row for Vcasc"),
    ("Switch bench bias",         "Vstep",                   "Switch bench bias: no row for Vstep"),
    ("Ns cell bench bias",        "Vground",                 "Ns cell bench bias: no row for Vground"),
])
def test_missing_row_fails(title, label, expected, datasheet, sizes, decks):
    text = without_row(datasheet, title, label)
    assert size_problems(text, sizes) + bias_problems(text, decks) == [expected]


def test_missing_row_of_several_sources_names_each(datasheet, decks):
    text = without_row(datasheet, "Array bench bias", "Vcs1_bot, Vcs2_bot, Vci_bot")
    assert bias_problems(text, decks) == [f"Array bench bias: no row for {name}"
                                          for name in ("Vcs1_bot", "Vcs2_bot", "Vci_bot")]


def test_missing_column_fails(datasheet, sizes):
    text = with_cell(datasheet, "Mirror test cell devices", "Device", "L (um)", "Length (um)")
    assert size_problems(text, sizes) == ["Mirror test cell devices: no column 'L (um)'"]


def test_unknown_row_fails(datasheet, sizes):
    text = with_row(datasheet, "Pair test cell sizes", "end dummies", ["tail", "20", "2.0", "4"])
    assert size_problems(text, sizes) == ["Pair test cell sizes, row 'tail': not held to the sizing source"]


def test_missing_deck_fails(datasheet, decks):
    problems = bias_problems(datasheet, dict(decks, **{"benches/mirror.sp": None}))
    assert problems == ["Mirror bench bias: no deck benches/mirror.sp"]


# Garbled values
@pytest.mark.parametrize("title, label, column, value, expected", [
    ("Switch test cell sizes", "NMOS", "W (um)", "1.O4",
     "Switch test cell sizes, row 'NMOS', W (um): '1.O4' is not a number"),
    ("Pair test cell sizes", "a, b (each)", "Fingers", "8.0",
     "Pair test cell sizes, row 'a, b (each)', Fingers: '8.0' is not a whole number"),
    ("Mirror test cell devices", "XM4 cascode output", "L (um)", "",
     "Mirror test cell devices, row 'XM4 cascode output', L (um): '' is not a number"),
    ("Array test cell units", "ci", "Units", "eight",
     "Array test cell units, row 'ci', Units: 'eight' is not a whole number"),
    ("Pair bench bias", "Itail", "Value", "10 uQ", "Pair bench bias, row 'Itail': '10 uQ' is not a value"),
    ("Mirror bench bias", "Vcasc", "Value", "1.32", "Mirror bench bias, row 'Vcasc': '1.32' is not a value"),
    ("Pair bench bias", "Vda, Vdb", "Value", "vdd 2.5 V",
     "Pair bench bias, row 'Vda, Vdb': 'vdd 2.5 V' is not a value"),
])
def test_garbled_value_fails(title, label, column, value, expected, datasheet, sizes, decks):
    text = with_cell(datasheet, title, label, column, value)
    assert size_problems(text, sizes) + bias_problems(text, decks) == [expected]


def test_current_in_volts_fails(datasheet, decks):
    text = with_cell(datasheet, "Mirror bench bias", "Iref", "Value", "5 uV")
    assert bias_problems(text, decks) == ["Mirror bench bias, row 'Iref': Iref takes A, the table gives V"]


def test_garbled_deck_value_fails(datasheet, decks):
    changed = with_source(decks, "benches/mirror.sp", "Vcasc", "Vcasc casc 0 {vdd * 0.4}")
    assert bias_problems(datasheet, changed) == \
        ["Mirror bench bias, row 'Vcasc': Vcasc in benches/mirror.sp: cannot read '{vdd * 0.4}'"]


# Mismatches
def test_size_mismatch_names_table_row_and_column(datasheet, sizes):
    changed = dict(sizes, cascode_out_w=12.0)
    assert size_problems(datasheet, changed) == \
        ["Mirror test cell devices, row 'XM4 cascode output', W (um): table 16, cascode_out_w 12.0"]


def test_ns_order_mismatch_fails(datasheet, sizes):
    assert size_problems(datasheet, dict(sizes, ns_order=3)) == ["Ns cell devices: 2 cap_cmim rows, ns_order 3"]


# A tail in nA, a drain 0.1 V off, a drain that no longer follows vdd
# though it is the same at 3.3 V, and a level with an AC part
@pytest.mark.parametrize("name, line, expected", [
    ("Itail", "Itail s vss 10n",          "row 'Itail': table 10 uA, Itail 1e-08"),
    ("Vdb",   "Vdb vdd db {vdd - 2.4}",   "row 'Vda, Vdb': table vdd - 2.5 V, Vdb vdd - 2.4"),
    ("Vda",   "Vda vdd da 0.8",           "row 'Vda, Vdb': table vdd - 2.5 V, Vda 0.8"),
    ("Vcm",   "Vcm cm 0 dc 1.6 ac 1",     "row 'Vcm': table 1.65 V, Vcm 1.6"),
])
def test_bias_mismatch_fails(name, line, expected, datasheet, decks):
    problems = bias_problems(datasheet, with_source(decks, "benches/pair.sp", name, line))
    assert problems == [f"Pair bench bias, {expected} in benches/pair.sp"]


def test_listed_source_missing_from_deck_fails(datasheet, decks):
    text = with_row(datasheet, "Pair bench bias", "Vda, Vdb", ["Vcd", "0 V", "drain capacitance drive"])
    assert bias_problems(text, decks) == ["Pair bench bias, row 'Vcd': no source Vcd in benches/pair.sp"]

    changed = with_source(decks, "benches/pair.sp", "Itail", None)
    assert bias_problems(datasheet, changed) == ["Pair bench bias, row 'Itail': no source Itail in benches/pair.sp"]


def test_source_in_control_block_does_not_count(datasheet, decks):
    changed = with_source(decks, "benches/pair.sp", "Itail", None)
    changed["benches/pair.sp"] = changed["benches/pair.sp"].replace(".control\n", ".control\nItail s vss 10u\n")
    assert bias_problems(datasheet, changed) == ["Pair bench bias, row 'Itail': no source Itail in benches/pair.sp"]


def test_unlisted_deck_source_is_ignored(datasheet, decks):
    changed = with_source(decks, "benches/pair.sp", "Vss", "Vss vss 0 0\nVprobe probe 0 dc 0 ac 1")
    assert bias_problems(datasheet, changed) == []


# Two mismatches, one in the table and one in the source, either way round
@pytest.mark.parametrize("table_row, table_value, size_key", [
    ("NMOS",       "1.05", "switch_dummy_pmos_w"),
    ("PMOS dummy", "1.05", "switch_nmos_w"),
])
def test_two_size_mismatches_are_both_named(table_row, table_value, size_key, datasheet, sizes):
    text = with_cell(datasheet, "Switch test cell sizes", table_row, "W (um)", table_value)
    problems = size_problems(text, dict(sizes, **{size_key: 9.99}))
    source_row = {"switch_dummy_pmos_w": "PMOS dummy", "switch_nmos_w": "NMOS"}[size_key]
    named = sorted(problem.split(",")[1].strip() for problem in problems)
    assert named == sorted([f"row '{table_row}'", f"row '{source_row}'"]), problems


@pytest.mark.parametrize("table_row, table_value, name, line, deck_row", [
    ("Itail",    "12 uA",       "Vdb",   "Vdb vdd db {vdd - 2.6}", "Vda, Vdb"),
    ("Vda, Vdb", "vdd - 2.6 V", "Itail", "Itail s vss 12u",        "Itail"),
])
def test_two_bias_mismatches_are_both_named(table_row, table_value, name, line, deck_row, datasheet, decks):
    text = with_cell(datasheet, "Pair bench bias", table_row, "Value", table_value)
    problems = bias_problems(text, with_source(decks, "benches/pair.sp", name, line))
    rows = [re.search(r"row '([^']*)'", problem).group(1) for problem in problems]
    assert set(rows) == {table_row, deck_row}, problems


# Ratio of the mirror bench
def test_mirror_bench_ratio_is_the_drawn_ratio(decks, sizes):
    assert ratio_problems(decks["benches/mirror.sp"], sizes) == []


@pytest.mark.parametrize("ratios", [("3", "4"), ("4", "3"), ("5", "3")])
def test_mirror_bench_ratio_mismatch_fails(ratios, decks, sizes):
    deck = decks["benches/mirror.sp"]
    line = "let error = abs(-i(Vout) - 4 * i(Vref)) / (4 * i(Vref))"
    assert deck.count(line) == 1
    deck = deck.replace(line, f"let error = abs(-i(Vout) - {ratios[0]} * i(Vref)) / ({ratios[1]} * i(Vref))")
    expected = [f"benches/mirror.sp: {ratio} * i(Vref), mirror_ratio 4" for ratio in ratios if ratio != "4"]
    assert ratio_problems(deck, sizes) == expected


def test_mirror_bench_without_ratio_fails(decks, sizes):
    deck = decks["benches/mirror.sp"].replace("* i(Vref)", "* i(Vout)")
    assert ratio_problems(deck, sizes) == ["benches/mirror.sp: no multiple of i(Vref)"]


# Numbers and deck lines
@pytest.mark.parametrize("text, value", [
    ("10u", 10e-6), ("1.65", 1.65), ("1m", 1e-3), ("1meg", 1e6), ("1MEG", 1e6), ("2k", 2e3), ("0.5p", 0.5e-12),
    ("100f", 100e-15), ("5n", 5e-9), ("1e-3", 1e-3), ("10uA", 10e-6), ("-2.5", -2.5), (".5", 0.5),
])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2.3", "u5", "", "1,5", "{vdd}"])
def test_garbled_spice_number_is_refused(text):
    with pytest.raises(ValueError):
        spice_number(text)


@pytest.mark.parametrize("specification, level", [
    ("10u", (10e-6, 0)),
    ("{vdd}", (0, 1)),
    ("{vdd - 2.5}", (-2.5, 1)),
    ("{ vdd+0.1m }", (1e-4, 1)),
    ("dc 1.65 ac 0", (1.65, 0)),
    ("dc {vdd} pwl(0 {vdd} 40n {vdd} 41n 0)", (0, 1)),
    ("DC 0     pwl(0 0     40n 0     41n {vdd})", (0, 0)),
    ("pulse({vdd} 0 180n 1n 1n 214.625n 390.625n)", (0, 1)),
    ("ac 1", (0, 0)),
])
def test_deck_levels(specification, level):
    found = deck_level(specification)
    assert found == pytest.approx(level, abs=1e-15)


@pytest.mark.parametrize("text, level", [
    ("10 uA", (10e-6, 0, "A")), ("1.65 V", (1.65, 0, "V")), ("0 V", (0, 0, "V")), ("1 mV", (1e-3, 0, "V")),
    ("vdd", (0, 1, "V")), ("vdd - 2.5 V", (-2.5, 1, "V")), ("vdd + 100 mV", (0.1, 1, "V")),
])
def test_table_levels(text, level):
    constant, coefficient, unit = table_level(text)
    assert (constant, coefficient) == pytest.approx(level[:2], abs=1e-15) and unit == level[2]


def test_deck_sources_skip_title_comments_and_control():
    deck = ("Vtitle line that names no source\n* Vcomment a 0 1\nVa a 0 1.5 $ inline\nIb b 0\n+ 3u\n"
            ".control\nVc c 0 2\n.endc\n.end\n")
    assert deck_sources(deck) == {"va": ("v", "1.5"), "ib": ("i", "3u")}


# ==================================================================
# Planted faults
# ==================================================================

@pytest.mark.parametrize("fault, title, rows", [
    ("pair_tail_doubled",    "Pair bench bias",          ["Itail"]),
    ("mirror_length_halved", "Mirror test cell devices", ["XM1 mirror reference", "XM2 mirror output",
                                                          "XM5 mirror-row dummies"]),
])
def test_planted_fault_fails_the_check(fault, title, rows, tmp_path):
    assert datasheet_problems(ROOT) == []

    copy = planted_copy(fault, tmp_path)
    problems = datasheet_problems(copy)
    assert problems, f"{fault} passed the datasheet check"
    named = [re.fullmatch(rf"{re.escape(title)}, row '([^']*)'.*", problem) for problem in problems]
    assert all(named), problems
    assert [match.group(1) for match in named] == rows
