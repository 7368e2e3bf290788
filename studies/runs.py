import csv
import datetime
import json
import re
import resource
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LISTS = ("corner", "bench", "spec", "goal")

# report statuses in the words of signoff sim's row lines
REPORT_STATUS = {"pass": "met", "fail": "missed", "error": "not measured"}


class StudyError(Exception):
    pass


# configuration

def read_toml(path):
    try:
        with open(ROOT / path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}")


def includes(data):
    include = data.get("include", [])
    return [include] if isinstance(include, str) else list(include)


def load_configuration(path):
    # included files come first and add up, as in signoff; their paths are the root's
    data = read_toml(path)
    merged = {key: [] for key in LISTS}
    for include in includes(data):
        inner = load_configuration(include)
        for key in LISTS:
            merged[key] += inner[key]
    for key in LISTS:
        merged[key] += data.get(key, [])
    return merged


def bench_of(row):
    return row["figure"].split(".", 1)[0]


def corner_names(configuration):
    return [corner["name"] for corner in configuration["corner"]]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "max" in row:
        return f"at most {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return "no bound"


def margin(row, value):
    # distance from the limit in the row's unit, negative where the limit is missed
    distances = []
    if "max" in row:
        distances.append(row["max"] - value)
    if "min" in row:
        distances.append(value - row["min"])
    return min(distances) if distances else None


def distance(row, value):
    found = margin(row, value)
    return 0 if found is None else found


def number(value):
    if value is None:
        return "none"
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    return text if "e" not in text else f"{value:.3e}"


# runs

def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise StudyError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def revision():
    # the studies write into doc/, which no run reads
    return {"commit": git("rev-parse", "--short=12", "HEAD"),
            "modified": bool(git("status", "--porcelain", "--", ".", ":(exclude)doc"))}


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def run_signoff(arguments, log_path, record_path):
    # the record goes beside the run folder, which signoff empties first
    record = {"command": "signoff " + " ".join(arguments), "started": now(), **revision()}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"study: {record['command']}", flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(["signoff", *arguments], cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            log.flush()
            sys.stdout.write(line)
        record["status"] = process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    record["ended"] = now()
    record["cpu_s"] = round(after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime, 1)
    Path(record_path).write_text(json.dumps(record, indent=1) + "\n")
    return record


def recorded(record_path):
    # a run made earlier, for a table written again without simulating
    try:
        return json.loads(Path(record_path).read_text())
    except (OSError, ValueError) as error:
        raise StudyError(f"{record_path}: no record of the run ({error})")


def commit_text(record):
    return record["commit"] + (" with uncommitted changes" if record["modified"] else "")


def exit_text(record):
    return "0" if record["status"] == 0 else f"{record['status']}, see the run's log"


class Results:
    ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")

    def __init__(self, folder, log_path):
        self.folder = Path(folder)
        self.values = {}
        self.status = {}
        self.reasons = {}
        self.goals = None
        self.read_values()
        report = self.folder / "report.json"
        if report.exists():
            self.read_report(report)
        else:
            self.read_log(Path(log_path))

    def read_values(self):
        path = self.folder / "spec" / "values.csv"
        if not path.exists():
            raise StudyError(f"{path}: missing, so signoff judged no row")
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != ["row", "where", "value", "unit", "netlist"]:
                raise StudyError(f"{path}: unexpected header {header}")
            for line, fields in enumerate(reader, start=2):
                try:
                    row, where, value, _, _ = fields
                    value = float(value)
                except ValueError:
                    raise StudyError(f"{path}:{line}: not a row, where, value, unit, netlist line")
                self.values.setdefault(row, []).append((where, value))

    def read_report(self, path):
        try:
            report = json.loads(path.read_text())
            for item in report["checks"]["spec"]["items"]:
                self.status[item["name"]] = REPORT_STATUS.get(item["status"], item["status"])
                self.reasons[item["name"]] = item["text"]
            goals = report["checks"]["goals"]
            figures = goals.get("figures", {})
            self.goals = {}
            for item in goals["items"]:
                value = figures.get(item["name"], {}).get("value")
                status = REPORT_STATUS.get(item["status"], item["status"])
                self.goals[item["name"]] = (status, value, item["text"])
        except (ValueError, KeyError, TypeError) as error:
            raise StudyError(f"{path}: unreadable report ({error})")

    def read_log(self, path):
        if not path.exists():
            raise StudyError(f"{path}: missing")
        for line in path.read_text().splitlines():
            match = self.ROW_LINE.match(line)
            if match:
                self.status[match.group(1)] = re.sub(r" on the .*$", "", match.group(2))
                self.reasons[match.group(1)] = match.group(3)

    def worst(self, row, corner):
        # the value nearest its limit among the runs at one corner, with the rest of its place
        found = [(where, value) for where, value in self.values.get(row["name"], [])
                 if (where.split() or [""])[0] == corner]
        if not found:
            return None
        where, value = min(found, key=lambda item: distance(row, item[1]))
        return value, " ".join(where.split()[1:])

    def corners(self, row):
        return {(where.split() or [""])[0] for where, _ in self.values.get(row["name"], [])}

    def failure(self, row):
        name = row["name"]
        if name not in self.status:
            return "not among the rows signoff judged"
        reason = re.sub(r";\s*see \S+$", "", self.reasons.get(name, "no reason given"))
        return f"{self.status[name]}: {reason}"


# reStructuredText

def paragraph(text):
    return textwrap.wrap(text, 79, break_on_hyphens=False) + [""]


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", str(text))
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + escape(cell))
    return lines


def runs_table(runs, first="Run"):
    header = [first, "Command", "Commit", "Started, ended", "CPU (min)", "Exit status"]
    rows = [[name, record["command"], commit_text(record),
             f"{record['started']}, {record['ended']}", f"{record['cpu_s'] / 60:.1f}",
             exit_text(record)] for name, record in runs]
    return list_table(header, rows)
