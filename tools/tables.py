import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]

# row, label, limit, digits, source, pick ("least", "most" or "range" over the samples of a corner)
ROWS = [
    ("conv_gain", "conv_gain (dB)", "at least 15", 2, "extracted", None),
    ("s11", "s11 (dB)", "at most -8", 1, "schematic LNA, extracted load", None),
    ("lna_nf", "lna_nf (dB)", "at most 4", 2, "schematic LNA, extracted load", None),
    ("balun_gain_imbalance", "balun_gain_imbalance (dB)", "at most 1", 2, "extracted", None),
    ("balun_phase_error", "balun_phase_error (deg)", "at most 6", 2, "extracted", None),
    ("if_offset", "if_offset, sigma of 20 samples (mV)", "at most 10", 2, "extracted, mismatch run", None),
    ("ip1db", "ip1db (dBm)", "at least -30", 1, "extracted", None),
    ("supply_power", "supply_power (mW)", "at most 25", 1, "extracted, tt only", None),
    ("lna_stability", "lna_stability, least mu", "at least 1", 2, "schematic LNA, extracted load", None),
    ("lna_bias_loop", "lna_bias_loop (deg)", "at least 45", 1, "schematic LNA, extracted load", None),
    ("lna_startup", "lna_startup (mA)", "3.6 to 4.4", 2, "schematic LNA, extracted load", None),
    ("model_gain", "model_gain, model less transistors (dB)", "at most 1", 2, "model against extracted", None),
    ("dsb_nf", "dsb_nf at 100 kHz, stretch (dB)", "at most 12", 1, "model, an estimate", None),
    ("iip2", "iip2, stretch, 20 samples (dBm)", "at least 30", 1, "model per mismatch sample", "range"),
    ("conv_gain_margin", "conv_gain_margin, project row (dB)", "at least 18", 2, "extracted", None),
    ("balun_gain_imbalance_mismatch", "balun_gain_imbalance_mismatch, 20 samples, project row (dB)", "at most 1", 2, "extracted, mismatch run", "range"),
    ("balun_phase_error_mismatch", "balun_phase_error_mismatch, 20 samples, project row (deg)", "at most 6", 2, "extracted, mismatch run", "range"),
    ("carrier_gain", "carrier_gain, project row (dB)", "at least 15", 2, "extracted", None),
    ("carrier_desense", "carrier_desense, project row (dB)", "at most 1", 2, "extracted", None),
    ("mixer_tail_loop", "mixer_tail_loop, project row (deg)", "at least 45", 1, "extracted", None),
    ("stack_headroom", "stack_headroom, project row (mV)", "at least 50", 1, "extracted", None),
    ("bleed_ratio", "bleed_ratio, 20 samples, project row", "0.49 to 0.61", 3, "extracted, mismatch run", "range"),
    ("lna_current", "lna_current, project row (mA)", "3.6 to 4.4", 2, "schematic LNA, extracted load", None),
    ("bias_output_resistance", "bias_output_resistance, least copy (kohm)", "at least 100", 0, "schematic bias", "least"),
    ("bias_reference_step", "bias_reference_step, larger loop (%)", "at most 20", 1, "schematic bias", "most"),
    ("off_current", "off_current, en low, project row (uA)", "at most 10", 3, "extracted", None),
    ("off_current_typ", "off_current_typ, project row (uA)", "at most 1", 3, "extracted, tt only", None),
    ("off_gates", "off_gates, worst gate from its off rail, project row (mV)", "at most 50", 3, "extracted", None),
    ("wake_up", "wake_up, project row (us)", "at most 5", 2, "extracted", None),
    ("reference_headroom", "reference_headroom, iref under vdd, project row (mV)", "at least 100", 0, "extracted", None),
]

# The I/Q mode's rows, all the project's own, on the schematic I/Q core and divider
IQ_ROWS = [
    ("iq_function_typ", "iq_function_typ, lower gain (dB)", "at least 15", 2, "schematic I/Q core, tt only", None),
    ("iq_gain", "iq_gain, lower gain (dB)", "at least 15", 2, "schematic I/Q core", None),
    ("iq_gain_imbalance", "iq_gain_imbalance (dB)", "at most 0.5", 3, "schematic I/Q core", None),
    ("iq_quadrature", "iq_quadrature, error magnitude (deg)", "at most 3", 2, "schematic I/Q core", None),
    ("iq_supply_power", "iq_supply_power (mW)", "at most 30", 1, "schematic I/Q core, tt only", None),
    ("divider_range", "divider_range, divides", "at least 1", 0, "schematic divider", None),
    ("divider_quadrature", "divider_quadrature, worst step (deg)", "at most 3", 2, "schematic divider", None),
    ("iq_quadrature_mismatch", "iq_quadrature_mismatch, 20 samples (deg)", "at most 5", 2, "schematic divider, mismatch run", "most"),
    ("iq_s11", "iq_s11 (dB)", "at most -8", 1, "schematic LNA and I/Q core", None),
    ("iq_lna_nf", "iq_lna_nf (dB)", "at most 4", 2, "schematic LNA and I/Q core", None),
    ("iq_off_current", "iq_off_current, en low (uA)", "at most 10", 3, "schematic I/Q core", None),
    ("iq_off_current_typ", "iq_off_current_typ (uA)", "at most 1", 3, "schematic I/Q core, tt only", None),
]


def read_values(path):
    """{row: {corner: [values]}} of a signoff spec/values.csv; its 'where' names the corner first."""
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].replace(",", " ").split()[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return values


def cell(found, digits, pick):
    if not found:
        return ""
    if pick == "range" and len(found) > 1:
        return f"{min(found):.{digits}f} to {max(found):.{digits}f}"
    if pick == "most":
        return f"{max(found):.{digits}f}"
    if len(found) > 1 and pick != "least":
        raise SystemExit(f"{len(found)} values where one was expected")
    return f"{min(found):.{digits}f}"


def table(values, rows=ROWS):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    header = ["Row", "Limit"] + CORNERS + ["Source"]
    body = []
    for row, label, limit, digits, source, pick in rows:
        if row not in values:
            raise SystemExit(f"the run has no row {row}")
        body.append([label, limit] + [cell(values[row].get(corner, []), digits, pick) for corner in CORNERS] + [source])
    for line in [header] + body:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {text}".rstrip() for text in line[1:]]
    return "\n".join(lines)


def worst(values, row, limit):
    """(tt text, worst value, its corner) of a row, the worst being the one nearest its limit."""
    found = {corner: values[row].get(corner, []) for corner in CORNERS if values[row].get(corner)}
    flat = [(value, corner) for corner, listed in found.items() for value in listed]
    if limit.startswith("at most"):
        return max(flat)
    if limit.startswith("at least"):
        return min(flat)
    low, high = (float(text) for text in limit.split(" to "))
    return max(flat, key=lambda pair: max(low - pair[0], pair[0] - high))


def summary(values, rows=ROWS):
    lines = ["| row | limit | tt | worst | at | source |", "|---|---|---|---|---|---|"]
    for row, label, limit, digits, source, pick in rows:
        if row not in values:
            raise SystemExit(f"the run has no row {row}")
        value, corner = worst(values, row, limit)
        if len({value for listed in values[row].values() for value in listed}) == 1 and len(values[row]) > 1:
            corner = "every corner"
        listed = values[row].get("tt", [])
        tt = cell(listed, digits, "range" if len(listed) > 1 else pick)
        lines.append(f"| {label} | {limit} | {tt} | {value:.{digits}f} | {corner} | {source} |")
    return "\n".join(lines)


# parameter, label, scale, digits
PARAMETERS = [
    ("rin", "rin (ohm)", 1, 1), ("a_lna", "a_lna (V/V)", 1, 2), ("a_balun", "a_balun (V/V)", 1, 3),
    ("a1", "a1 (mA/V)", 1e3, 2), ("a3", "a3 (mA/V^3)", 1e3, 0), ("a2", "a2, step reading (mA/V^2)", 1e3, 3),
    ("ios", "ios (uA)", 1e6, 2), ("vlo_k", "vlo_k (mV)", 1e3, 0), ("rout", "rout (ohm)", 1, 0),
    ("cout", "cout (fF)", 1e15, 0), ("vcm", "vcm (V)", 1, 3), ("sn", "sn (nV^2/Hz)", 1e18, 2),
    ("kn", "kn (uV^2)", 1e12, 2),
]


def read_model(folder):
    """The model bench's parameters (model_params.txt) and printed gains (command.log) at one corner."""
    folder = Path(folder)
    try:
        params = {name: float(value) for name, value in
                  (line.split() for line in (folder / "model_params.txt").read_text().splitlines() if line.strip())}
        printed = {words[0]: float(words[2]) for words in
                   (line.split() for line in (folder / "command.log").read_text().splitlines())
                   if len(words) == 3 and words[1] == "="}
    except (OSError, ValueError) as error:
        raise SystemExit(f"{folder}: {error}")
    return params, printed


def model_tables(runs):
    found = {corner: read_model(Path(runs) / corner) for corner in CORNERS}
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Parameter"] + [f"     - {corner}" for corner in CORNERS]
    for name, label, scale, digits in PARAMETERS:
        lines.append(f"   * - {label}")
        for corner in CORNERS:
            if name not in found[corner][0]:
                raise SystemExit(f"no parameter {name} at {corner}")
            lines.append(f"     - {found[corner][0][name] * scale:.{digits}f}")
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - transistors (dB)",
              "     - model (dB)", "     - model less transistors (dB)"]
    for corner in CORNERS:
        printed = found[corner][1]
        try:
            row = [printed["chain_gain_db"], printed["model_gain_db"], printed["gain_error_db"]]
        except KeyError as error:
            raise SystemExit(f"no {error.args[0]} at {corner}")
        lines += [f"   * - {corner}"] + [f"     - {value:.2f}" for value in row]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="The datasheet's row table from a signoff run's values.")
    parser.add_argument("values", nargs="?", default=ROOT / "build" / "signoff" / "nemix" / "spec" / "values.csv")
    parser.add_argument("--summary", action="store_true", help="the README's table: tt and the worst corner")
    parser.add_argument("--iq", action="store_true", help="the I/Q mode's rows in place of nemix's")
    parser.add_argument("--model", metavar="RUNS", help="the model bench's run folders: its parameter and agreement tables")
    args = parser.parse_args()
    if args.model:
        print(model_tables(args.model))
        return 0
    values = read_values(args.values)
    rows = IQ_ROWS if args.iq else ROWS
    print(summary(values, rows) if args.summary else table(values, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
