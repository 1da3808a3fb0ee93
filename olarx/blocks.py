import copy
import os
import re
import subprocess
import time

import numpy as np

from olarx.fingers import NetlistError, number
from olarx.model import Device, interpolate, lna_current, mixer_conversion
from olarx.spectrum import tone_amplitude, tone_phasor
from olarx.waves import MeasurementError, column, read_table, window_mean

TONE = 5.205e9
LO = 5.2e9
LOWER_TONE = 5.19e9
INCIDENT = 2e-3
SETTLE = 100e-9
RECORD = 200e-9
LO_START = 1e-9

# receive block: a differential step on one channel's held terminals at a time, each held for a
# settling time and then averaged over whole lo periods
RECEIVE_STEP = 10e-3
RECEIVE_LO_START = 0.2e-9
RECEIVE_SETTLE = 1.5e-9
RECEIVE_PERIODS = 4
RECEIVE_MAX_STEP = 2e-12

# mixers' own offset while receiving: fixed-seed mismatch samples of the kit's sections that have them
MIXER_OFFSET_SAMPLES = 16
MISMATCH_SECTIONS = ("mos", "res", "cap", "hbt")

# the lowest wlan subcarrier, where the tia's flicker noise counts
LOW_INTERMEDIATE = 312.5e3

# the low-gain setting as the block decks take it, and the prefix of its folder and figures
LOW_SETTING = 1
LOW_PREFIX = "low_gain_"

# the comparator block's search reads thresholds within 8 mV, to 0.25 mV
COMPARATOR_RANGE_MV = 7.8

# matched devices: role, cell and instance; the latch pair is referred through the preamplifier by
# its threshold alone, so it needs no bias run
MATCHED = [
    ("tia_pair", "tia", "XM1P"),
    ("tia_load", "tia", "XM3P"),
    ("tia_return", "tia", "XMRP"),
    ("dac_unit", "dac", "XMU0"),
    ("comparator_pair", "comparator", "XM1"),
    ("comparator_latch", "comparator", "XMI1"),
]


def schematic_devices(path):
    """Kit transistors of a netlisted schematic: instance, model and sizes in um."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path} is missing")
    devices = {}
    for line in open(path):
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or not words[5].startswith("sg13_lv_"):
            continue
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            devices[words[0].upper()] = {
                "kind": words[5][len("sg13_lv_"):],
                "w": number(sizes["w"]) * 1e6,
                "l": number(sizes["l"]) * 1e6,
                "ng": int(number(sizes.get("ng", "1"))),
                "m": int(number(sizes.get("m", "1"))),
            }
        except (KeyError, NetlistError) as error:
            raise MeasurementError(f"{path}: {words[0]} has no readable size ({error})")
    return devices


def device(devices, name):
    if name not in devices:
        raise MeasurementError(f"no device {name} in the schematic")
    return devices[name]


def mirror_ratio(devices, output, reference):
    out, ref = device(devices, output), device(devices, reference)
    if abs(out["l"] - ref["l"]) > 1e-9:
        raise MeasurementError(f"{output} and {reference} differ in length, so they are no mirror")
    return out["w"] * out["m"] / (ref["w"] * ref["m"])


def printed(log, name):
    """A value that ngspice printed as 'name = number'; a missing one fails."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)", re.MULTILINE)
    found = pattern.findall(open(log, errors="replace").read()) if os.path.isfile(log) else []
    if not found:
        raise MeasurementError(f"{log} printed no {name}")
    return float(found[-1])


class Runner:
    """Runs the model's block decks at the corner that signoff gives, in its run folder."""

    def __init__(self, root="."):
        self.root = os.path.abspath(root)
        self.folder = os.environ.get("SIGNOFF_DIR")
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        for name, value in (("SIGNOFF_DIR", self.folder), ("SIGNOFF_HEADER", self.header),
                            ("SIGNOFF_NETLIST", self.netlist)):
            if not value:
                raise MeasurementError(f"{name} is not set")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not np.isfinite(self.vdd):
            raise MeasurementError("SIGNOFF_VDD is not set")
        self.seconds = {}
        self.setting = 0
        self.prefix = ""

    def path(self, name):
        return os.path.join(self.folder, name)

    def run(self, name, body, parameters=None, netlist=True, header=None):
        """Write a deck around one block deck or body, run it, and return its log."""
        lines = [f"olarx model block {name}", f".include {header or self.header}"]
        if netlist:
            lines.append(f".include {self.netlist}")
        for key, value in {"low_setting": self.setting, **(parameters or {})}.items():
            lines.append(f".param {key}={value:.9g}")
        if os.path.isfile(os.path.join(self.root, body)):
            lines.append(f".include {os.path.join(self.root, body)}")
        else:
            lines.append(body)
        lines.append(".end")
        deck = self.path(f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        log = self.path(f"{name}.log")
        errors = self.path(f"{name}.err")

        # ngspice's notes on stderr can land inside a printed line, so the two streams stay apart
        start = time.monotonic()
        with open(log, "w") as output, open(errors, "w") as notes:
            status = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=output,
                                    stderr=notes).returncode
        self.seconds[self.prefix + name] = time.monotonic() - start
        text = open(log, errors="replace").read() + open(errors, errors="replace").read()
        if status != 0 or re.search(r"^\s*Error", text, re.MULTILINE) or "simulation(s) aborted" in text:
            raise MeasurementError(f"the {name} deck failed, see {log} and {errors}")
        return log

    def table(self, name, axis, least=2):
        return read_table(self.path(name), axis, least)

    def low_setting(self):
        """A runner whose decks take the low-gain setting. They run in a folder of their own, since
        a block deck writes the same tables in either setting, and their seconds join this one's."""
        other = copy.copy(self)
        other.folder = self.path(LOW_PREFIX.rstrip("_"))
        os.makedirs(other.folder, exist_ok=True)
        other.setting = LOW_SETTING
        other.prefix = LOW_PREFIX
        return other

    def mismatch_header(self, seed):
        """The corner's header with the kit's mismatch sections and another seed."""
        lines = open(self.header).read().splitlines()
        seeded = 0
        for index, line in enumerate(lines):
            words = line.split()
            if len(words) == 3 and words[0].lower() == ".lib" and words[2].split("_")[0] in MISMATCH_SECTIONS:
                lines[index] = f"{words[0]} {words[1]} {words[2]}_mismatch"
            elif re.match(r"\.option\s.*\bseed=\d+", line):
                lines[index] = re.sub(r"\bseed=\d+", f"seed={seed}", line)
                seeded += 1
        if seeded != 1:
            raise MeasurementError(f"{self.header} has {seeded} seed options, not one")
        path = self.path(f"header_seed_{seed}.spice")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return path


def complex_column(table, name):
    return column(table, f"{name}_re") + 1j * column(table, f"{name}_im")


def lna_tables(runner, blocks):
    short = runner.table("rf_short.txt", "frequency")
    output = runner.table("rf_output.txt", "frequency")
    noise = runner.table("rf_noise.txt", "frequency")
    harmonic = runner.table("rf_harmonic.txt", "frequency", 1)
    blocks["rf_frequency"] = column(short, "frequency")
    blocks["short_circuit"] = complex_column(short, "short")
    blocks["output_impedance"] = complex_column(output, "output")
    blocks["lna_noise"] = column(noise, "lna_noise")
    blocks["harmonic_frequency"] = column(harmonic, "frequency")[0]
    blocks["harmonic_impedance"] = complex_column(harmonic, "output")[0]
    return short


def rf_block(runner, blocks):
    log = runner.run("rf", "benches/model/rf.sp")
    short = lna_tables(runner, blocks)
    blocks["mixer_impedance"] = complex_column(short, "mixer")
    blocks["switch_ohm"] = printed(log, "switch_ohm")


def lna_block(runner, blocks):
    """The rf block's lna figures alone, for the low setting, where the mixers' static impedance and
    the switch resistance stay as they are."""
    runner.run("lna", "benches/model/lna.sp")
    lna_tables(runner, blocks)


def baseband_block(runner, blocks):
    log = runner.run("baseband", "benches/model/baseband.sp")
    ac = runner.table("baseband_ac.txt", "frequency")
    rf = runner.table("baseband_rf.txt", "frequency", 1)
    noise = runner.table("baseband_noise.txt", "frequency")
    base = printed(log, "output_mv_0")
    weights = [printed(log, f"output_mv_{2**bit}") - base for bit in range(6)]
    blocks["dac_output_mv"] = np.array([base + sum(weights[bit] for bit in range(6) if code >> bit & 1)
                                        for code in range(64)])
    swing = printed(log, "output_mv_33") - printed(log, "output_mv_31")
    if abs(swing) < 1e-6:
        raise MeasurementError("the dac does not move the output about mid-scale")
    blocks["preamplifier_gain"] = abs((printed(log, "preamp_mv_33") - printed(log, "preamp_mv_31")) / swing)
    blocks["baseband_frequency"] = column(ac, "frequency")
    blocks["transimpedance"] = complex_column(ac, "transimpedance")
    blocks["input_impedance"] = complex_column(ac, "input")
    blocks["park_ohm"] = abs(complex_column(ac, "park")[0])
    blocks["rf_input_frequency"] = column(rf, "frequency")[0]
    blocks["rf_input_impedance"] = complex_column(rf, "input")[0]
    blocks["noise_frequency"] = column(noise, "frequency")
    blocks["tia_noise"] = column(noise, "tia_noise")
    for name in ("tia_reference_ua", "tia_return_ua", "dac_reference_ua", "comparator_reference_ua", "input_cm_v",
                 "output_cm_v"):
        blocks[name] = abs(printed(log, name))


def parallel_network(impedance_1, frequency_1, impedance_3, frequency_3):
    """A parallel r, l and c that meets one impedance exactly and the susceptance of the other."""
    w1, w3 = 2 * np.pi * frequency_1, 2 * np.pi * frequency_3
    y1, y3 = 1 / impedance_1, 1 / impedance_3
    # b = w c - 1 / (w l) at both frequencies
    capacitance, inverse_inductance = np.linalg.solve([[w1, -1 / w1], [w3, -1 / w3]], [y1.imag, y3.imag])
    if y1.real <= 0 or capacitance <= 0 or inverse_inductance <= 0:
        raise MeasurementError(f"no parallel rlc meets {impedance_1:.4g} and {impedance_3:.4g} ohm")
    return 1 / y1.real, 1 / inverse_inductance, capacitance


def network_admittance(network, frequency):
    omega = 2 * np.pi * frequency
    return (1 / network["source_r"] + 1 / (1j * omega * network["source_l"])
            + 1j * omega * network["source_c"])


def mixer_block(runner, blocks):
    """Both mixers switching between the lna's norton network and the tias' input impedance, with
    an upper and a lower sideband tone at two intermediate frequencies."""
    intermediate = abs(TONE - LO)
    source_r, source_l, source_c = parallel_network(
        interpolate(blocks["rf_frequency"], blocks["output_impedance"], TONE), TONE,
        blocks["harmonic_impedance"], blocks["harmonic_frequency"])
    side = interpolate(blocks["baseband_frequency"], blocks["input_impedance"], intermediate) / 2
    if side.real <= 0 or side.imag < 0:
        raise MeasurementError(f"the tia input impedance {2 * side:.4g} ohm is no series r and l")
    bypass = -1 / (2 * np.pi * blocks["rf_input_frequency"] * (blocks["rf_input_impedance"] / 2).imag)
    if bypass <= 0:
        raise MeasurementError("the tia inputs are not capacitive at the lo frequency")
    currents = {"upper": abs(lna_current(blocks, TONE)) * INCIDENT,
                "lower": abs(lna_current(blocks, LOWER_TONE)) * INCIDENT}
    parameters = {
        "f_rf": TONE, "f_lower": LOWER_TONE, "f_lo": LO, "lo_start": LO_START,
        "source_current": currents["upper"], "lower_current": currents["lower"],
        "source_r": source_r, "source_l": source_l, "source_c": source_c, "hold_r": 1e6,
        "baseband_r": side.real, "baseband_l": max(side.imag / (2 * np.pi * intermediate), 1e-12),
        "baseband_c": bypass, "input_cm": blocks["input_cm_v"],
    }
    runner.run("mixer", "benches/model/mixer.sp", parameters)
    table = runner.table("mixer.txt", "time")
    time_axis = column(table, "time")
    start = LO_START + SETTLE
    stop = start + RECORD

    # each source is a sine from lo_start into rfp, and the network takes its share of the rf voltage
    for name, tone in (("upper", TONE), ("lower", LOWER_TONE)):
        drive = currents[name] * np.exp(-1j * (np.pi / 2 + 2 * np.pi * tone * LO_START))
        voltage = tone_phasor(time_axis, column(table, "rf"), tone, start, stop)
        into_mixers = drive - voltage * network_admittance(parameters, tone)
        baseband = [abs(tone_phasor(time_axis, column(table, channel), abs(tone - LO), start, stop))
                    for channel in ("baseband_i", "baseband_q")]
        blocks[f"mixer_impedance_{name}"] = voltage / into_mixers
        blocks[f"mixer_switching_{name}"] = min(baseband) / abs(into_mixers)
        if name == "upper":
            blocks["mixer_conversion"] = min(baseband) / currents[name]
    blocks["mixer_network"] = parameters


def device_block(runner, blocks, cells="build/cells"):
    """gm over Id of each matched device, alone and diode-connected at its current in the block."""
    tia = schematic_devices(os.path.join(cells, "tia.spice"))
    dac = schematic_devices(os.path.join(cells, "dac.spice"))
    comparator = schematic_devices(os.path.join(cells, "comparator.spice"))
    schematics = {"tia": tia, "dac": dac, "comparator": comparator}
    pair = blocks["tia_reference_ua"] * 1e-6 * mirror_ratio(tia, "XMT", "XMPB") / 2
    currents = {
        "tia_pair": pair,
        "tia_load": pair,
        "tia_return": blocks["tia_return_ua"] * 1e-6 * mirror_ratio(tia, "XMRP", "XMNB"),
        "dac_unit": blocks["dac_reference_ua"] * 1e-6 * mirror_ratio(dac, "XMU0", "XMD"),
        "comparator_pair": blocks["comparator_reference_ua"] * 1e-6 * mirror_ratio(comparator, "XMT", "XMB") / 2,
    }
    elements = ["vdd vdd 0 {vdd}"]
    control = [".control", "op"]
    for role, cell, name in MATCHED:
        if role not in currents:
            continue
        size = device(schematics[cell], name)
        node = f"d_{role}"
        sizes = f"w={size['w'] * size['m']:.6g}u l={size['l']:.6g}u ng={size['ng'] * size['m']}"
        if size["kind"] == "nmos":
            elements.append(f"x{role} {node} {node} 0 0 sg13_lv_nmos {sizes}")
            elements.append(f"i{role} vdd {node} {currents[role]:.6g}")
        else:
            elements.append(f"x{role} {node} {node} vdd vdd sg13_lv_pmos {sizes}")
            elements.append(f"i{role} {node} 0 {currents[role]:.6g}")
        control.append(f"let gm_{role} = @n.x{role}.nsg13_lv_{size['kind']}[gm]")
        control.append(f"print gm_{role}")
    control.append(".endc")
    log = runner.run("devices", "\n".join(elements + control), netlist=False)
    blocks["devices"] = {}
    for role, cell, name in MATCHED:
        size = device(schematics[cell], name)
        gm_over_id = printed(log, f"gm_{role}") / currents[role] if role in currents else None
        blocks["devices"][role] = Device(size["kind"], size["w"] * size["m"], size["l"], gm_over_id)
    blocks["pair_current"] = currents["tia_pair"]
    blocks["load_current"] = currents["tia_load"]
    blocks["return_current"] = currents["tia_return"]


def held_currents(table, start, end):
    """Each channel's mean current out of its held terminals over a window, p less n."""
    time_axis = column(table, "time")
    return np.array([window_mean(time_axis, column(table, positive), start, end)
                     - window_mean(time_axis, column(table, negative), start, end)
                     for positive, negative in (("bbip", "bbin"), ("bbqp", "bbqn"))])


def window_admittance(table, lo_start, window, period, periods, step):
    """Admittance matrix from the receive block's four windows: +step and -step on i, then on q.
    Each channel's current is the mean over the last whole lo periods of a window, p less n."""
    currents = np.empty((4, 2))
    for window_index in range(4):
        end = lo_start + (window_index + 1) * window
        currents[window_index] = held_currents(table, end - periods * period, end)
    # each pair of windows moves the driven channel by two steps
    return np.column_stack([currents[0] - currents[1], currents[2] - currents[3]]) / (2 * step)


def receive_block(runner, blocks):
    """The lna and both mixers with the lo running and the baseband terminals held."""
    period = 1 / LO
    parameters = {
        "f_lo": LO, "lo_start": RECEIVE_LO_START, "input_cm": blocks["input_cm_v"], "step": RECEIVE_STEP,
        "settle": RECEIVE_SETTLE, "periods": RECEIVE_PERIODS, "max_step": RECEIVE_MAX_STEP, "windows": 4,
    }
    runner.run("receive", "benches/model/receive.sp", parameters)
    table = runner.table("receive.txt", "time")
    window = RECEIVE_SETTLE + RECEIVE_PERIODS * period
    blocks["receive_admittance"] = window_admittance(table, RECEIVE_LO_START, window, period,
                                                     RECEIVE_PERIODS, RECEIVE_STEP)


def mixer_offset_block(runner, blocks, samples=MIXER_OFFSET_SAMPLES):
    """Current out of each channel's held baseband terminals with the lo running, p less n, for
    mismatch samples of the lna and both mixers. It settles within the first nanosecond."""
    period = 1 / LO
    parameters = {
        "f_lo": LO, "lo_start": RECEIVE_LO_START, "input_cm": blocks["input_cm_v"], "step": 0,
        "settle": RECEIVE_SETTLE, "periods": RECEIVE_PERIODS, "max_step": RECEIVE_MAX_STEP, "windows": 1,
    }
    currents = np.empty((samples, 2))
    for sample in range(samples):
        name = f"mixer_offset_{sample + 1}"
        runner.run(name, "benches/model/receive.sp", parameters, header=runner.mismatch_header(sample + 1))
        os.replace(runner.path("receive.txt"), runner.path(f"{name}.txt"))
        end = RECEIVE_LO_START + RECEIVE_SETTLE + RECEIVE_PERIODS * period
        currents[sample] = held_currents(runner.table(f"{name}.txt", "time"), end - RECEIVE_PERIODS * period, end)
    blocks["mixer_offset_a"] = currents


def receive_noise_block(runner, blocks):
    """The i channel's input noise with the running mixers' admittance in place of the mixers."""
    matrix = np.asarray(blocks["receive_admittance"], dtype=float)
    parameters = {"g_ii": matrix[0, 0], "g_iq": matrix[0, 1], "g_qi": matrix[1, 0], "g_qq": matrix[1, 1]}
    runner.run("receive_noise", "benches/model/receive_noise.sp", parameters)
    noise = runner.table("receive_noise.txt", "frequency")
    blocks["receive_noise_frequency"] = column(noise, "frequency")
    blocks["receive_noise"] = column(noise, "receive_noise")


def comparator_threshold_mv(log):
    """The comparator block's threshold; one at the edge of the search range or beyond is no reading."""
    threshold = printed(log, "comparator_offset_mv")
    if not abs(threshold) < COMPARATOR_RANGE_MV:
        raise MeasurementError(f"the comparator's threshold {threshold:g} mV lies outside its search range")
    return threshold


def comparator_block(runner, blocks):
    """The drawn comparator's threshold without mismatch, at the tia's output common mode."""
    log = runner.run("comparator", "benches/model/comparator.sp", {"cm": blocks["output_cm_v"]})
    blocks["comparator_offset_mv"] = comparator_threshold_mv(log)


# compression block: a tone at the lo stepped through geometric levels of the incident wave, each
# read over whole lo periods once settled. The low setting's levels start where the tias' current
# is still inside the channel runs at a step of 21 dB, and reach past its 1 dB point.
COMPRESSION_LEVELS = {0: (1e-3, 80e-3, 12), LOW_SETTING: (12e-3, 560e-3, 13)}
COMPRESSION_LEAD = 4e-9
COMPRESSION_SETTLE = 2.5e-9
COMPRESSION_PERIODS = 4
COMPRESSION_RISE = 50e-12

# baseband tones block: two tones whose third-order products fall at 5 and 12.5 MHz, then a single
# tone, each level given as the incident wave whose current it is in the small-signal model. Every
# window is read over whole periods of all four frequencies.
SINGLE_INTERMEDIATE = 5e6
LOW_INTERMEDIATE_TONE = 7.5e6
HIGH_INTERMEDIATE_TONE = 10e6
SINGLE_SMALLEST = 1e-3
SINGLE_LARGEST = 80e-3
SINGLE_COUNT = 17
DOUBLE_SMALLEST = 1e-3
DOUBLE_LARGEST = 32e-3
DOUBLE_COUNT = 11
TONES_SETTLE = 150e-9
TONES_RECORD = 400e-9
TONES_RISE = 5e-9
TONES_MAX_STEP = 0.5e-9


def geometric_levels(smallest, largest, count):
    return smallest * (largest / smallest) ** (np.arange(count) / (count - 1))


def compression_block(runner, blocks):
    """The lna's fundamental current into both running mixers, p less n over two, at each level of
    a tone at the lo frequency."""
    smallest, largest, count = COMPRESSION_LEVELS[runner.setting]
    period = 1 / LO
    parameters = {
        "f_rf": LO, "f_lo": LO, "lo_start": RECEIVE_LO_START, "input_cm": blocks["input_cm_v"],
        "baseband_r": blocks["mixer_network"]["baseband_r"], "baseband_c": blocks["mixer_network"]["baseband_c"],
        "smallest": smallest, "largest": largest, "count": count,
        "lead": COMPRESSION_LEAD, "settle": COMPRESSION_SETTLE, "periods": COMPRESSION_PERIODS,
        "rise": COMPRESSION_RISE, "max_step": RECEIVE_MAX_STEP,
    }
    runner.run("compression", "benches/model/compression.sp", parameters)
    table = runner.table("compression.txt", "time")
    time_axis, current = column(table, "time"), column(table, "current")
    window = COMPRESSION_SETTLE + COMPRESSION_PERIODS * period
    phasors = []
    for level in range(count):
        start = RECEIVE_LO_START + COMPRESSION_LEAD + level * window + COMPRESSION_SETTLE
        phasors.append(tone_phasor(time_axis, current, LO, start, start + COMPRESSION_PERIODS * period))
    blocks["compression_incident"] = geometric_levels(smallest, largest, count)
    blocks["compression_current"] = np.array(phasors)


def baseband_tones_block(runner, blocks):
    """The i channel's output and the current into its tia's inputs, p less n over two, at each
    level of two tones and of a single tone, from a norton source with the running mixers'
    conductance across it."""
    per_incident = abs(lna_current(blocks, TONE)) * mixer_conversion(blocks, TONE, LO)
    parameters = {
        "g_ii": blocks["receive_admittance"][0][0],
        "f_single": SINGLE_INTERMEDIATE, "f_low": LOW_INTERMEDIATE_TONE, "f_high": HIGH_INTERMEDIATE_TONE,
        "single_smallest": SINGLE_SMALLEST * per_incident, "single_largest": SINGLE_LARGEST * per_incident,
        "single_count": SINGLE_COUNT,
        "double_smallest": DOUBLE_SMALLEST * per_incident, "double_largest": DOUBLE_LARGEST * per_incident,
        "double_count": DOUBLE_COUNT,
        "settle": TONES_SETTLE, "record": TONES_RECORD, "rise": TONES_RISE, "max_step": TONES_MAX_STEP,
    }
    runner.run("baseband_tones", "benches/model/baseband_tones.sp", parameters)
    table = runner.table("baseband_tones.txt", "time")
    time_axis, output, current = column(table, "time"), column(table, "output"), column(table, "current")
    window = TONES_SETTLE + TONES_RECORD

    def phasors(value, slot, frequencies):
        start = slot * window + TONES_SETTLE
        return [tone_phasor(time_axis, value, f, start, start + TONES_RECORD) for f in frequencies]

    tones = (LOW_INTERMEDIATE_TONE, HIGH_INTERMEDIATE_TONE)
    products = (2 * LOW_INTERMEDIATE_TONE - HIGH_INTERMEDIATE_TONE,
                2 * HIGH_INTERMEDIATE_TONE - LOW_INTERMEDIATE_TONE)
    double = range(DOUBLE_COUNT)
    single = range(DOUBLE_COUNT, DOUBLE_COUNT + SINGLE_COUNT)
    blocks["tone_frequency"] = SINGLE_INTERMEDIATE
    blocks["two_tone_frequency"] = tones
    blocks["tone_source"] = geometric_levels(SINGLE_SMALLEST, SINGLE_LARGEST, SINGLE_COUNT) * per_incident
    blocks["two_tone_source"] = geometric_levels(DOUBLE_SMALLEST, DOUBLE_LARGEST, DOUBLE_COUNT) * per_incident
    blocks["tone_current"] = np.array([phasors(current, k, [SINGLE_INTERMEDIATE])[0] for k in single])
    blocks["tone_output"] = np.array([phasors(output, k, [SINGLE_INTERMEDIATE])[0] for k in single])
    blocks["two_tone_current"] = np.array([phasors(current, k, tones) for k in double])
    blocks["two_tone_output"] = np.array([phasors(output, k, tones) for k in double])
    blocks["two_tone_product"] = np.array([phasors(output, k, products) for k in double])


def simulate_blocks(root=".", receiving=True):
    """The block runs; the gain alone needs only the first four, and the rest feed the offset, noise
    and large-signal figures."""
    runner = Runner(root)
    blocks = {}
    rf_block(runner, blocks)
    baseband_block(runner, blocks)
    mixer_block(runner, blocks)
    device_block(runner, blocks)
    if receiving:
        receive_block(runner, blocks)
        mixer_offset_block(runner, blocks)
        receive_noise_block(runner, blocks)
        comparator_block(runner, blocks)
        compression_block(runner, blocks)
        baseband_tones_block(runner, blocks)
    return runner, blocks


def low_setting_blocks(runner, blocks):
    """The block runs that change with the gain setting, again with low_gain high: the lna's
    current and output, the running mixers on it, their baseband admittance and the noise through
    it, and the lna's compression. The baseband stage, the devices, the comparator and the mixers'
    own offsets are the high setting's. Returns the low setting's blocks and their seconds."""
    low = dict(blocks)
    before = set(runner.seconds)
    low_runner = runner.low_setting()
    for block in (lna_block, mixer_block, receive_block, receive_noise_block, compression_block):
        block(low_runner, low)
    return low, sum(seconds for name, seconds in runner.seconds.items() if name not in before)
