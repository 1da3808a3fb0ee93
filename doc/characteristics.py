"""Write the datasheet's electrical characteristics from the folders of one signoff run."""
import csv
import re
import sys
from pathlib import Path

# label, conditions, configuration, rows or model figure, unit, limit, source
ENTRIES = [
    ("Conversion gain, lower of I and Q", "5.205 GHz tone, LO 5.2 GHz, after wake-up and trim",
     "olarx", ["conversion_gain"], "dB", "20 min", "extracted"),
    ("Conversion gain", "same tone, block runs at the same corner", "olarx", "model.gain_db", "dB", "20 min",
     "model"),
    ("Model less transistor gain, magnitude", "same tone, settling and window", "olarx", ["model_agreement"],
     "dB", "1 max", "model and extracted"),
    ("Conversion gain, lower sideband", "5.19 GHz tone, LO 5.2 GHz, block runs", "olarx", "model.lower_gain_db",
     "dB", "", "model"),
    ("Model less transistor gain, lower sideband, magnitude", "5.19 GHz tone converted with the 5.205 GHz tone",
     "olarx", ["model_agreement_lower"], "dB", "1 max", "model and extracted"),
    ("Gain across the channel, largest less smallest", "tones 2.5, 5 and 10 MHz either side of a 5.2 GHz LO",
     "olarx", "model.channel_db", "dB", "", "model"),
    ("Gain across the channel, largest less smallest", "the same tones about a 5.15 GHz LO", "olarx",
     "model.channel_low_db", "dB", "", "model"),
    ("Gain across the channel, largest less smallest", "the same tones about a 5.35 GHz LO", "olarx",
     "model.channel_high_db", "dB", "", "model"),
    ("Active power", "receiving, tt only", "olarx", ["active_power"], "mW", "16 max", "extracted"),
    ("LNA noise figure", "5.2 GHz, with its mixer load", "olarx", ["lna_nf"], "dB", "5 max", "extracted"),
    ("Receiver noise figure, double sideband", "receiving, LNA and TIA noise at a 5 MHz IF", "olarx",
     "model_receiving.nf_db", "dB", "", "model estimate"),
    ("Receiver noise figure, double sideband", "receiving, LNA and TIA noise at a 312.5 kHz IF", "olarx",
     "model_receiving.nf_low_db", "dB", "", "model estimate"),
    ("Input reflection S11, differential", "worst from 5.15 to 5.35 GHz", "olarx", ["s11"], "dB", "-8 max",
     "extracted"),
    ("Baseband bandwidth", "-3 dB, 2 pF on each pin", "olarx", ["baseband_bandwidth"], "MHz", "10 min",
     "extracted"),
    ("TIA differential phase margin", "mixer parked and one phase on", "olarx", ["tia_stability"], "deg",
     "45 min", "extracted"),
    ("TIA common-mode phase margin", "mixer parked and one phase on", "olarx", ["cmfb_stability"], "deg",
     "45 min", "extracted"),
    ("Offset before trim, magnitude", "LO parked, corners, and 16 samples at tt", "olarx",
     ["offset_before_trim", "offset_before_trim_mc"], "mV", "", "extracted"),
    ("Residual offset after trim, magnitude", "LO parked, corners, and 16 samples at every corner", "olarx",
     ["offset_residual", "offset_residual_mc", "offset_residual_mc_corners", "offset_residual_mc_fast_hot",
      "ramp_offset"], "mV", "12 max", "extracted"),
    ("Residual offset sigma", "1000 draws at each corner", "olarx", "model.residual_sigma_mv", "mV", "", "model"),
    ("Offset while receiving, magnitude", "LO running after ready, no tone, 16 samples at tt", "olarx",
     ["receive_offset"], "mV", "12 max", "extracted"),
    ("Mean output while converting, magnitude", "gain window of the conversion, corners", "olarx",
     ["chain_offset"], "mV", "12 max", "extracted"),
    ("Offset sigma while receiving, worse channel", "1000 draws at each corner", "olarx",
     "model_receiving.receive_sigma_mv", "mV", "", "model"),
    ("Draws within 12 mV while receiving, both channels", "1000 draws at each corner", "olarx",
     "model_receiving.receive_yield", "", "", "model"),
    ("Mixers' own offset sigma while receiving, worse channel", "16 block samples at each corner", "olarx",
     "model_receiving.mixer_offset_sigma_mv", "mV", "", "model"),
    ("LO power at the antenna, differential", "receiving, no tone, 16 samples at tt", "olarx", ["lo_antenna"],
     "dBm", "-65 max", "extracted"),
    ("LO power at the antenna, common mode", "receiving, no tone, 16 samples at tt", "olarx",
     ["lo_antenna_common"], "dBm", "-65 max", "extracted"),
    ("Output drift at a fixed code, magnitude", "first to last decision, 16 samples at ss_cold and ff_cold",
     "olarx", ["search_drift"], "mV", "1 max", "extracted"),
    ("Draws within the residual offset limit", "1000 draws at each corner", "olarx", "model.offset_yield", "", "0.99 min",
     "model"),
    ("Final code from the end of its range", "corners and samples", "olarx", ["trim_range", "trim_range_mc"],
     "LSB", "1 min", "extracted"),
    ("DAC step at the output", "one LSB", "olarx", "model.step_mv", "mV", "", "model"),
    ("Enable to ready", "outputs settled inside 12 mV", "olarx",
     ["ready_time", "ready_time_mc_corners", "ready_time_mc_fast_hot", "ramp_ready_time"], "us", "2 max",
     "extracted"),
    ("Output common mode after a supply ramp", "en high through a 1 us ramp from 0 V", "olarx",
     ["ramp_output_cm", "ramp_output_cm_high", "ramp_output_cm_fast_hot"], "V", "0.3 to 0.4", "extracted"),
    ("Bias start-up to 2 %", "after en, and after a 1 us supply ramp from 0 V with en high", "olarx",
     ["bias_startup"], "ns", "300 max", "extracted"),
    ("Power-down current", "en low, clk running, ff at 85 C", "olarx", ["powerdown_current"], "uA", "10 max",
     "extracted"),
    ("Gain step, LNA current into the mixers, high over low setting", "5.2 GHz, mixer load", "olarx",
     ["gain_step"], "dB", "15 to 21", "extracted"),
    ("Conversion gain, low setting", "5.205 GHz tone, LO 5.2 GHz, block runs", "olarx",
     "model_receiving.low_gain_db", "dB", "", "model"),
    ("Input reflection S11, differential, low setting", "worst from 5.15 to 5.35 GHz", "olarx", ["s11_low"], "dB",
     "-8 max", "extracted"),
    ("LNA noise figure, low setting", "5.2 GHz, with its mixer load", "olarx", "noise.low_gain_nf_db", "dB", "",
     "extracted"),
    ("Receiver noise figure, low setting", "receiving, 5 MHz IF", "olarx", "model_receiving.low_gain_nf_db", "dB",
     "", "model estimate"),
    ("Input P1dB, low setting", "5.205 GHz tone", "olarx", ["model_p1db_low"], "dBm", "-16 min", "model"),
    ("In-band IIP3 per tone, low setting", "7.5 and 10 MHz above a 5.2 GHz LO", "olarx",
     "model_receiving.low_gain_iip3_dbm", "dBm", "", "model"),
    ("Offset while receiving, low setting, magnitude", "code trimmed in the high setting, tt", "olarx",
     ["receive_offset_low"], "mV", "12 max", "extracted"),
    ("Offset sigma while receiving, low setting, worse channel", "1000 draws at each corner", "olarx",
     "model_receiving.low_gain_receive_sigma_mv", "mV", "", "model"),
    ("Baseband settling after a change of setting", "within 1 mV of the final mean, tt", "olarx",
     ["setting_settling"], "ns", "100 max", "extracted"),
    ("LNA current after a change of setting", "within 2% of its final amplitude", "olarx", ["current_recovery"],
     "ns", "20 max", "extracted"),
    ("Power-down current, low_gain high", "en low, clk running, ff at 85 C", "olarx", ["powerdown_low_gain"], "uA",
     "10 max", "extracted"),
    ("TIA loop margin, drawn cell alone", "five corners", "tia", ["tia_loop_margin"], "deg", "45 min",
     "drawn cell"),
    ("DAC smallest step, drawn cell alone", "five corners, 16 samples", "dac", ["dac_monotonic"], "LSB",
     "0.5 min", "drawn cell"),
    ("Comparator offset, drawn cell alone", "five corners, 16 samples", "comparator", ["comparator_offset"], "mV",
     "6 max", "drawn cell"),
    ("Comparator offset without mismatch, drawn cell alone", "five corners", "comparator",
     ["comparator_systematic_offset"], "mV", "0.5 max", "drawn cell"),
    ("LNA noise figure, drawn core alone", "five corners, coils and mixer load", "lna", ["lna_nf_drawn"], "dB",
     "5 max", "drawn cell"),
    ("Mixer switch on-resistance, drawn cell alone", "five corners, LO high", "mixer", ["mixer_on_resistance"],
     "ohm", "80 max", "drawn cell"),
    ("Bias start-up, drawn cell alone", "five corners", "bias", ["bias_startup_drawn"], "ns", "300 max",
     "drawn cell"),
]


def row_values(run, config, rows):
    path = run / config / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    values = []
    seen = set()
    with open(path) as handle:
        for record in csv.DictReader(handle):
            if record["row"] in rows and record["value"]:
                values.append((record["where"], float(record["value"])))
                seen.add(record["row"])
    missing = set(rows) - seen
    if missing:
        raise SystemExit(f"{path} holds no value of {', '.join(sorted(missing))}")
    return values


def model_values(run, config, figure):
    bench, name = figure.split(".")
    values = []
    for folder in sorted(path for path in (run / config / "spec" / bench).glob("*") if path.is_dir()):
        # a command bench prints into command.log, a deck into ngspice's run.log
        for name_of_log in ("command.log", "run.log"):
            log = folder / name_of_log
            found = re.findall(rf"^{name} = (\S+)$", log.read_text(), re.MULTILINE) if log.exists() else []
            if found:
                values.append((folder.name, float(found[-1])))
                break
    if not values:
        raise SystemExit(f"no {figure} in {run / config / 'spec' / bench}")
    return values


def number(value):
    return f"{value:#.3g}".rstrip(".") if abs(value) < 1000 else f"{value:,.0f}"


def table(run):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Parameter",
        "     - Conditions",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Limit",
        "     - From",
    ]
    for label, conditions, config, source, unit, limit, kind in ENTRIES:
        if isinstance(source, str):
            values = model_values(run, config, source)
        else:
            values = row_values(run, config, source)
        if "magnitude" in label:
            values = [(where, abs(value)) for where, value in values]
        numbers = [value for _, value in values]
        typical = [value for where, value in values if where == "tt"]
        cells = [label, conditions, number(min(numbers)), number(typical[0]) if typical else "",
                 number(max(numbers)), unit, limit, kind]
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    commit = sys.argv[2] if len(sys.argv) > 2 else "the working tree"
    text = (f".. generated by doc/characteristics.py from the signoff run of {commit}; do not edit\n\n"
            f"Every figure of this table comes from the CI run of commit {commit}.\n\n" + table(run))
    Path("doc/characteristics.rst").write_text(text)
