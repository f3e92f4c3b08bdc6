import argparse
import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tools/crossings.toml"
CORNERS = ["ss_cold_rbcs", "ff_lowv_hot", "ss_cold_cbcs", "ss_hot_cbcs", "ff_cold_cwcs"]

# block, bench, figure, limit text, test on the least or greatest value
FIGURES = [
    ("lna", "lna", "s11_db", "at most -8 dB", lambda low, high: high <= -8),
    ("lna", "lna", "nf_db", "at most 4 dB", lambda low, high: high <= 4),
    ("lna", "lna_loop", "phase_margin_deg", "at least 45 deg", lambda low, high: low >= 45),
    ("lna", "startup", "lna_started_ma", "3.6 to 4.4 mA", lambda low, high: low >= 3.6 and high <= 4.4),
    ("rf_balun", "balun", "gain_imbalance_db", "at most 1 dB", lambda low, high: high <= 1),
    ("rf_balun", "balun", "phase_error_deg", "at most 6 deg", lambda low, high: high <= 6),
    ("bias", "bias", "rout_kohm", "at least 100 kohm", lambda low, high: low >= 100),
    ("bias", "bias", "reference_overshoot_pct", "at most 20 %", lambda low, high: high <= 20),
    ("all blocks", "headroom", "headroom_mv", "at least 50 mV", lambda low, high: low >= 50),
    ("mixer", "mixer_tail_loop", "phase_margin_deg", "at least 45 deg", lambda low, high: low >= 45),
    ("chain", "chain", "conv_gain_db", "at least 17 dB", lambda low, high: low >= 17),
    ("chain", "chain", "lo_amplitude_mv", "printed", None),
]


def out_folder(bench, corner):
    return ROOT / "build" / "signoff" / "crossings" / f"{bench}_{corner}"


def run(bench, corner):
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
                           "--out", str(out_folder(bench, corner))], cwd=ROOT, capture_output=True, text=True)
    line = next((line for line in done.stdout.splitlines() if line.startswith(f"{bench} {corner}:")), None)
    if line is None:
        return None, (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
    figures = {}
    for name, text in re.findall(r"(\w+)=([-+0-9.eE]+(?:\.\.[-+0-9.eE]+)?)", line.split(":", 1)[1]):
        low, _, high = text.partition("..")
        figures[name] = (float(low), float(high or low))
    return figures, None


def worst_device(corner):
    """The first line of the headroom bench's ranked list, as the device's label."""
    log = out_folder("headroom", corner) / "spec" / "headroom" / corner / "command.log"
    for line in log.read_text().splitlines() if log.is_file() else []:
        match = re.match(r"VDS - VDSAT\s+\S+ mV\s+(.*) \(\d+\)$", line)
        if match:
            return match.group(1)
    return "no listing"


def main():
    parser = argparse.ArgumentParser(description="Each block's shortest bench at the crossings.")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="signoff runs at once, one ngspice thread each")
    args = parser.parse_args()
    runs = [(bench, corner) for corner in CORNERS for bench in sorted({bench for _, bench, *_ in FIGURES})]
    # Each run has an output folder of its own, so several can go at once.
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(runs, pool.map(lambda job: run(*job), runs)))
    worst = {corner: worst_device(corner) for corner in CORNERS}
    for bench, corner in runs:
        print(f"{bench} {corner}: {results[bench, corner][0] or results[bench, corner][1]}", flush=True)

    rows = []
    for block, bench, figure, limit, test in FIGURES:
        cells = []
        for corner in CORNERS:
            figures, error = results[bench, corner]
            if figures is None or figure not in figures:
                cells.append("no value")
                continue
            low, high = figures[figure]
            text = f"{low:.3g}" if low == high else f"{low:.3g} to {high:.3g}"
            if test is not None and not test(low, high):
                text += " (missed)"
            cells.append(text)
        rows.append([block, figure, limit] + cells)
        if bench == "headroom":
            rows.append([block, "least margin at", ""] + [worst[corner] for corner in CORNERS])

    today = datetime.date.today().isoformat()
    lines = ["Crossings", "=========", "",
             "Written by ``tools/crossings.py`` (``make crossings``), which runs",
             f"``signoff sim {CONFIG} BENCH --corner CORNER --samples 0`` for each bench and crossing.",
             f"Run on {today}, on the extracted core with the LNA, LO balun and bias bank as schematics.",
             "", ".. list-table::", "   :header-rows: 1", ""]
    header = ["block", "figure", "limit"] + CORNERS
    for index, row in enumerate([header] + rows):
        lines.append("   * - " + row[0])
        lines += [f"     - {cell}" for cell in row[1:]]
    (ROOT / "doc" / "crossings.rst").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
