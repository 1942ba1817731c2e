# ------------------------------------------------------------------------------
# datasheet.py   datasheet of lunagap from a sign-off run
# ------------------------------------------------------------------------------
"""Write doc/datasheet.rst and its plots from a `signoff run` folder.

    python3 -m lunagap.datasheet --run build/datasheet/run --leakage build/datasheet/leakage
                                 [--tables tables] [--out doc]
"""

import argparse
import csv
import dataclasses
import datetime
import json
import math
import os
import pathlib
import re
import statistics
import sys
import textwrap
import tomllib

from lunagap import model, netlist, plots
from lunagap.boxtc import NUMBER, SweepError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/lunagap.toml"
PENDING = "signoff/pending"
TRIM_SEARCH = "bench/trim_search.inc"
PINS = "bench/pins.inc"
LAYOUT_PICTURE = "doc/layout.png"

CORNERS = plots.CORNERS
TYPICAL = "tt"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
YIELD_COLUMNS = ("corner", "samples", "in_window_pct", "code_min", "code_median", "code_max",
                 "end_code_pct", "tc_mean_ppm", "tc_p997_ppm", "tc_worst_ppm")
NOISE_COLUMNS = ("corner", "frequency_hz", "model_nv_rthz", "transistor_nv_rthz")
CORNERS_COLUMNS = ("corner", "sample", "code", "vref_c32_v", "vref_27c_v", "error_mv",
                   "tc_ppm", "step_mv", "status")

# The model yield and corners records are not yet written again for the 7-bit
# string, so section 5 labels them as the 6-bit string's and refuses a record
# that holds a code beyond it.
EARLIER_STRING = "6-bit string"
EARLIER_TOP_CODE = 63

# parameter names of the datasheet, by row of the configuration
PARAMETERS = {
    "tc":                       "Temperature coefficient, box method",
    "tc_typical":               "Temperature coefficient at typical",
    "tc_stretch":               "Temperature coefficient at typical, stretch goal",
    "tc_bow":                   "Bow with R3 over bow with R3 shorted",
    "vref_trim":                "Vref at 27 C after trim, distance from the target",
    "psrr_1k":                  "Supply rejection at 1 kHz",
    "supply_current":           "Supply current",
    "phase_margin":             "Phase margin of the amplifier loop",
    "model_tc":                 "Temperature coefficient of the model",
    "model_agreement":          "Model against transistors, TC difference",
    "tc_mismatch":              "Temperature coefficient",
    "vref_trim_mismatch":       "Vref at 27 C after trim, distance from the target",
    "trim_step":                "Largest step between adjacent codes",
    "startup":                  "Settling within 1 % after the supply ramp",
    "startup_final":            "Regulated vref, distance from the target",
    "vce_max":                  "Largest VCE of any npn13G2",
    "noise_10k":                "Output noise density at 10 kHz",
    "noise_integrated":         "Output noise, 10 Hz to 100 kHz",
    "noise_integrated_stretch": "Output noise, 10 Hz to 100 kHz, stretch goal",
    "tc_two_point":             "Temperature coefficient after the two-point trim",
    "vref_trim_two_point":      "Vref at 27 C after the two-point trim, distance from the target",
    "model_two_point":          "Model against transistors, TC difference after the two-point trim",
    "two_point_bin":            "Fail bin of the two-point rule, 0 for a pass",
    "tc_two_point_mismatch":    "Temperature coefficient after the two-point trim",
    "noise_10k_r3max":          "Output noise density at 10 kHz, r3code 31",
    "noise_integrated_r3max":   "Output noise, 10 Hz to 100 kHz, r3code 31",
    "startup_r3max":            "Settling within 1 % of its own final value, r3code 31",
    "vce_max_r3max":            "Largest VCE of any npn13G2, r3code 31",
}
STATIC_ROWS = ("tc", "tc_typical", "tc_stretch", "tc_bow", "vref_trim", "psrr_1k",
               "supply_current", "phase_margin", "model_tc", "model_agreement",
               "tc_two_point", "vref_trim_two_point", "model_two_point", "two_point_bin")
SAMPLE_ROWS = ("tc_mismatch", "vref_trim_mismatch", "tc_two_point_mismatch")
STARTUP_ROWS = ("startup", "startup_final", "vce_max", "startup_r3max", "vce_max_r3max")
NOISE_ROWS = ("noise_10k", "noise_integrated", "noise_integrated_stretch", "noise_10k_r3max",
              "noise_integrated_r3max")
CONDITION_WORDS = {"temp": "{} C", "vdd": "{} V", "tramp": "{}s ramp"}
NOISE_POINT_HZ = 1e4


class DatasheetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

def parse_number(text, where):
    if NUMBER.fullmatch(text.strip()) is None:
        raise DatasheetError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} overflows a float")
    return value


def spice_value(text, where):
    try:
        return netlist.number(text)
    except netlist.NetlistError:
        raise DatasheetError(f"{where}: {text!r} is not a SPICE value") from None


def number(value, digits=4):
    if value is None:
        return ""
    if value == 0:
        return "0"
    text = f"{value:#.{digits}g}"
    if "e" in text:
        return f"{value:.{digits - 1}e}"
    return text.rstrip(".")


def frequency(hertz):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if hertz >= scale:
            return f"{hertz / scale:.4g} {unit}"
    return f"{hertz:.4g} Hz"


def integer(value, where):
    if not float(value).is_integer():
        raise DatasheetError(f"{where}: {value:g} is not a whole number")
    return f"{int(value)}"


# ------------------------------------------------------------------------------
# Figures of the run (spec/values.csv)
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Value:
    row: str
    where: str
    corner: str
    sample: int | None
    condition: tuple
    value: float
    unit: str
    netlist: str

    @property
    def folder(self):
        return self.where.replace(" ", "_").replace("=", "_")

    @property
    def ramp_s(self):
        ramp = dict(self.condition).get("tramp")
        return None if ramp is None else spice_value(ramp, f"{self.row} at {self.where}")


def parse_where(where, place):
    tokens = where.split()
    if not tokens:
        raise DatasheetError(f"{place}: empty where")
    corner, rest, sample = tokens[0], tokens[1:], None
    if rest[:1] == ["sample"]:
        if len(rest) < 2 or not rest[1].isdigit():
            raise DatasheetError(f"{place}: {where!r} names no sample number")
        sample, rest = int(rest[1]), rest[2:]
    condition = []
    for token in rest:
        key, equals, setting = token.partition("=")
        if not equals or not key or not setting:
            raise DatasheetError(f"{place}: {token!r} in {where!r} is not NAME=VALUE")
        condition.append((key, setting))
    return corner, sample, tuple(condition)


def read_values(path):
    path = pathlib.Path(path)
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            lines = list(csv.reader(handle))
    except FileNotFoundError:
        raise DatasheetError(f"{path}: values file not found") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{path}: cannot read values file ({error})") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: expected the header {','.join(VALUES_HEADER)}")

    values = {}
    seen = set()
    for line_number, line in enumerate(lines[1:], 2):
        place = f"{path}:{line_number}"
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{place}: expected {len(VALUES_HEADER)} fields, found {len(line)}")
        row, where, text, unit, netlist = (field.strip() for field in line)
        if not row or not unit or not netlist:
            raise DatasheetError(f"{place}: empty row, unit or netlist")
        if (row, where) in seen:
            raise DatasheetError(f"{place}: {row} at {where} appears twice")
        seen.add((row, where))
        corner, sample, condition = parse_where(where, place)
        value = Value(row, where, corner, sample, condition, parse_number(text, place), unit, netlist)
        if values.get(row) and values[row][0].unit != unit:
            raise DatasheetError(f"{place}: {row} in {unit}, earlier lines in {values[row][0].unit}")
        values.setdefault(row, []).append(value)
    return values


def require(values, row, source="values.csv"):
    if not values.get(row):
        raise DatasheetError(f"{source}: no figure of row {row}")
    return values[row]


@dataclasses.dataclass(frozen=True)
class Line:
    condition: tuple
    least: float
    typical: float
    greatest: float
    corners: tuple


def over_corners(entries):
    """Min, typical (tt) and max of the nominal figures, one line per condition."""
    groups = {}
    for entry in entries:
        if entry.sample is None:
            groups.setdefault(entry.condition, {})[entry.corner] = entry.value
    if not groups:
        raise DatasheetError(f"{entries[0].row}: no figure without mismatch")
    lines = []
    for condition, figures in groups.items():
        if TYPICAL not in figures:
            place = condition_text(condition) or "the corner"
            raise DatasheetError(f"{entries[0].row}: no {TYPICAL} figure at {place}")
        spread = len(figures) > 1
        lines.append(Line(condition,
                          min(figures.values()) if spread else None,
                          figures[TYPICAL],
                          max(figures.values()) if spread else None,
                          tuple(figures)))
    return lines


@dataclasses.dataclass(frozen=True)
class Samples:
    count: int
    least: float
    mean: float
    greatest: float
    corners: tuple


def over_samples(entries):
    drawn = [entry for entry in entries if entry.sample is not None]
    if not drawn:
        return None
    numbers = [entry.value for entry in drawn]
    return Samples(len(drawn), min(numbers), statistics.fmean(numbers), max(numbers),
                   tuple(dict.fromkeys(entry.corner for entry in drawn)))


def greatest(entries):
    """The nominal figure with the largest value, the first one on a tie."""
    nominal = [entry for entry in entries if entry.sample is None]
    if not nominal:
        raise DatasheetError(f"{entries[0].row}: no figure without mismatch")
    return max(nominal, key=lambda entry: entry.value)


def condition_text(condition):
    words = []
    for key, setting in condition:
        if key == "tramp":
            setting = re.sub(r"^([\d.]+)([a-z]*?)s?$", r"\1 \2", setting)
        words.append(CONDITION_WORDS.get(key, key + " {}").format(setting))
    if words and "vdd" not in dict(condition):
        words.append("corner supply")
    return ", ".join(words)


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Run:
    path: pathlib.Path
    name: str
    version: str
    verdict: str
    written: str
    kind: str
    values: dict
    unmet: tuple


def netlist_kind(folder):
    """The drawn core is simulated from its extraction when signoff kept no schematic of it."""
    netlists = pathlib.Path(folder) / "netlists"
    if (netlists / "lunagap_core.spice").is_file():
        return "extracted core"
    if (netlists / "lunagap_core.schematic.spice").is_file():
        return "schematic"
    raise DatasheetError(f"{netlists}: no netlist of lunagap_core, so the run is not a lunagap run")


def read_run(path):
    path = pathlib.Path(path)
    report_path = path / "report.json"
    try:
        report = json.loads(report_path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise DatasheetError(f"{report_path}: not found, so {path} is not a signoff run folder") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{report_path}: cannot read the report ({error})") from None
    if not isinstance(report, dict) or not all(isinstance(report.get(key), str)
                                               for key in ("name", "version", "verdict")):
        raise DatasheetError(f"{report_path}: no name, version or verdict")
    checks = report.get("checks", {})
    unmet = tuple(name for name, check in checks.items()
                  if isinstance(check, dict) and check.get("status") in ("fail", "error", "open"))
    written = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    return Run(path, report["name"], report["version"], report["verdict"],
               written.strftime("%Y-%m-%d %H:%M UTC"), netlist_kind(path),
               read_values(path / "spec" / "values.csv"), unmet)


def case_text(entry):
    return ", ".join(filter(None, (entry.corner, condition_text(entry.condition))))


def worst_startup(run):
    return greatest(require(run.values, "startup"))


def read_printed(log, name):
    """A figure that a deck prints as 'name = number', exactly once."""
    log = pathlib.Path(log)
    try:
        text = log.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise DatasheetError(f"{log}: run log not found") from None
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{log}: {name} printed {len(found)} times, expected once")
    return parse_number(found[0], f"{log}: {name}")


def per_corner(folder, suffix, name):
    return {corner: read_printed(pathlib.Path(folder) / f"{corner}{suffix}" / "run.log", name)
            for corner in CORNERS}


# ------------------------------------------------------------------------------
# Project files and records
# ------------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: configuration not found") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read the configuration ({error})") from None


def read_config(path, root=ROOT):
    """Rows and corners of a configuration and the files it includes."""
    config = read_toml(root / path)
    specs, corners = {}, []
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = read_config(name, root)
        specs.update(inner["spec"])
        corners += inner["corner"]
    specs.update({spec["name"]: spec for spec in config.get("spec", [])})
    corners += config.get("corner", [])
    return {"path": path, "spec": specs, "corner": corners}


def placed_rows():
    return STATIC_ROWS + SAMPLE_ROWS + STARTUP_ROWS + NOISE_ROWS + ("trim_step",)


def check_placed(config):
    """Every row of the configuration has its place in the datasheet."""
    missing = sorted(set(config["spec"]) - set(placed_rows()))
    if missing:
        raise DatasheetError(f"{config['path']}: rows with no place in the datasheet: "
                             f"{', '.join(missing)}")


def spec_row(config, row):
    if row not in config["spec"]:
        raise DatasheetError(f"{config['path']}: no row {row}")
    return config["spec"][row]


def limit_text(spec):
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "max" in spec:
        text = f"at most {spec['max']:g}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}"
    else:
        text = "none"
    return text + " (stretch)" * bool(spec.get("stretch"))


def read_target(root):
    try:
        return f"{model.datasheet_target(root):.4f}"
    except model.ModelError as error:
        raise DatasheetError(str(error)) from None


def read_load(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DatasheetError(f"{path}: not found") from None
    found = re.findall(r"^cload\s+vref\s+\S+\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise DatasheetError(f"{path}: the vref load capacitor found {len(found)} times, expected once")
    return spice_value(found[0], f"{path}: cload")


def read_pending(path):
    path = pathlib.Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: open list not found") from None
    items = []
    for line_number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{line_number}: an item without a reason")
        items.append((parts[0], parts[1].strip()))
    return items


@dataclasses.dataclass
class Record:
    path: pathlib.Path
    comment: str
    rows: list


def read_record(path, columns, until_blank=False):
    """A whitespace table with '#' comments, whose first comment names its command."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: record not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read the record ({error})") from None

    comments = [line.lstrip("#").strip() for line in lines if line.startswith("#")]
    if not comments or not comments[0]:
        raise DatasheetError(f"{path}: no first comment naming the command that wrote it")
    body = [(index, line) for index, line in enumerate(lines, 1) if not line.startswith("#")]
    while body and not body[0][1].strip():
        body.pop(0)
    if not body or tuple(body[0][1].split()) != columns:
        raise DatasheetError(f"{path}: expected the header {' '.join(columns)}")

    rows = []
    for line_number, line in body[1:]:
        if not line.strip():
            if until_blank:
                break
            continue
        # the last column may hold words, as the status of a corners record does
        fields = line.split(None, len(columns) - 1)
        if len(fields) != len(columns):
            raise DatasheetError(f"{path}:{line_number}: expected {len(columns)} columns, "
                                 f"found {len(fields)}")
        row = {}
        for column, field in zip(columns, fields):
            words = column in ("corner", "sample", "status")
            row[column] = field if words else parse_number(field, f"{path}:{line_number}: {column}")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: no rows after the header")
    return Record(path, comments[0], rows)


def by_corner(record):
    rows = {}
    for row in record.rows:
        if row["corner"] in rows:
            raise DatasheetError(f"{record.path}: corner {row['corner']} appears twice")
        rows[row["corner"]] = row
    missing = [corner for corner in CORNERS if corner not in rows]
    if missing:
        raise DatasheetError(f"{record.path}: no row for {', '.join(missing)}")
    return rows


def worst_sample_steps(record):
    """Largest step of any mismatch sample at each corner of a make corners record."""
    worst = {}
    for row in record.rows:
        if row["sample"] == "nominal":
            continue
        if row["status"] != "ok":
            raise DatasheetError(f"{record.path}: {row['corner']} sample {row['sample']} "
                                 f"did not run ({row['status']})")
        worst[row["corner"]] = max(worst.get(row["corner"], -math.inf), row["step_mv"])
    missing = [corner for corner in CORNERS if corner not in worst]
    if missing:
        raise DatasheetError(f"{record.path}: no samples at {', '.join(missing)}")
    return worst


@dataclasses.dataclass(frozen=True)
class NoiseComparison:
    lowest_hz: float
    highest_hz: float
    model_10k: float
    transistor_10k: float
    difference_pct: float
    difference_hz: float


def compare_noise(record):
    """Model against .noise per corner: the 10 kHz point and the largest difference."""
    spectra = {}
    for row in record.rows:
        if row["transistor_nv_rthz"] <= 0 or row["model_nv_rthz"] <= 0:
            raise DatasheetError(f"{record.path}: a density that is not positive at "
                                 f"{row['corner']}, {row['frequency_hz']:g} Hz")
        spectra.setdefault(row["corner"], []).append(row)
    missing = [corner for corner in CORNERS if corner not in spectra]
    if missing:
        raise DatasheetError(f"{record.path}: no rows for {', '.join(missing)}")

    comparison = {}
    for corner in CORNERS:
        rows = spectra[corner]
        point = [row for row in rows if abs(row["frequency_hz"] / NOISE_POINT_HZ - 1) < 1e-6]
        if len(point) != 1:
            raise DatasheetError(f"{record.path}: {len(point)} rows at {NOISE_POINT_HZ:g} Hz "
                                 f"for {corner}, expected one")
        differences = [(100 * (row["model_nv_rthz"] / row["transistor_nv_rthz"] - 1),
                        row["frequency_hz"]) for row in rows]
        worst = max(differences, key=lambda pair: abs(pair[0]))
        frequencies = [row["frequency_hz"] for row in rows]
        comparison[corner] = NoiseComparison(min(frequencies), max(frequencies),
                                             point[0]["model_nv_rthz"],
                                             point[0]["transistor_nv_rthz"], *worst)
    return comparison


def check_earlier_string(record, column):
    """Refuse a record with a code beyond the string that section 5 names it by."""
    top = max(row[column] for row in record.rows)
    if top > EARLIER_TOP_CODE:
        raise DatasheetError(f"{record.path}: code {top:g} lies above {EARLIER_TOP_CODE}, so the "
                             f"record is not of the {EARLIER_STRING} that the datasheet names")


def record_kind(record):
    """Whether a record's first line says that it ran on the schematic or the extracted core."""
    if re.search(r"\bschematic\b", record.comment):
        return "schematic"
    if re.search(r"\bextracted\b", record.comment):
        return "extracted core"
    raise DatasheetError(f"{record.path}: the first line does not say schematic or extracted")


# ------------------------------------------------------------------------------
# Inputs of the datasheet
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Inputs:
    run: Run
    leakage: pathlib.Path
    leakage_kind: str
    tables: pathlib.Path
    config: dict
    output_mohm: dict
    codes: dict
    vref_code64: dict
    range_mv: dict
    target: str
    load_f: float
    pending: list
    model_yield: Record
    model_noise: Record
    corners: Record
    startup_case: Value
    curves: dict


def lowest_rejection(curves):
    """Corner, rejection in dB and frequency of the lowest point of the PSRR curves."""
    lowest = None
    for corner, (hertz, rejection) in curves.items():
        if len(rejection) == 0:
            raise DatasheetError(f"the {corner} PSRR curve is empty")
        index = min(range(len(rejection)), key=lambda point: rejection[point])
        if lowest is None or rejection[index] < lowest[1]:
            lowest = (corner, float(rejection[index]), float(hertz[index]))
    if lowest is None:
        raise DatasheetError("no PSRR curve")
    return lowest


def gather(run_folder, leakage_folder, tables, config=CONFIG, root=ROOT):
    """Read and check every input, so that nothing is written from a partial set."""
    run = read_run(run_folder)
    config = read_config(config, root)
    check_placed(config)
    for row in placed_rows():
        spec_row(config, row)
        require(run.values, row, f"{run.path / 'spec' / 'values.csv'}")
    for row in SAMPLE_ROWS:
        if over_samples(run.values[row]) is None:
            raise DatasheetError(f"{run.path / 'spec' / 'values.csv'}: no mismatch sample of {row}")

    leakage = pathlib.Path(leakage_folder)
    tables = pathlib.Path(tables)
    spec = run.path / "spec"
    startup_case = worst_startup(run)
    inputs = Inputs(
        run=run,
        leakage=leakage,
        leakage_kind=netlist_kind(leakage),
        tables=tables,
        config=config,
        output_mohm=per_corner(leakage / "spec" / "leakage", "", "rout_mohm"),
        codes=per_corner(spec / "tc", "", "code"),
        vref_code64=per_corner(spec / "trim", "_temp_27", "vref_code64_v"),
        range_mv=per_corner(spec / "trim", "_temp_27", "range_mv"),
        target=read_target(root),
        load_f=read_load(root / PINS),
        pending=read_pending(root / PENDING),
        model_yield=read_record(tables / "model_yield.txt", YIELD_COLUMNS),
        model_noise=read_record(tables / "model_noise.txt", NOISE_COLUMNS),
        corners=read_record(tables / "corners.txt", CORNERS_COLUMNS, until_blank=True),
        startup_case=startup_case,
        curves=plots.load_curves(run.path, startup_case.folder),
    )
    by_corner(inputs.model_yield)
    check_earlier_string(inputs.model_yield, "code_max")
    worst_sample_steps(inputs.corners)
    check_earlier_string(inputs.corners, "code")
    record_kind(inputs.corners)
    compare_noise(inputs.model_noise)
    for corner, (codes, _) in inputs.curves["trim"].items():
        if list(codes) != list(range(len(codes))):
            raise DatasheetError(f"{spec / 'trim'}: the {corner} curve does not run through "
                                 f"every code from 0 in steps of one")
    return inputs


# ------------------------------------------------------------------------------
# reStructuredText
# ------------------------------------------------------------------------------

def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", str(text))
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def shown(path, root=ROOT):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(root))
    except ValueError:
        return str(path)


def heading(title, rule="-"):
    return ["", title, rule * len(title), ""]


def list_table(header, rows, widths=None, title=None):
    directive = f".. list-table:: {title}" if title else ".. list-table::"
    lines = [directive, "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            cell = str(cell)
            # a cell of punctuation alone, such as %, would read as a transition
            if re.fullmatch(r"[^\w\s]+", cell):
                cell = "\\" + cell
            lines.append(("   * - " if index == 0 else "     - ") + cell)
    return [line.rstrip() for line in lines] + [""]


def image(path, out, text):
    return [f".. image:: {os.path.relpath(path, out)}", f"   :alt: {text}", ""]


def paragraph(text):
    return textwrap.wrap(text, 100, break_long_words=False, break_on_hyphens=False) + [""]


def run_source(inputs, spec):
    # The model bench's figures, and any model figure that another bench
    # prints beside the transistors' (two_point.model_tc_error_ppm), are the
    # model's.
    bench, quantity = spec["figure"].split(".", 1)
    kind = "model" if bench == "model" or quantity.startswith("model_") else inputs.run.kind
    return f"signoff run, {kind}"


def parameter(row):
    return f"{PARAMETERS[row]} (``{row}``)"


def corner_lines(inputs, rows, digits=4):
    table = []
    for row in rows:
        spec = spec_row(inputs.config, row)
        for line in over_corners(inputs.run.values[row]):
            conditions = condition_text(line.condition)
            if line.corners == (TYPICAL,):
                conditions = ", ".join(filter(None, (conditions, f"{TYPICAL} only")))
            table.append([parameter(row), conditions, number(line.least, digits),
                          number(line.typical, digits), number(line.greatest, digits),
                          limit_text(spec), escape(inputs.run.values[row][0].unit),
                          run_source(inputs, spec)])
    return list_table(["Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "Source"],
                      table, widths=[28, 16, 8, 8, 8, 12, 8, 12])


def header(inputs):
    run = inputs.run
    title = f"{run.name} datasheet"
    verdict = escape(run.verdict)
    if run.unmet:
        verdict += f" (checks not passed: {', '.join(run.unmet)})"
    return [title, "=" * len(title), ""] + paragraph(
        f"This datasheet is generated by ``make datasheet`` and must not be edited by hand. "
        f"Its figures come from the sign-off run in {shown(run.path)} (``signoff run`` of "
        f"{run.name}, signoff {escape(run.version)}, verdict {verdict}, report written "
        f"{run.written}), from the leakage run in {shown(inputs.leakage)} and from the records "
        f"in {shown(inputs.tables)}. Each table names the run behind its figures.")


def description(inputs, out, root=ROOT):
    lines = heading("1. Description")
    lines += paragraph(
        "lunagap is a curvature-compensated bandgap voltage reference hard block for IHP SG13G2, "
        "trimmed once at 27 C by a 7-bit code. A PTAT core sets I = VT ln 8 / R1 in two "
        "diode-connected npn13G2 branches (Q1 of one unit, Q2 of eight units with R1 in its "
        "emitter). A two-stage Miller error amplifier holds the two collectors at the same "
        "voltage through a cascoded sg13_hv PMOS mirror. The mirror copies 4 I into the output "
        "branch, where the current flows down a 128-tap rppd string into the collector of Q3, "
        "whose base is fed through R3, a tapped string of 31 rppd segments of 20 kohm whose "
        "tap is chosen by the r3code pins (100 kohm at the default code 5). Because beta falls with temperature, the drop across R3 "
        "grows faster than T and cancels the bow of VBE3.")
    lines += ["::", "", "    Vref(T) = VBE3(T) + 4 (R2(code) / R1) VT ln 8 + R3 IC3 / beta(T)", ""]
    lines += paragraph(
        "The compensation follows the exponential curvature compensation of \"SiGe BiCMOS "
        "Precision Voltage References for Extreme Temperature Range Electronics\" (Najafizadeh, "
        "Zhu, Krithivasan, Cressler et al.), Section III. A selector of sg13_hv pass gates "
        "connects one tap to a two-section rhigh and cap_cmim low-pass filter, which drives the "
        "pin. The selector carries no DC current, so its on-resistance adds no error. The block "
        "diagram is shown below.")
    lines += ["::", ""] + ["    " + line if line else "" for line in DIAGRAM.splitlines()] + [""]
    lines += paragraph(
        "The core (Q1, Q2, Q3, R1, the string, R3 and the mirror, cell lunagap_core) is drawn in "
        "the layout shown below (``make layout-png``). The amplifier, start-up, selector and "
        "filter stay schematic.")
    picture = root / LAYOUT_PICTURE
    if not picture.is_file():
        raise DatasheetError(f"{picture}: layout picture not found (make layout-png)")
    return lines + image(picture, out, "layout of lunagap_core")


DIAGRAM = """\
vdd ─┬──────────────────┬──────────────────────────────────────┐
     │                  │  cascoded PMOS mirror (pgate, pcas)  │
  start-up ─> pgate <─ amplifier (+ c2, - c1)    x1     x1    x4
  (senses top)                                   │      │     │
                                                 c1     c2    top ── tap126 ... tap0 ── R2a
                                                 │      │                                │
                                                 Q1     Q2 (8 units)                     X ── R3 taps ── r3 selector (r3code[4:0]) ── base of Q3
                                                 │      R1                               Q3 (4 units)
                                                vss    vss                              vss

  tap0 ... top ── trim selector (code[6:0]) ── rhigh ──┬── rhigh ──┬── vref
                                                cap_cmim ┴  cap_cmim ┴── vss"""


CODE_VALID = "at its final level from the start of the supply ramp (section 6)"


def pins():
    lines = heading("2. Pins")
    lines += paragraph("The block has the following pins.")
    return lines + list_table(["Pin", "Direction", "Description"], [
        ["vdd", "supply", "positive supply"],
        ["vss", "ground", "ground and substrate"],
        ["vref", "output", "filtered reference, unbuffered"],
        ["code[6:0]", "input", f"trim code, static CMOS levels on vdd, {CODE_VALID}, code 0 gives "
         "the lowest Vref"],
        ["r3code[4:0]", "input", f"curvature code, static CMOS levels on vdd, {CODE_VALID}, R3 of "
         "20 kohm a code; tie to 5 (00101) for the one-point trim"],
    ], widths=[15, 15, 70])


def operating_conditions(inputs):
    corners = inputs.config["corner"]
    if not corners:
        raise DatasheetError(f"{inputs.config['path']}: no corners")
    supplies = [corner["vdd"] for corner in corners]
    temps = [corner["temp"] for corner in corners]
    lines = heading("3. Operating conditions")
    lines += paragraph(
        "The block must be operated within the following conditions. Supply and temperature span "
        "the corners of the sign-off configuration, and the load is the one that every testbench "
        "places on the pin.")
    lines += list_table(["Parameter", "Min", "Max", "Unit"], [
        ["Supply voltage (vdd)", f"{min(supplies):.1f}", f"{max(supplies):.1f}", "V"],
        ["Temperature", f"{min(temps):g}", f"{max(temps):g}", "C"],
        ["Load capacitance on vref", "", f"{inputs.load_f * 1e12:g}", "pF"],
        ["DC load current on vref", "", "0", "A"],
    ], widths=[40, 20, 20, 20])
    lines += paragraph(
        "The vref pin is driven through the filter resistors without a buffer, so it takes no DC "
        "load. Its DC output resistance at the trimmed code is given below, from the vref shift "
        "under a DC current drawn at the pin (``signoff sim bench/corners.toml leakage``, "
        f"{inputs.leakage_kind}). A leakage current at the pin moves vref by its product with "
        "this resistance.")
    return lines + list_table(["Parameter"] + list(CORNERS) + ["Unit", "Source"], [
        ["DC output resistance of vref"] + [number(inputs.output_mohm[corner]) for corner in CORNERS]
        + ["Mohm", f"signoff sim leakage, {inputs.leakage_kind}"],
    ], widths=[28, 12, 12, 12, 12, 24])


def corner_table(inputs):
    table = []
    for corner in inputs.config["corner"]:
        table.append([corner["name"], corner["process"], f"{corner['vdd']:.1f}", f"{corner['temp']:g}"]
                     + [corner.get(part, "typ") for part in ("res", "cap", "hbt")])
    return list_table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors",
                       "Capacitors", "HBT"], table)


def electrical(inputs, out):
    run = inputs.run
    lines = heading("4. Electrical characteristics")
    lines += paragraph(
        f"The figures come from the sign-off run at the corners below. {TYPICAL} is the typical "
        f"corner, and slow_cold and fast_hot are the extremes.")
    lines += corner_table(inputs)
    netlists = {entry.netlist for entries in run.values.values() for entry in entries}
    if run.kind == "extracted core" and netlists & {"schematic", "configured"}:
        lines += paragraph(
            "The run's values file marks every figure \"schematic\", as signoff does for every row "
            "of a configuration of kind models that holds schematic blocks, but its testbenches "
            "simulate the extracted lunagap_core with the other blocks as schematics, so these "
            "figures are given as extracted core.")
    lines += paragraph(
        f"Min and max are taken over the corners at each condition, and Typ is the {TYPICAL} "
        f"figure. A row that the specification names at typical alone has no min or max. The "
        f"static characteristics are the following.")
    lines += corner_lines(inputs, STATIC_ROWS)
    lines += paragraph("Vref over temperature after the 27 C trim is shown below.")
    lines += image(out / "vref_temperature.png", out, "Vref against temperature")
    corner, rejection, hertz = lowest_rejection(inputs.curves["psrr"])
    lines += paragraph(
        f"Supply rejection against frequency at the trimmed code is shown below. The row is "
        f"judged at 1 kHz only, and over the whole curve the rejection is lowest at {corner}, "
        f"{rejection:.1f} dB at {frequency(hertz)}.")
    lines += image(out / "psrr.png", out, "PSRR against frequency")

    table = []
    for row in SAMPLE_ROWS:
        spec = spec_row(inputs.config, row)
        drawn = over_samples(run.values[row])
        table.append([parameter(row), f"{drawn.count} at {', '.join(drawn.corners)}",
                      number(drawn.least), number(drawn.mean), number(drawn.greatest),
                      limit_text(spec), escape(run.values[row][0].unit), run_source(inputs, spec)])
    lines += paragraph(
        "The mismatch rows are judged on every sample of a fixed-seed mismatch run. Their spread "
        "is given below.")
    return lines + list_table(["Parameter", "Samples", "Min", "Mean", "Max", "Limit", "Unit",
                               "Source"], table, widths=[28, 12, 8, 8, 8, 12, 8, 16])


def trim(inputs, out):
    run = inputs.run
    spec = spec_row(inputs.config, "trim_step")
    steps = run.values["trim_step"]
    nominal = over_corners(steps)
    if len(nominal) != 1:
        raise DatasheetError("trim_step: expected one condition, found "
                             f"{', '.join(condition_text(line.condition) for line in nominal)}")
    worst = greatest(steps)
    codes = inputs.curves["trim"][TYPICAL][0]
    tc_source = f"signoff run, tc bench, {run.kind}"
    trim_source = f"signoff run, trim bench, {run.kind}"

    lines = heading("5. Trim")
    lines += paragraph(
        f"The code pins select one tap of the output string, from code {int(codes[0])} to code "
        f"{int(codes[-1])} (trim bench, signoff run). Each part is trimmed once at 27 C to the code "
        f"whose vref lies nearest the datasheet target of {inputs.target} V (``.param vref_target`` "
        f"of the trim search, {TRIM_SEARCH}). The trimmed code and the range of each corner are "
        f"given below.")
    lines += list_table(["Parameter"] + list(CORNERS) + ["Unit", "Source"], [
        ["Trimmed code"] + [integer(inputs.codes[corner], f"{corner} code") for corner in CORNERS]
        + ["", tc_source],
        ["Vref at code 64, untrimmed"] + [number(inputs.vref_code64[corner], 5) for corner in CORNERS]
        + ["V", trim_source],
        [f"Range from code {int(codes[0])} to {int(codes[-1])}"]
        + [number(inputs.range_mv[corner]) for corner in CORNERS] + ["mV", trim_source],
    ], widths=[28, 12, 12, 12, 8, 28])

    drawn = over_samples(steps)
    if drawn is not None:
        sample_row = [f"{PARAMETERS['trim_step']}, worst of {drawn.count} mismatch samples", "",
                      number(drawn.greatest), limit_text(spec), escape(worst.unit),
                      run_source(inputs, spec)]
    else:
        sample_row = earlier_step_row(inputs.corners, spec, worst.unit)
    lines += paragraph(
        f"The step grows with temperature, so it is judged at 27 C at every corner. Typ is the "
        f"{TYPICAL} figure and Worst the largest over the corners or the samples.")
    if drawn is None:
        lines += earlier_step_text(inputs.corners)
    lines += list_table(["Parameter", "Typ", "Worst", "Limit", "Unit", "Source"], [
        [parameter("trim_step") + ", " + condition_text(nominal[0].condition),
         number(nominal[0].typical), f"{number(worst.value)} ({worst.corner})", limit_text(spec),
         escape(worst.unit), run_source(inputs, spec)],
        sample_row,
    ], widths=[36, 10, 16, 12, 8, 18])
    lines += paragraph("Vref against code at 27 C is shown below with the datasheet target.")
    lines += image(out / "trim_codes.png", out, "Vref against trim code")

    return lines + model_yield_table(inputs.model_yield)


def earlier_step_text(record):
    return paragraph(
        f"The sign-off run holds no mismatch sample of the step, so the worst sample comes from "
        f"the record {shown(record.path)}, whose first line reads \"{escape(record.comment)}\". "
        f"That record was written on the {EARLIER_STRING} (codes 0 to {EARLIER_TOP_CODE}) with the "
        f"earlier amplifier, and make corners has not yet been run on the 7-bit string "
        f"(section 8).")


def earlier_step_row(record, spec, unit):
    worst_steps = worst_sample_steps(record)
    corner = max(worst_steps, key=worst_steps.get)
    count = sum(1 for row in record.rows if row["sample"] != "nominal")
    return [f"{PARAMETERS['trim_step']}, worst of {count} mismatch samples of the {EARLIER_STRING}",
            "", f"{number(worst_steps[corner])} ({corner})", limit_text(spec), escape(unit),
            f"{shown(record.path)}, {EARLIER_STRING}, {record_kind(record)}"]


def model_yield_table(record):
    rows = by_corner(record)
    lines = paragraph(
        f"The model's trim yield over its mismatch samples is given below for the {EARLIER_STRING} "
        f"(codes 0 to {EARLIER_TOP_CODE}) with the earlier amplifier ({shown(record.path)}, "
        f"model). "
        f"Its codes and yield do not describe the 7-bit string above, and the open list holds the "
        f"record until make model is run on that string (section 8). The first line of the record "
        f"reads \"{escape(record.comment)}\".")
    table = []
    for corner in CORNERS:
        row = rows[corner]
        place = f"{record.path}: {corner}"
        table.append([corner, integer(row["samples"], place), f"{row['in_window_pct']:g}",
                      integer(row["code_min"], place), f"{row['code_median']:g}",
                      integer(row["code_max"], place)]
                     + [f"{row[column]:g}" for column in YIELD_COLUMNS[6:]])
    return lines + list_table(["Corner", "Samples", "In window (%)", "Code min", "Code median",
                               "Code max", "At an end code (%)", "TC mean (ppm/C)",
                               "TC 99.7 % (ppm/C)", "TC worst (ppm/C)"], table,
                              title=f"Model trim yield of the {EARLIER_STRING}")


def startup_conditions():
    return paragraph(
        "At power-up every node starts at 0 V and the supply ramps up at the conditions given. "
        "Settling is counted from the end of the ramp until vref stays within 1 % of its regulated "
        "DC value at the trimmed code, at the same corner and temperature. The figures hold with "
        "code[6:0] and r3code[4:0] at their final levels from the start of the supply ramp (tied "
        "off, or driven from vdd), and a code applied later starts the settling through the filter "
        "again from that moment. The start-up figures are the following.")


def startup(inputs, out):
    case = inputs.startup_case
    lines = heading("6. Start-up") + startup_conditions()
    lines += corner_lines(inputs, STARTUP_ROWS)
    lines += paragraph(
        f"The slowest case, {case.corner} at {condition_text(case.condition)}, is shown below with "
        f"the 1 % band around the regulated value (signoff run, {inputs.run.kind}).")
    return lines + image(out / "startup.png", out, "vref against time after the supply ramp")


def noise(inputs, out):
    lines = heading("7. Noise")
    lines += paragraph("The output noise figures of the .noise testbench at the trimmed code are "
                       "the following.")
    lines += corner_lines(inputs, NOISE_ROWS)
    lines += paragraph("The output noise spectrum at the three corners is shown below.")
    lines += image(out / "noise_spectrum.png", out, "output noise density against frequency")
    record = inputs.model_noise
    lines += paragraph(
        f"The model's noise density is compared with .noise on the transistors below "
        f"({shown(record.path)}, model against transistors). The first line of the record reads "
        f"\"{escape(record.comment)}\". The difference is that of the model from .noise, largest "
        f"over the frequencies of the record.")
    table = []
    for corner, compared in compare_noise(record).items():
        table.append([corner, f"{frequency(compared.lowest_hz)} to {frequency(compared.highest_hz)}",
                      number(compared.model_10k), number(compared.transistor_10k),
                      f"{compared.difference_pct:+.1f} at {frequency(compared.difference_hz)}"])
    return lines + list_table(["Corner", "Frequencies", "Model at 10 kHz (nV/rtHz)",
                               ".noise at 10 kHz (nV/rtHz)", "Largest difference (%)"], table)


def open_items(inputs):
    lines = heading("8. Open items")
    lines += paragraph(
        f"What is not yet met stands in the open list ({PENDING}). Its rows at the time of "
        f"generation are quoted below as they stand.")
    return lines + list_table(["Item", "Reason"],
                              [[f"``{key}``", escape(reason)] for key, reason in inputs.pending],
                              widths=[25, 75])


def render(inputs, out):
    out = pathlib.Path(out)
    lines = header(inputs)
    lines += description(inputs, out)
    lines += pins()
    lines += operating_conditions(inputs)
    lines += electrical(inputs, out)
    lines += trim(inputs, out)
    lines += startup(inputs, out)
    lines += noise(inputs, out)
    lines += open_items(inputs)
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="folder of a signoff run of lunagap")
    parser.add_argument("--leakage", required=True, help="folder of the leakage signoff sim")
    parser.add_argument("--tables", default="tables", help="folder of the model and corners records")
    parser.add_argument("--config", default=CONFIG, help="configuration that holds the limits")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)

    out = pathlib.Path(arguments.out)
    try:
        inputs = gather(arguments.run, arguments.leakage, arguments.tables, arguments.config)
        text = render(inputs, out)
        try:
            plots.pyplot()
        except ImportError:
            raise DatasheetError("matplotlib is not installed "
                                 "(python3 -m pip install matplotlib)") from None
        out.mkdir(parents=True, exist_ok=True)
        case = inputs.startup_case
        written = plots.draw(inputs.curves, f"signoff run, {inputs.run.kind}", out,
                             case_text(case), float(inputs.target), case.ramp_s)
    except (DatasheetError, SweepError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1

    target = out / "datasheet.rst"
    target.write_text(text, encoding="utf-8")
    for path in written + [target]:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
