#!/usr/bin/env python3
"""Fill the generated tables of doc/datasheet.md from a sign-off run's spec/values.csv.

Each table sits between '<!-- generated: NAME -->' and '<!-- end generated -->' and is
rewritten whole; the text around the markers is left as it is.
"""
import argparse
import csv
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# row, parameter, conditions, limit, source, digits
CHARACTERISTICS = [
    ("s21_100m", "Gain, S21 at 100 MHz", "", "5 to 11 dB", "extracted", 2),
    ("s21_100m_mismatch", "Gain at 100 MHz under mismatch", "", "5 to 11 dB", "extracted", 2),
    ("flat_3g", "Gain flatness, 10 MHz to 3 GHz", "largest abs(S21(f) - S21(100 MHz))", "at most 1.5 dB", "extracted", 2),
    ("flat_4g", "Gain flatness, 10 MHz to 4 GHz", "as above (stretch)", "at most 1.5 dB", "extracted", 2),
    ("s11_3g", "Input return loss, S11", "largest, 10 MHz to 3 GHz", "at most -8 dB", "extracted", 1),
    ("s22_3g", "Output return loss, S22", "largest, 10 MHz to 3 GHz", "at most -8 dB", "extracted", 1),
    ("stability", "Stability factor mu", "least, 10 MHz to 20 GHz", "at least 1", "extracted", 2),
    ("ringdown_decay", "Ring-down of 5 to 20 GHz content", "10 ps kicks into G2 and D3", "at least 40 dB", "extracted", 0),
    ("nf_1g", "Noise figure at 1 GHz", "50 ohm source at 290 K, .noise", "at most 9 dB", "extracted", 2),
    ("nf_band", "Noise figure, 30 MHz to 3 GHz", "largest, as above", "at most 9 dB", "extracted", 2),
    ("compress_margin", "Output 1-dB compression at 1 GHz", "into 50 ohm", "at least -2 dBm", "extracted", 2),
    ("drain_oxide_prbs", "Drain line against vcas, PRBS", "M2's and the drain pad's oxide", "at most 1.95 V", "extracted", 3),
    ("drain_oxide_compress", "Drain line against vcas, to the 1-dB point", "as above", "at most 1.95 V", "extracted", 3),
    ("model_s21_2g", "Model against transistors, S21 at 2 GHz", "abs(model - transistors)", "at most 0.7 dB", "model", 2),
    ("model_gain", "Model gain, S21 at 2 GHz", "", "5 to 11 dB", "model", 2),
    ("eye_2g5", "Vertical eye opening, 2.5 Gb/s PRBS7", "60 ps edges (stretch)", "at least 70 %", "model", 1),
    ("prbs_2g5", "Bit errors, 2.5 Gb/s PRBS7", "200 mV p-p EMF from 50 ohm, 254 bits", "0", "extracted", 0),
    ("power", "Supply power", "", "at most 80 mW", "extracted", 1),
    ("power_corners", "Supply power at every corner", "", "at most 60 mW", "extracted", 1),
    ("power_mismatch", "Supply power under mismatch", "", "at most 80 mW", "extracted", 1),
    ("pd_current", "Power-down supply current", "averaged over a refresh period with its window", "at most 5 uA", "extracted", 2),
    ("bias_pd_current", "Supply current between refresh windows", "PD high", "at most 1.5 uA", "extracted", 3),
    ("wake_150ns", "Wake-up, PD fall to the tone within 5 %", "PD held for t_pd_min", "at most 150 ns", "extracted", 0),
    ("wake_short_pulse", "Wake-up after a 300 ns PD pulse", "", "at most 150 ns", "extracted", 0),
    ("wake_from_pd_start", "Wake-up after a long power-down", "VGT 0.3 % under vg", "at most 150 ns", "extracted", 0),
    ("tone_long_pd", "Tone after a long power-down, against the on state", "as above", "at most 2 %", "extracted", 2),
    ("wake_after_powerup", "Wake-up after a power-up with PD high", "PD falls at t_startup", "at most 150 ns", "extracted", 0),
    ("startup", "Start-up, supply at 1.71 V to the bias within 2 %", "PD low", "at most 200 us", "extracted", 1),
    ("powerup_vgt", "VGT after the power-up, against the part's own vg", "PD low, 10 us supply ramp, 2 us after init falls", "at most 1 %", "extracted", 2),
    ("powerup_rfin", "Gate line at rfin after the power-up, against vg", "as above", "at most 1 %", "extracted", 2),
    ("powerup_fast_vgt", "VGT after the power-up, against vg, fast ramp", "PD low, 1 us supply ramp, 2 us after init falls", "at most 1 %", "extracted", 2),
    ("powerup_fast_rfin", "Gate line at rfin after the power-up, fast ramp", "as above", "at most 1 %", "extracted", 2),
    ("powerup_slew_off", "Slew path's current at the replica's level", "init high, PD low, bias blocks and four cells", "at most 1 uA", "extracted", 3),
    ("powerup_pd_vgt", "VGT after PD rises inside the init window, against vg", "bias blocks and four cells", "at most 1 %", "extracted", 3),
    ("powerup_pd_slope", "Steepest fall of the cells' current, PD rising inside the init window", "over any 20 ns", "at most 32 mA/us", "extracted", 1),
    ("wake_drain_max", "Highest drain-line voltage, wake sequence", "tone included", "at most 1.95 V", "extracted", 3),
    ("pd_entry_kick", "Highest drain-line voltage at PD entry", "no tone", "at most 1.95 V", "extracted", 3),
    ("pd_entry_slope", "Steepest fall of the cells' current at PD entry", "over any 20 ns", "at most 32 mA/us", "extracted", 1),
    ("vcas_settle", "vcas within 2 %, after fc falls", "", "at most 30 ns", "extracted", 1),
    ("vcas_release_mm", "vcas within 2 % after fc falls, under mismatch", "", "at most 30 ns", "extracted", 1),
    ("vgt_hold", "VGT after one refresh window, against the part's own vg", "from 2 % under vg", "at most 0.3 %", "extracted", 3),
    ("vgt_hold_mm", "VGT in a refresh window under mismatch, against each sample's vg", "operating points", "at most 0.3 %", "extracted", 3),
    ("powerup_vgt_mm", "VGT in the init window under mismatch, against each sample's vg", "operating points", "at most 1 %", "extracted", 3),
    ("refresh_droop", "Droop of VGT between two refresh windows", "decaps' insulation 1 Gohm", "at most 0.3 %", "extracted", 3),
    ("refresh_period", "Refresh period", "11264 oscillator cycles", "12 to 30 ms", "extracted", 1),
    ("refresh_vcas", "vcas during a refresh window", "late in a long power-down", "at most 0.1 V", "extracted", 5),
    ("refresh_cells", "Cells' current during a refresh window", "as above", "at most 29 uA", "extracted", 3),
    ("line_match", "Gate against drain section capacitance", "1 GHz", "at most 5 %", "extracted", 2),
    ("cells_current_mm", "Cells' current under mismatch", "", "at most 18 mA", "extracted", 1),
    ("bias_loop_stability", "Least phase margin of the bias loops", "double injection", "at least 45 deg", "extracted", 1),
    ("osc_startup", "Refresh oscillator start-up", "PD rising to its first full-swing edge", "at most 5 us", "extracted", 3),
    ("osc_supply_start", "Refresh oscillator start-up after a supply ramp", "PD rising 50 us after a 1 us, 10 us or 1 ms ramp from 0 V, to the first low pulse", "at most 5 us", "schematic", 2),
    ("osc_dead_start", "Refresh oscillator start-up from a dead reference", "PD high, the reference in its zero-current state, to the first low pulse", "at most 5 us", "schematic", 2),
    ("seq_release", "Sequencer release-count failures", "RTL, self-checking testbench", "0", "RTL", 0),
    ("area_cell", "Area of one gain cell", "bounding box", "reported", "layout", 0),
    ("area_term", "Area of one termination", "bounding box", "reported", "layout", 0),
]


class TableError(Exception):
    pass


def corner_of(where):
    """The corner of a row run with settings of its own ("ss_cold t_ramp=1u"), else where as given."""
    head, *rest = where.split(" ")
    if head in CORNERS and rest and all("=" in part for part in rest):
        return head
    return where


def read_values(path):
    """Row name -> list of (where, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: expected the columns row, where, value, unit")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}: row {record['row']} at {record['where']} has no number: {record['value']!r}")
            rows.setdefault(record["row"], []).append((corner_of(record["where"]), value, record["unit"],
                                                       record.get("netlist", "")))
    if not rows:
        raise TableError(f"{path}: no values")
    return rows


def fmt(value, digits):
    return f"{value:.{digits}f}"


def characteristics(values, rows=CHARACTERISTICS):
    lines = ["| parameter | conditions | min | typ (tt) | max | unit | limit | source |",
             "|---|---|---|---|---|---|---|---|"]
    for name, parameter, conditions, limit, source, digits in rows:
        if name not in values:
            lines.append(f"| {parameter} | {conditions} | | | | | {limit} | not in this run |")
            continue
        entries = values[name]
        numbers = [v for _, v, _, _ in entries]
        unit = entries[0][2]
        typical = [v for where, v, _, _ in entries if where == "tt"]
        if not any(w in CORNERS or " sample" in w for w, _, _, _ in entries):
            lines.append(f"| {parameter} | {conditions} | | {fmt(numbers[0], digits)} | | {unit} | {limit} | {source} |")
            continue
        corners = [c for c in CORNERS if any(w == c for w, _, _, _ in entries)]
        if any("3sigma" in w for w, _, _, _ in entries):
            span = "30 samples at tt, mean less and plus 3 sigma"
        elif any(" sample" in w for w, _, _, _ in entries):
            span = f"{len(entries)} samples at tt"
        elif corners == ["tt"] and conditions:
            span = ""
        elif len(corners) < len(CORNERS):
            span = ", ".join(corners)
        else:
            span = ""
        text = "; ".join(part for part in (conditions, span) if part)
        if len(entries) == 1 and len(corners) == 1:
            low, typical_text, high = "", fmt(numbers[0], digits) if corners == ["tt"] else "", fmt(numbers[0], digits)
            if corners == ["tt"]:
                high = ""
            lines.append(f"| {parameter} | {text} | {low} | {typical_text} | {high} | {unit} | {limit} | {source} |")
            continue
        lines.append(f"| {parameter} | {text} | {fmt(min(numbers), digits)} | "
                     f"{fmt(typical[0], digits) if typical else ''} | {fmt(max(numbers), digits)} | {unit} | {limit} | {source} |")
    return "\n".join(lines)


def power_table(values):
    by_corner = {}
    for name in ("power_corners", "power"):
        for where, value, _, _ in values.get(name, []):
            if where in CORNERS:
                by_corner.setdefault(where, value)
    missing = [c for c in CORNERS if c not in by_corner]
    if missing:
        raise TableError(f"power is missing at {', '.join(missing)} (rows power_corners and power)")
    return ("| corner | " + " | ".join(CORNERS) + " |\n|---|" + "---|" * len(CORNERS) + "\n"
            "| supply power (mW) | " + " | ".join(fmt(by_corner[c], 1) for c in CORNERS) + " |")


def fill(text, name, body, run):
    pattern = re.compile(rf"(<!-- generated: {name} -->\n)(.*?)(<!-- end generated -->)", re.S)
    if not pattern.search(text):
        raise TableError(f"no generated section '{name}' in the datasheet")
    note = f"Generated by doc/datasheet_tables.py from spec/values.csv of {run}.\n\n"
    return pattern.sub(lambda m: m[1] + note + body + "\n" + m[3], text, count=1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("values", help="spec/values.csv of a sign-off run of signoff/listral.toml")
    parser.add_argument("--run", required=True, help="the run's name, as the tables cite it")
    parser.add_argument("--datasheet", default=str(Path(__file__).resolve().parent / "datasheet.md"))
    args = parser.parse_args(argv)
    try:
        values = read_values(args.values)
        path = Path(args.datasheet)
        text = path.read_text()
        text = fill(text, "characteristics", characteristics(values), args.run)
        text = fill(text, "power", power_table(values), args.run)
        path.write_text(text)
    except TableError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
