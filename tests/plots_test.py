# Plot record reader tests
import math
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.dont_write_bytecode = True

# Block matplotlib, so that a reader which needs it fails here
sys.modules["matplotlib"] = None
import plots  # noqa: E402

passed = 0
failed = 0


# Report one case
def check(name, condition, detail=""):
    global passed, failed
    if condition:
        passed += 1
        print(f"PASS {name}", flush=True)
    else:
        failed += 1
        print(f"FAIL {name} {detail}", flush=True)


def write(folder, name, lines):
    path = os.path.join(folder, name)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


# Read a good record, which must not fail
def read_good(name, reader, path):
    try:
        return reader(path)
    except Exception as error:  # noqa: BLE001
        check(name, False, f"(raised {type(error).__name__}: {error})")
        return None


# Expect a record error that names the file
def expect_error(name, reader, path, words=""):
    try:
        reader(path)
    except plots.RecordError as error:
        text = str(error)
        check(name, path in text and words in text, f"(message '{text}')")
        return
    except Exception as error:  # noqa: BLE001
        check(name, False, f"(raised {type(error).__name__}: {error})")
        return
    check(name, False, "(no error)")


# Build the records
def sine_codes(count, tone_bin, amplitude=511.0):
    return [int(round(511.5 + amplitude * math.sin(2 * math.pi * tone_bin * n / count + 0.3)))
            for n in range(count)]


def tone_lines(codes):
    return ["# Codes of the real-number model, mode tone"] + [str(code) for code in codes]


def linearity_lines(count=1022, first=1):
    lines = ["# DNL and INL of each code", "# code hits dnl_lsb inl_lsb"]
    for k in range(count):
        code = first + k
        lines.append(f"{code} 256 {0.01 * ((-1) ** code):.4f} {0.001 * k:.4f}")
    return lines


def sim_lines(codes, header="Converter runs at tt, schematic netlists with estimated wire loads."):
    return [header, "Written by scripts/sim.tcl (make sim CORNER=tt).", "",
            "tone: tone_sndr_db=63.66, tone_sfdr_db=69.73, clipped_codes=0",
            "tone CPU time: 5230 s",
            "  tone_post: codes " + " ".join(str(code) for code in codes),
            f"  tone_post: lowest {min(codes)}, highest {max(codes)}"]


def comparator_lines(offsets, sigma=None):
    decisions = [2.1 + 0.001 * k for k in range(len(offsets))]
    mean = sum(offsets) / len(offsets)
    if sigma is None:
        sigma = math.sqrt(sum((x - mean) ** 2 for x in offsets) / (len(offsets) - 1))
    lines = ["# Comparator offset and decision time", "# sample offset_mv decision_ns"]
    lines += [f"{k + 1} {offset:.4f} {decision:.4f}"
              for k, (offset, decision) in enumerate(zip(offsets, decisions))]
    lines += [f"mean_offset_mv = {mean:.4f}", f"sigma_offset_mv = {sigma:.4f}",
              f"worst_decision_ns = {max(decisions):.4f}", "worst_decision_sample = 30",
              "# CPU time of the run: 435 s"]
    return lines


def main():
    offsets = [2.0 * math.sin(1.7 * k) for k in range(30)]
    with tempfile.TemporaryDirectory() as folder:
        absent = os.path.join(folder, "absent.txt")

        # Model tone
        print("plots_test: model tone reader", flush=True)
        codes = sine_codes(1024, 441)
        path = write(folder, "tone.txt", tone_lines(codes))
        name = "tone record reads 1024 codes"
        tone = read_good(name, plots.read_model_tone, path)
        if tone is not None:
            check(name, tone == codes)
        expect_error("missing tone record fails", plots.read_model_tone, absent)
        lines = tone_lines(codes)
        lines[20] = "51x"
        expect_error("garbled tone line fails", plots.read_model_tone,
                     write(folder, "tone_garbled.txt", lines), "line 21")
        expect_error("tone record of 1023 codes fails", plots.read_model_tone,
                     write(folder, "tone_short.txt", tone_lines(codes[:-1])), "1023 codes")
        expect_error("tone record of 1025 codes fails", plots.read_model_tone,
                     write(folder, "tone_long.txt", tone_lines(codes + [5])), "1025 codes")
        expect_error("tone code 1024 fails", plots.read_model_tone,
                     write(folder, "tone_range.txt", tone_lines([1024] + codes[1:])), "outside")

        # Model linearity
        print("plots_test: model linearity reader", flush=True)
        path = write(folder, "linearity.txt", linearity_lines())
        name = "linearity record reads codes 1 to 1022"
        linearity = read_good(name, plots.read_model_linearity, path)
        if linearity is not None:
            check(name, linearity["codes"] == list(range(1, 1023))
                  and linearity["dnl"][0] == -0.01 and linearity["inl"][-1] == 1.021,
                  f"({linearity['codes'][:2]}, {linearity['dnl'][0]}, {linearity['inl'][-1]})")
        expect_error("missing linearity record fails", plots.read_model_linearity, absent)
        lines = linearity_lines()
        lines[100] = "99 256 abc 0.0"
        expect_error("garbled linearity line fails", plots.read_model_linearity,
                     write(folder, "linearity_garbled.txt", lines), "line 101")
        lines = linearity_lines()
        lines[100] = "99 256 0.01"
        expect_error("linearity line of 3 fields fails", plots.read_model_linearity,
                     write(folder, "linearity_fields.txt", lines), "3 fields")
        expect_error("linearity record of 1021 codes fails", plots.read_model_linearity,
                     write(folder, "linearity_short.txt", linearity_lines(1021)), "1021 codes")
        expect_error("linearity record from code 0 fails", plots.read_model_linearity,
                     write(folder, "linearity_first.txt", linearity_lines(first=0)),
                     "1 expected")

        # make sim record
        print("plots_test: make sim record reader", flush=True)
        codes = sine_codes(64, 27)
        path = write(folder, "sim.txt", sim_lines(codes))
        name = "sim record reads 64 codes and its figures"
        sim = read_good(name, plots.read_sim_record, path)
        if sim is not None:
            check(name, sim["codes"] == codes and sim["tone_sndr_db"] == 63.66
                  and sim["tone_sfdr_db"] == 69.73 and sim["netlist"] == "schematic", f"({sim})")
        extracted = write(folder, "sim_extracted.txt", sim_lines(
            codes, "Converter runs at ss_1v08_m20, cells as signoff/ransca.toml gives them."))
        name = "sim record of the extracted core says so"
        sim = read_good(name, plots.read_sim_record, extracted)
        if sim is not None:
            check(name, sim["netlist"] == "extracted core", f"({sim['netlist']})")
        expect_error("missing sim record fails", plots.read_sim_record, absent)
        lines = sim_lines(codes)
        lines[5] = lines[5].replace(f" {codes[10]} ", " 9x8 ", 1)
        expect_error("garbled sim code fails", plots.read_sim_record,
                     write(folder, "sim_garbled.txt", lines), "9x8")
        expect_error("sim record of 63 codes fails", plots.read_sim_record,
                     write(folder, "sim_short.txt", sim_lines(codes[:-1])), "63 codes")
        lines = sim_lines(codes)
        del lines[3]
        expect_error("sim record without tone figures fails", plots.read_sim_record,
                     write(folder, "sim_figures.txt", lines), "figure lines")
        expect_error("sim record of an unknown netlist fails", plots.read_sim_record,
                     write(folder, "sim_header.txt", sim_lines(codes, "Converter runs at tt.")),
                     "netlist")

        # Comparator record
        print("plots_test: comparator record reader", flush=True)
        path = write(folder, "comparator.txt", comparator_lines(offsets))
        expected_sigma = math.sqrt(sum((x - sum(offsets) / 30) ** 2 for x in offsets) / 29)
        name = "comparator record reads 30 samples"
        comparator = read_good(name, plots.read_comparator_record, path)
        if comparator is not None:
            check(name, len(comparator["offsets"]) == 30
                  and abs(comparator["sigma"] - expected_sigma) < 1e-4
                  and comparator["worst"] == 2.129,
                  f"({comparator['sigma']}, {comparator['worst']})")
        expect_error("missing comparator record fails", plots.read_comparator_record, absent)
        lines = comparator_lines(offsets)
        lines[7] = "6 -1.2x 2.1050"
        expect_error("garbled comparator line fails", plots.read_comparator_record,
                     write(folder, "comparator_garbled.txt", lines), "line 8")
        expect_error("comparator record of 29 samples fails", plots.read_comparator_record,
                     write(folder, "comparator_short.txt", comparator_lines(offsets[:29])),
                     "29 samples")
        expect_error("comparator sigma twice the samples' fails", plots.read_comparator_record,
                     write(folder, "comparator_sigma.txt",
                           comparator_lines(offsets, 2 * expected_sigma)), "sigma_offset_mv")
        lines = [line for line in comparator_lines(offsets)
                 if not line.startswith("worst_decision_ns")]
        expect_error("comparator record without worst decision fails",
                     plots.read_comparator_record, write(folder, "comparator_worst.txt", lines),
                     "worst_decision_ns")

        # Spectrum figures from the project's Tcl
        print("plots_test: tone figures from scripts/spectrum.tcl", flush=True)
        path = write(folder, "sine.txt", tone_lines(sine_codes(1024, 441)))
        name = "quantised full-scale sine gives about 62 dB SNDR"
        figures = read_good(name, lambda record: plots.tone_figures(record, 441), path)
        if figures is not None:
            check(name, 60.5 < figures["sndr_db"] < 63.5
                  and figures["sfdr_db"] > figures["sndr_db"], f"({figures})")
        try:
            plots.tone_figures(path, 440)
            check("wrong tone bin fails", False, "(no error)")
        except plots.RecordError as error:
            check("wrong tone bin fails", path in str(error), f"({error})")
        try:
            plots.tone_figures(absent, 441)
            check("spectrum of a missing record fails", False, "(no error)")
        except plots.RecordError as error:
            check("spectrum of a missing record fails", absent in str(error), f"({error})")

    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
