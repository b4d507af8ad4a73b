# Datasheet plots
import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SAMPLE_RATE_MHZ = 10.0
FULL_SCALE_CODES = 512.0
MODEL_TONE_COUNT = 1024
MODEL_TONE_BIN = 441
SIM_TONE_COUNT = 64
SIM_TONE_BIN = 27
LINEARITY_FIRST_CODE = 1
LINEARITY_LAST_CODE = 1022
COMPARATOR_CORNER = "ss_1v08_m20"
COMPARATOR_SAMPLES = 30
WIDTH_INCHES = 6.4
HEIGHT_INCHES = 4.0
DOTS_PER_INCH = 100
MAXIMUM_BYTES = 100_000

INTEGER = re.compile(r"^[-+]?\d+$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class RecordError(Exception):
    pass


# Read the lines of a record
# Returns (line number, text) for every line that is neither blank nor a # comment.
def record_lines(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise RecordError(f"{path}: cannot read the record ({error.strerror})") from None
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped and not stripped.startswith("#"):
            lines.append((number, stripped))
    return lines


# Check one field
def number_field(path, number, field, name):
    if not NUMBER.match(field):
        raise RecordError(f"{path} line {number}: {name} is '{field}', not a number")
    return float(field)


# Check one code
def code_field(path, number, field):
    if not INTEGER.match(field):
        raise RecordError(f"{path} line {number}: '{field}' is not an integer code")
    code = int(field)
    if not 0 <= code <= 1023:
        raise RecordError(f"{path} line {number}: code {code} lies outside 0 to 1023")
    return code


# Read the model's tone codes
def read_model_tone(path):
    codes = [code_field(path, number, line) for number, line in record_lines(path)]
    if len(codes) != MODEL_TONE_COUNT:
        raise RecordError(f"{path}: {len(codes)} codes, {MODEL_TONE_COUNT} expected")
    return codes


# Read the model's DNL and INL
def read_model_linearity(path):
    codes, dnl, inl = [], [], []
    for number, line in record_lines(path):
        fields = line.split()
        if len(fields) != 4:
            raise RecordError(f"{path} line {number}: {len(fields)} fields, "
                              "4 expected (code hits dnl_lsb inl_lsb)")
        code = code_field(path, number, fields[0])
        expected = LINEARITY_FIRST_CODE + len(codes)
        if code != expected:
            raise RecordError(f"{path} line {number}: code {code}, {expected} expected")
        if not INTEGER.match(fields[1]):
            raise RecordError(f"{path} line {number}: hits is '{fields[1]}', not an integer")
        codes.append(code)
        dnl.append(number_field(path, number, fields[2], "dnl_lsb"))
        inl.append(number_field(path, number, fields[3], "inl_lsb"))
    count = LINEARITY_LAST_CODE - LINEARITY_FIRST_CODE + 1
    if len(codes) != count:
        raise RecordError(f"{path}: {len(codes)} codes, {count} expected "
                          f"({LINEARITY_FIRST_CODE} to {LINEARITY_LAST_CODE})")
    return {"codes": codes, "dnl": dnl, "inl": inl}


# Read the transistor-level tone of make sim
# The netlist is told by the record's first line, which scripts/sim.tcl writes. Its cells
# as signoff/ransca.toml gives them are the extracted comparator and switches with the
# schematic array, drivers and clock buffer, which the datasheet calls the extracted core.
def read_sim_record(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot read the record ({error.strerror})") from None
    if not lines:
        raise RecordError(f"{path}: the record is empty")
    if "schematic netlists" in lines[0]:
        netlist = "schematic"
    elif "cells as signoff/ransca.toml gives them" in lines[0]:
        netlist = "extracted core"
    else:
        raise RecordError(f"{path} line 1: cannot tell the netlist from '{lines[0]}'")

    # Find the codes and the figures
    code_lines = [(n, line) for n, line in enumerate(lines, start=1)
                  if line.startswith("  tone_post: codes")]
    figure_lines = [(n, line) for n, line in enumerate(lines, start=1)
                    if line.startswith("tone: ")]
    if len(code_lines) != 1:
        raise RecordError(f"{path}: {len(code_lines)} lines of tone_post codes, one expected")
    if len(figure_lines) != 1:
        raise RecordError(f"{path}: {len(figure_lines)} 'tone:' figure lines, one expected")
    number, line = code_lines[0]
    codes = [code_field(path, number, field)
             for field in line[len("  tone_post: codes"):].split()]
    if len(codes) != SIM_TONE_COUNT:
        raise RecordError(f"{path} line {number}: {len(codes)} codes, {SIM_TONE_COUNT} expected")
    number, line = figure_lines[0]
    figures = {}
    for item in line[len("tone: "):].split(","):
        name, _, value = item.strip().partition("=")
        figures[name] = value
    result = {"codes": codes, "netlist": netlist}
    for name in ("tone_sndr_db", "tone_sfdr_db"):
        if name not in figures:
            raise RecordError(f"{path} line {number}: no {name}")
        result[name] = number_field(path, number, figures[name], name)
    return result


# Read the comparator offset record
# The summary must agree with the samples to the record's rounding.
def read_comparator_record(path):
    offsets, decisions, summary = [], [], {}
    for number, line in record_lines(path):
        if "=" in line:
            name, _, value = line.partition("=")
            summary[name.strip()] = number_field(path, number, value.strip(), name.strip())
            continue
        fields = line.split()
        if len(fields) != 3:
            raise RecordError(f"{path} line {number}: {len(fields)} fields, "
                              "3 expected (sample offset_mv decision_ns)")
        expected = len(offsets) + 1
        if not INTEGER.match(fields[0]) or int(fields[0]) != expected:
            raise RecordError(f"{path} line {number}: sample '{fields[0]}', {expected} expected")
        offsets.append(number_field(path, number, fields[1], "offset_mv"))
        decisions.append(number_field(path, number, fields[2], "decision_ns"))
    if len(offsets) != COMPARATOR_SAMPLES:
        raise RecordError(f"{path}: {len(offsets)} samples, {COMPARATOR_SAMPLES} expected")
    for name in ("mean_offset_mv", "sigma_offset_mv", "worst_decision_ns"):
        if name not in summary:
            raise RecordError(f"{path}: no {name}")

    # Check the summary
    count = len(offsets)
    mean = sum(offsets) / count
    sigma = math.sqrt(sum((offset - mean) ** 2 for offset in offsets) / (count - 1))
    for name, value in (("mean_offset_mv", mean), ("sigma_offset_mv", sigma),
                        ("worst_decision_ns", max(decisions))):
        if abs(summary[name] - value) > 1e-3:
            raise RecordError(f"{path}: {name} is {summary[name]}, "
                              f"the samples give {value:.4f}")
    return {"offsets": offsets, "decisions": decisions, "mean": summary["mean_offset_mv"],
            "sigma": summary["sigma_offset_mv"], "worst": summary["worst_decision_ns"]}


# Run the project's spectrum script on a code file
def tone_figures(path, tone_bin):
    script = os.path.join(ROOT, "scripts", "spectrum.tcl")
    try:
        result = subprocess.run(["tclsh", script, path, str(tone_bin)],
                                capture_output=True, text=True)
    except OSError as error:
        raise RecordError(f"{path}: cannot run tclsh ({error.strerror})") from None
    if result.returncode != 0:
        raise RecordError(f"{path}: scripts/spectrum.tcl failed: "
                          f"{(result.stderr or result.stdout).strip()}")
    figures = {}
    for name in ("sndr_db", "sfdr_db"):
        found = re.search(rf"^{name} = (\S+)$", result.stdout, re.MULTILINE)
        if not found or not NUMBER.match(found.group(1)):
            raise RecordError(f"{path}: scripts/spectrum.tcl printed no {name}")
        figures[name] = float(found.group(1))
    return figures


# One-sided power of bins 1 to N/2 in dBFS
# Full scale is a sine of 512 codes amplitude, as in scripts/spectrum.tcl.
def spectrum_dbfs(codes):
    import numpy

    count = len(codes)
    bins = numpy.fft.rfft(numpy.asarray(codes, dtype=float))
    power = numpy.abs(bins) ** 2 / count ** 2
    power[1:-1] *= 2.0
    full_scale = 0.5 * FULL_SCALE_CODES ** 2
    floor = full_scale * 1e-20
    frequencies = numpy.arange(len(power)) * SAMPLE_RATE_MHZ / count
    return frequencies[1:], 10.0 * numpy.log10(numpy.maximum(power[1:], floor) / full_scale)


# Save one figure
# Store it with a palette of 128 colours, which keeps a dense DNL trace well under 100 kB
# and leaves no version or date in the file.
def save(figure, path):
    import io

    import matplotlib.pyplot as pyplot
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DOTS_PER_INCH)
    pyplot.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as picture:
        picture.convert("RGB").quantize(colors=128).save(path, optimize=True)
    size = os.path.getsize(path)
    print(f"plots: wrote {path} ({size // 1000} kB)", flush=True)
    if size > MAXIMUM_BYTES:
        raise RecordError(f"{path}: {size} bytes, more than {MAXIMUM_BYTES}")


# Open a figure of one or two panels
def new_figure(rows=1):
    import matplotlib.pyplot as pyplot

    return pyplot.subplots(rows, 1, figsize=(WIDTH_INCHES, HEIGHT_INCHES),
                           constrained_layout=True)


# Draw the model's spectrum
def plot_model_spectrum(codes, figures, corner, source, path):
    frequencies, dbfs = spectrum_dbfs(codes)
    figure, axes = new_figure()
    axes.plot(frequencies, dbfs, linewidth=0.7, color="tab:blue")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_xlim(0, SAMPLE_RATE_MHZ / 2)
    axes.set_ylim(-140, 10)
    axes.grid(True, linewidth=0.3)
    tone_mhz = MODEL_TONE_BIN * SAMPLE_RATE_MHZ / len(codes)
    axes.set_title(f"Model tone at {corner}, {tone_mhz:.3f} MHz, bin {MODEL_TONE_BIN} of "
                   f"{len(codes)}\nmodel, {source}", fontsize=10)
    axes.text(0.02, 0.95, f"SNDR {figures['sndr_db']:.2f} dB\nSFDR {figures['sfdr_db']:.2f} dB",
              transform=axes.transAxes, ha="left", va="top", fontsize=9,
              bbox={"facecolor": "white", "edgecolor": "0.6"})
    save(figure, path)


# Draw the model's DNL and INL
def plot_model_linearity(linearity, corner, source, path):
    figure, (upper, lower) = new_figure(rows=2)
    upper.plot(linearity["codes"], linearity["dnl"], linewidth=0.5, color="tab:blue")
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"Model linearity at {corner}, sine histogram\nmodel, {source}", fontsize=10)
    lower.plot(linearity["codes"], linearity["inl"], linewidth=0.7, color="tab:red")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    for axes in (upper, lower):
        axes.set_xlim(0, 1023)
        axes.grid(True, linewidth=0.3)
    save(figure, path)


# Draw the offset histogram
def plot_comparator_offset(comparator, source, path):
    figure, axes = new_figure()
    axes.hist(comparator["offsets"], bins=12, color="tab:blue", edgecolor="white")
    axes.set_xlabel("Input offset (mV)")
    axes.set_ylabel("Samples")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.set_title(f"Comparator offset at {COMPARATOR_CORNER}, {len(comparator['offsets'])} "
                   f"samples, sigma {comparator['sigma']:.2f} mV\nextracted, {source}",
                   fontsize=10)
    axes.text(0.98, 0.95, f"mean {comparator['mean']:.2f} mV\n"
              f"worst decision {comparator['worst']:.3f} ns",
              transform=axes.transAxes, ha="right", va="top", fontsize=9,
              bbox={"facecolor": "white", "edgecolor": "0.6"})
    save(figure, path)


# Draw the transistor-level codes and their spectrum
def plot_sim_tone(sim, corner, source, path):
    frequencies, dbfs = spectrum_dbfs(sim["codes"])
    figure, (upper, lower) = new_figure(rows=2)
    upper.plot(range(len(sim["codes"])), sim["codes"], "o", markersize=3, color="tab:blue")
    upper.set_xlabel("Sample")
    upper.set_ylabel("Code")
    upper.set_xlim(-1, len(sim["codes"]))
    upper.set_ylim(0, 1023)
    tone_mhz = SIM_TONE_BIN * SAMPLE_RATE_MHZ / len(sim["codes"])
    upper.set_title(f"Transistor-level tone at {corner}, {tone_mhz:.3f} MHz, bin {SIM_TONE_BIN} "
                    f"of {len(sim['codes'])}\n{sim['netlist']}, {source}", fontsize=10)
    lower.vlines(frequencies, -120, dbfs, linewidth=1.0, color="tab:blue")
    lower.set_xlabel("Frequency (MHz)")
    lower.set_ylabel("Power (dBFS)")
    lower.set_xlim(0, SAMPLE_RATE_MHZ / 2)
    lower.set_ylim(-120, 10)
    lower.text(0.02, 0.92, f"SNDR {sim['tone_sndr_db']:.2f} dB, SFDR {sim['tone_sfdr_db']:.2f} dB",
               transform=lower.transAxes, ha="left", va="top", fontsize=9,
               bbox={"facecolor": "white", "edgecolor": "0.6"})
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    save(figure, path)


def main(arguments):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from runs/.")
    parser.add_argument("--model-corner", default="tt", help="corner of the model records")
    parser.add_argument("--sim-corner", default="ss_1v08_m20",
                        help="corner of the make sim record")
    parser.add_argument("--runs", default="runs",
                        help="folder of the records, from the project root")
    parser.add_argument("--out", default="doc",
                        help="folder of the pictures, from the project root")
    options = parser.parse_args(arguments)

    # Name the records
    os.chdir(ROOT)
    tone_path = os.path.join(options.runs, f"model_{options.model_corner}_tone.txt")
    linearity_path = os.path.join(options.runs, f"model_{options.model_corner}_linearity.txt")
    sim_path = os.path.join(options.runs, f"sim_{options.sim_corner}.txt")
    comparator_path = os.path.join(options.runs, f"comparator_{COMPARATOR_CORNER}.txt")

    # Read every record before drawing any
    try:
        print(f"plots: reading {tone_path}", flush=True)
        tone = read_model_tone(tone_path)
        figures = tone_figures(tone_path, MODEL_TONE_BIN)
        print(f"plots: model sndr_db {figures['sndr_db']:.2f}, sfdr_db {figures['sfdr_db']:.2f} "
              "from scripts/spectrum.tcl", flush=True)
        print(f"plots: reading {linearity_path}", flush=True)
        linearity = read_model_linearity(linearity_path)
        print(f"plots: reading {sim_path}", flush=True)
        sim = read_sim_record(sim_path)
        print(f"plots: reading {comparator_path}", flush=True)
        comparator = read_comparator_record(comparator_path)
    except RecordError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1

    # Draw
    try:
        import matplotlib
    except ImportError:
        print("plots: error: matplotlib is missing (python3 -m pip install --user matplotlib)",
              file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    print(f"plots: matplotlib {matplotlib.__version__}", flush=True)
    os.makedirs(options.out, exist_ok=True)
    try:
        plot_model_spectrum(tone, figures, options.model_corner, tone_path,
                            os.path.join(options.out, "model_spectrum.png"))
        plot_model_linearity(linearity, options.model_corner, linearity_path,
                             os.path.join(options.out, "model_linearity.png"))
        plot_comparator_offset(comparator, comparator_path,
                               os.path.join(options.out, "comparator_offset.png"))
        plot_sim_tone(sim, options.sim_corner, sim_path,
                      os.path.join(options.out, "sim_tone.png"))
    except RecordError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
