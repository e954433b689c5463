import glob
import os
import re
import sys
import tomllib

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from olatap import measure, model, rawfile, stimulus  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CODES = range(1, 8)
TABLES = ("performance", "delay")


class DatasheetError(ValueError):
    pass


# sign-off run

def rows(config):
    """Every row of the configuration and of the files that it includes, by name."""
    found = {}
    pending = [config]
    while pending:
        path = pending.pop()
        try:
            with open(path, "rb") as handle:
                table = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: {error}") from error
        for row in table.get("spec", []):
            found[row["name"]] = row
        if "include" in table:
            pending.append(table["include"])
    return found


def table_lines(path):
    """Rows of the sign-off tool's spec/table.md, as dicts by its column heads."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.startswith("|")]
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no table")
    heads = [cell.strip() for cell in lines[0].strip("|").split("|")]
    entries = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(heads):
            raise DatasheetError(f"{path}: a row has {len(cells)} cells against {len(heads)} heads")
        entries.append(dict(zip(heads, cells)))
    return entries


def source(row):
    """What a row's figure comes from: the model, the transistors with the drawn array, the logic or its flow."""
    bench, name = row["figure"].split(".", 1)
    if bench == "model" and name == "trimmed_gain_db":
        return "extracted, at the model's trim code"
    if bench == "model" and name == "testmode_error_db":
        return "extracted"
    if bench == "model" and name == "gain_error_db":
        return "model against extracted"
    if bench == "trim":
        return "extracted, trim deck"
    if bench == "model":
        return "model"
    if bench == "sequencer":
        return "RTL in Icarus"
    if bench == "flow":
        return "routed netlist in OpenSTA"
    if bench == "noise":
        return "extracted, estimate"
    return "extracted"


def performance_table(config, table_path):
    by_about = {row.get("about"): row for row in rows(config).values()}
    lines = ["| Row | Figure | Limit | Worst | Unit | Where | Source | Status |", "|---|---|---|---|---|---|---|---|"]
    for entry in table_lines(table_path):
        row = by_about.get(entry["Row"])
        if row is None:
            raise DatasheetError(f"no row of the configuration is about {entry['Row']!r}")
        status = entry["Status"].replace(" on the schematic", "")
        cells = [entry["Row"], row["figure"], entry["Limit"], entry["Worst"], entry["Unit"], entry["Where"], source(row), status]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def markers(name):
    return f"<!-- {name} table: written by python3 -m olatap.datasheet -->", f"<!-- end of {name} table -->"


def fill(document, table, name="performance"):
    """Put the table between the datasheet's markers of that name."""
    begin, end = markers(name)
    with open(document) as handle:
        text = handle.read()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"{document}: the {name} table markers are missing or repeated")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    with open(document, "w") as handle:
        handle.write(f"{head}{begin}\n{table}\n{end}{tail}")


def values(values_path):
    """(row, where, value) of every figure in the sign-off tool's spec/values.csv."""
    try:
        with open(values_path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"{values_path}: {error.strerror}") from error
    if not lines or not lines[0].startswith("row,where,value"):
        raise DatasheetError(f"{values_path}: no header row,where,value")
    found = []
    for line in lines[1:]:
        cells = line.split(",")
        try:
            found.append((cells[0], cells[1], float(cells[2])))
        except (IndexError, ValueError):
            raise DatasheetError(f"{values_path}: unreadable line {line!r}") from None
    return found


def delay_errors(values_path, row):
    """Delay error of a delay row by corner and code."""
    errors = {}
    for name, where, value in values(values_path):
        match = re.fullmatch(r"(\w+) code=(\d)", where)
        if name == row and match:
            errors[(match.group(1), int(match.group(2)))] = value
    if not errors:
        raise DatasheetError(f"{values_path}: no {row} row")
    return errors


def delay_table(values_path):
    """Measured group delay of every code at tt, and the analog latency at each corner and at codes 1 and 7."""
    typical = delay_errors(values_path, "delay_all_codes")
    corners = delay_errors(values_path, "delay")
    lines = ["| Code | (d - 1/2) x 12.5 ns | Measured group delay at tt (ns) | Analog latency at tt (ns) |", "|---|---|---|---|"]
    for code in CODES:
        if ("tt", code) not in typical:
            raise DatasheetError(f"{values_path}: no delay_all_codes figure at tt, code {code}")
        nominal = 1e9 * measure.nominal_delay(code)
        lines.append(f"| {code} | {nominal:.2f} | {nominal + typical[('tt', code)]:.2f} | {typical[('tt', code)]:.2f} |")
    lines += ["", "| Corner | Analog latency, code 1 (ns) | Analog latency, code 7 (ns) |", "|---|---|---|"]
    for corner in CORNERS:
        cells = []
        for code in (1, 7):
            if (corner, code) not in corners:
                raise DatasheetError(f"{values_path}: no delay figure at {corner}, code {code}")
            cells.append(f"{corners[(corner, code)]:.2f}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def run_folder(spec, bench, label):
    """The folder of one run, by its corner and settings as signoff names it (tt_code_7 and so on)."""
    folder = os.path.join(spec, bench, label)
    if not os.path.isdir(folder):
        raise DatasheetError(f"no run folder {folder}")
    return folder


def load(folder):
    return rawfile.read(os.path.join(folder, "tap.raw"))


def differential(data, span, plus, minus, points):
    time = data["time"]
    return measure.resample(time, data[plus] - data[minus], span[0], span[1], points)


# curves

def measured_response(folder):
    """Gain and group delay of the delay bench's tones in one run (transistors)."""
    data = load(folder)
    span = stimulus.DELAY_WINDOW
    points = int(round((span[1] - span[0]) / 0.1e-9))
    vin = differential(data, span, "v(inp)", "v(inn)", points)
    vout = differential(data, span, "v(outp)", "v(outn)", points)
    record = span[1] - span[0]
    bins = [int(round(index * stimulus.DELAY_GRID_HZ * record)) for index in stimulus.DELAY_BINS]
    frequencies = np.array(stimulus.DELAY_BINS) * stimulus.DELAY_GRID_HZ
    response = measure.transfer(vin, vout, bins)
    code = int(round(data["v(code)"][0]))
    middles, delays = measure.group_delay(frequencies, response, measure.nominal_delay(code))
    return frequencies, 20 * np.log10(np.abs(response)), middles, delays


def model_file(spec, corner):
    folders = sorted(glob.glob(os.path.join(spec, "model", f"{corner}*")))
    if not folders:
        raise DatasheetError(f"no model run at {corner} under {spec}")
    record, _ = model.load(os.path.join(folders[0], "model.json"))
    return record


def figure_of(record, name):
    value = record["figures"].get(name)
    if not isinstance(value, (int, float)):
        raise DatasheetError(f"model.json of {record['corner']} has no figure {name}")
    return value


MODEL_FIGURES = (
    ("model_gain_db", "Model gain of the 400 mVpp 5 MHz tone at trim code 0 (dB)", "{:.3f}"),
    ("trim_code", "Trim code of the search", "{:.0f}"),
    ("trimmed_model_gain_db", "Model gain at that code (dB)", "{:.3f}"),
    ("trimmed_gain_db", "Whole-tap tone at that code, transistors (dB)", "{:.3f}"),
    ("gain_error_db", "Model less tone, magnitude (dB)", "{:.3f}"),
    ("testmode_error_db", "Test-mode reading less own gain in use, worst of eight paths, transistors (dB)", "{:.3f}"),
    ("model_image_dbc", "Worst image of a 3 MHz tone (dBc)", "{:.1f}"),
    ("model_offset_spur_dbc", "Worst offset spur against a 400 mVpp 3 MHz tone (dBc)", "{:.1f}"),
    ("model_delay_error_ns", "Mean group delay less (d - 1/2) x 12.5 ns, DC to 20 MHz (ns)", "{:.2f}"),
    ("model_gd_ripple_ns", "Group-delay ripple, DC to 20 MHz, worst delay code (ns)", "{:.2f}"),
    ("kt_noise_nv", "Sampled kT/C noise, input-referred (nV/rtHz)", "{:.1f}"),
    ("charge_tau_ns", "Charge-path time constant (ns)", "{:.3f}"),
    ("hold_memory_pct", "Output's memory of the last sample (%)", "{:.2f}"),
)


def model_table(spec):
    """The model's fitted figures at each corner, from the model bench's model.json."""
    records = [model_file(spec, corner) for corner in CORNERS]
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name, label, form in MODEL_FIGURES:
        lines.append(f"| {label} | " + " | ".join(form.format(figure_of(record, name)) for record in records) + " |")
    return "\n".join(lines)


def plot_response(spec, target):
    record = model_file(spec, "tt")
    frequency = np.asarray(record["frequencies_hz"], dtype=float)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(CODES)))
    band = frequency <= 20e6
    for code, colour in zip(CODES, colours):
        upper.plot(1e-6 * frequency, record["gain_db"][str(code)], color=colour, lw=1)
        modelled = np.asarray(record["group_delay_ns"][str(code)], dtype=float)
        lower.plot(1e-6 * frequency, modelled - modelled[band].mean(), color=colour, lw=1, label=f"code {code}")
        tones, gains, middles, delays = measured_response(run_folder(spec, "delay", f"tt_code_{code}"))
        upper.plot(1e-6 * tones, gains, "o", color=colour, ms=3)
        lower.plot(1e-6 * middles, 1e9 * (delays - delays.mean()), "o", color=colour, ms=3)
    for limit in (-1, 1):
        lower.axhline(limit, color="C3", lw=0.8, ls="--")
    lower.set_ylim(-1.2, 1.2)
    upper.set_ylabel("gain (dB)")
    lower.set_ylabel("group delay less its mean (ns)")
    lower.set_xlabel("frequency (MHz)")
    upper.set_title("tt, trim code 0: model (lines), transistors with the drawn array (dots)", fontsize=9)
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    lower.legend(fontsize=7, ncol=4, loc="lower left")
    save(figure, target)


def plot_trim(spec, target):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        record = model_file(spec, corner)
        gains = record["trim_gain_db"]
        line, = axis.plot(range(len(gains)), gains, marker=".", label=f"{corner} (model)")
        code = int(figure_of(record, "trim_code"))
        axis.plot([code], [figure_of(record, "trimmed_gain_db")], "s", color=line.get_color(), mfc="none", ms=7)
    axis.axhspan(0.7, 1.3, color="grey", alpha=0.15, label="after trim, 0.7 to 1.3 dB")
    axis.set_xlabel("trim code")
    axis.set_ylabel("gain at 5 MHz (dB)")
    axis.set_title("squares: transistors at the code that the trim search picked", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, target)


def worst_sample(values_path):
    """The spur run whose worst image is the highest, from the sign-off tool's spec/values.csv."""
    images = [(where, value) for name, where, value in values(values_path) if name == "image_spur"]
    if not images:
        raise DatasheetError(f"{values_path}: no image_spur row")
    worst = max(images, key=lambda image: image[1])
    match = re.fullmatch(r"(\w+) code=(\d) sample (\d+)", worst[0])
    if not match:
        raise DatasheetError(f"{values_path}: image_spur at {worst[0]!r} is not a corner, a code and a sample")
    return match.groups(), worst[1]


def plot_images(spec, values_path, target):
    (corner, code, sample), level = worst_sample(values_path)
    folders = glob.glob(os.path.join(spec, "spur", f"{corner}_code_{code}*sample*{sample}"))
    if len(folders) != 1:
        raise DatasheetError(f"found {len(folders)} spur runs of sample {sample} at {corner}")
    data = load(folders[0])
    span = stimulus.SPUR_WINDOW
    points = int(round((span[1] - span[0]) / 0.1e-9))
    spectrum = np.abs(measure.phasors(differential(data, span, "v(outp)", "v(outn)", points)))
    record = span[1] - span[0]
    tone = int(round(stimulus.SPUR_HZ * record))
    relative = 20 * np.log10(np.maximum(spectrum, 1e-12) / spectrum[tone])
    top = int(round(40e6 * record))
    frequency = np.arange(top + 1) / record
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.vlines(1e-6 * frequency[1:], -120, relative[1:top + 1], lw=0.8, color="grey")
    per_path_rate = int(round(stimulus.PATH_RATE_HZ * record))
    orders = [k for k in range(1, measure.PATHS) if k * per_path_rate - tone <= top]
    images = sorted(index for index in stimulus.images(tone, per_path_rate, orders) if 0 < index <= top)
    offsets = [k * per_path_rate for k in range(1, measure.PATHS) if k * per_path_rate <= top]
    axis.plot(1e-6 * frequency[images], relative[images], "v", color="C3", ms=5,
              label=f"path-mismatch images, 10k +- 3 MHz, k = 1 to {max(orders)}")
    axis.plot(1e-6 * frequency[offsets], relative[offsets], "s", color="C0", mfc="none", ms=5, label="path-offset spurs, 10k MHz")
    axis.axhline(-38, color="C3", lw=0.8, ls="--", label="limit, -38 dBc")
    axis.set_ylim(-110, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("output (dBc)")
    axis.set_title(f"3 MHz, 400 mVpp, {corner}, delay code {code}, mismatch sample {sample}: worst image {level:.1f} dBc", fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    save(figure, target)


def save(figure, target):
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    figure.savefig(target)
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m olatap.datasheet SIGNOFF_RUN_FOLDER (build/signoff/olatap of a whole signoff run)", file=sys.stderr)
        return 2
    run = argv[1]
    spec = os.path.join(run, "spec")
    try:
        fill("doc/datasheet.md", performance_table("signoff/olatap.toml", os.path.join(spec, "table.md")))
        fill("doc/datasheet.md", delay_table(os.path.join(spec, "values.csv")), "delay")
        fill("doc/model.md", model_table(spec), "model")
        plot_response(spec, "doc/datasheet_response.png")
        plot_trim(spec, "doc/datasheet_trim.png")
        plot_images(spec, os.path.join(spec, "values.csv"), "doc/datasheet_images.png")
    except (DatasheetError, model.ModelError, measure.MeasureError, rawfile.RawError) as error:
        print(f"olatap.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
