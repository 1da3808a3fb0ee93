import numpy as np

from olarx.waves import MeasurementError

BOLTZMANN = 1.380649e-23
NOISE_TEMPERATURE = 290.0
SOURCE_OHM = 100.0
IDEAL_CONVERSION = np.sqrt(2) / np.pi

# kit mismatch of one device, over the square root of its gate area in um2
THRESHOLD_MISMATCH_V = {"nmos": 3.9e-3, "pmos": 2.2e-3}
CURRENT_FACTOR_MISMATCH = {"nmos": 0.005, "pmos": 0.0033}

BITS = 6
OFFSET_LIMIT_MV = 12.0


class Device:
    """One drawn device of a matched pair: its kind, its gate area and its gm over Id, if it was run."""

    def __init__(self, kind, width_um, length_um, gm_over_id=None):
        if kind not in THRESHOLD_MISMATCH_V:
            raise MeasurementError(f"no mismatch coefficients for a device of kind {kind}")
        if width_um <= 0 or length_um <= 0:
            raise MeasurementError(f"a device of {width_um} by {length_um} um has no gate area")
        self.kind = kind
        self.area = width_um * length_um
        self.gm_over_id = gm_over_id

    def threshold_sigma(self):
        return THRESHOLD_MISMATCH_V[self.kind] / np.sqrt(self.area)

    def current_sigma(self):
        """Relative drain current sigma of one device at its own bias."""
        if self.gm_over_id is None:
            raise MeasurementError("a device with no bias run has no current sigma")
        beta = CURRENT_FACTOR_MISMATCH[self.kind] / np.sqrt(self.area)
        return np.hypot(beta, self.gm_over_id * self.threshold_sigma())


def figure(blocks, name):
    """One figure of the block runs; a missing one fails, so the model never runs on a default."""
    if name not in blocks:
        raise MeasurementError(f"the block runs gave no {name}")
    return blocks[name]


def pair_sigma(one_device_sigma):
    return np.sqrt(2.0) * one_device_sigma


def interpolate(axis, values, at):
    """Complex values at one point of a rising axis; an axis that does not reach it fails."""
    axis = np.asarray(axis, dtype=float)
    values = np.asarray(values)
    if len(axis) == 0 or at < axis[0] or at > axis[-1]:
        raise MeasurementError(f"{at:g} lies outside the simulated range")
    return np.interp(at, axis, values.real) + 1j * np.interp(at, axis, values.imag)


# conversion gain

def lna_current(blocks, frequency):
    """Loop current of the lna into a short, per volt of the incident wave E/2."""
    return 2.0 * interpolate(figure(blocks, "rf_frequency"), figure(blocks, "short_circuit"), frequency)


def load_share(blocks, frequency):
    """Share of the lna current that enters the mixers with one phase on, from the norton source."""
    output = interpolate(figure(blocks, "rf_frequency"), figure(blocks, "output_impedance"), frequency)
    mixer = interpolate(figure(blocks, "rf_frequency"), figure(blocks, "mixer_impedance"), frequency)
    return output / (output + mixer)


def transimpedance(blocks, frequency):
    return interpolate(figure(blocks, "baseband_frequency"), figure(blocks, "transimpedance"), frequency)


def sideband(tone, lo):
    return "upper" if tone >= lo else "lower"


def running_share(blocks, tone, lo):
    """Share of the lna current that enters the running mixers. Their rf-side impedance is the
    baseband impedance moved up to the lo, and its conjugate on the lower sideband, so where the
    lna's output is not real the two sidebands divide the current differently."""
    output = interpolate(figure(blocks, "rf_frequency"), figure(blocks, "output_impedance"), tone)
    mixer = figure(blocks, f"mixer_impedance_{sideband(tone, lo)}")
    return output / (output + mixer)


def mixer_conversion(blocks, tone, lo):
    """Baseband current of the worse channel per ampere of the lna's norton current."""
    return abs(running_share(blocks, tone, lo)) * figure(blocks, f"mixer_switching_{sideband(tone, lo)}")


def conversion_gain(blocks, tone, lo):
    """Differential output over the incident wave: the lna's current, the share of it that the
    running mixers take on the tone's sideband and switch to the intermediate frequency, and the
    tia's transimpedance there."""
    intermediate = abs(tone - lo)
    current = abs(lna_current(blocks, tone)) * mixer_conversion(blocks, tone, lo)
    return current * abs(transimpedance(blocks, intermediate))


def conversion_gain_db(blocks, tone, lo):
    return 20 * np.log10(conversion_gain(blocks, tone, lo))


def static_conversion(blocks, tone):
    """The switching mixer's share with square switching and a static load, for comparison."""
    return IDEAL_CONVERSION * abs(load_share(blocks, tone))


# noise

def noise_figure_db(blocks, tone, lo, noise="tia_noise", axis="noise_frequency"):
    """Double-sideband noise figure: the lna's own input-referred noise, and the tia's input noise
    current referred through the mixer to the incident wave, against the source's noise from both
    sidebands. The tia's noise is one of the block runs' curves, parked or receiving."""
    source = 4 * BOLTZMANN * NOISE_TEMPERATURE * SOURCE_OHM
    lna = np.interp(tone, figure(blocks, "rf_frequency"), figure(blocks, "lna_noise"))
    intermediate = abs(tone - lo)
    tia = interpolate(figure(blocks, axis), figure(blocks, noise), intermediate).real
    if not tia >= 0:
        raise MeasurementError(f"the {noise} curve gives no noise at {intermediate:g} Hz")
    current_per_source_volt = abs(lna_current(blocks, tone)) / 2 * mixer_conversion(blocks, tone, lo)
    return 10 * np.log10(1 + lna / source + tia / (2 * source * current_per_source_volt**2))


# offset dac

def dac_levels(blocks):
    levels = np.asarray(figure(blocks, "dac_output_mv"), dtype=float)
    if levels.shape != (2**BITS,):
        raise MeasurementError(f"{levels.size} dac levels where {2**BITS} were expected")
    return levels


def dac_step_mv(blocks):
    levels = dac_levels(blocks)
    step = (levels[-1] - levels[0]) / (2**BITS - 1)
    if step <= 0:
        raise MeasurementError(f"the dac output falls with its code ({step:g} mV a step)")
    return step


# offsets

def feedback_ohm(blocks):
    """One feedback resistor of the tia, from its dc transimpedance across both."""
    return abs(figure(blocks, "transimpedance")[0]) / 2


def park_noise_gain(blocks):
    return 1 + abs(figure(blocks, "transimpedance")[0]) / figure(blocks, "park_ohm")


def tia_offset_parts(blocks):
    """Sigmas of the tia's offset before trim, in volts: its input pair and loads referred to the
    input, and the common-mode return pair's current through the feedback resistors at the output."""
    pair = figure(blocks, "devices")["tia_pair"]
    load = figure(blocks, "devices")["tia_load"]
    ret = figure(blocks, "devices")["tia_return"]
    load_gm = load.gm_over_id * figure(blocks, "load_current")
    gm_ratio = load_gm / (pair.gm_over_id * figure(blocks, "pair_current"))
    threshold = np.hypot(pair_sigma(pair.threshold_sigma()), gm_ratio * pair_sigma(load.threshold_sigma()))
    beta = pair_sigma(np.hypot(CURRENT_FACTOR_MISMATCH[pair.kind] / np.sqrt(pair.area),
                               CURRENT_FACTOR_MISMATCH[load.kind] / np.sqrt(load.area)))
    input_sigma = np.hypot(threshold, beta / pair.gm_over_id)
    dc_transimpedance = abs(figure(blocks, "transimpedance")[0])
    return_sigma = pair_sigma(ret.current_sigma()) * figure(blocks, "return_current") * dc_transimpedance / 2
    return input_sigma, return_sigma


def tia_offset_sigma_mv(blocks):
    """Output offset sigma of the tia before trim, with the mixer parked."""
    input_sigma, return_sigma = tia_offset_parts(blocks)
    return 1e3 * np.hypot(input_sigma * park_noise_gain(blocks), return_sigma)


def comparator_offset_sigma_mv(blocks):
    """Input offset sigma of the comparator: its preamplifier pair, and its latch pair divided by
    the preamplifier's gain."""
    pair = figure(blocks, "devices")["comparator_pair"]
    latch = figure(blocks, "devices")["comparator_latch"]
    preamplifier = np.hypot(pair_sigma(pair.threshold_sigma()),
                            pair_sigma(CURRENT_FACTOR_MISMATCH[pair.kind] / np.sqrt(pair.area)) / pair.gm_over_id)
    return 1e3 * np.hypot(preamplifier, pair_sigma(latch.threshold_sigma()) / figure(blocks, "preamplifier_gain"))


def unit_sigma(blocks):
    return figure(blocks, "devices")["dac_unit"].current_sigma()


# successive approximation, as the trim logic runs it

def output_mv(levels, weights, code, centred, step_mv):
    """Output at a code: the simulated level plus each bit's weight error, and the centring unit
    once ready joins it."""
    error = sum((1 if code >> bit & 1 else -1) * (weights[bit] - 2**bit) for bit in range(BITS))
    return levels[code] + error * step_mv / 2 + (weights[BITS] * step_mv / 2 if centred else 0.0)


def search(levels, weights, offset_mv, comparator_mv, step_mv):
    """MSB first from mid-scale; a bit is cleared where the output lies above the comparator's own
    threshold. Returns the final code and the residual with the centring unit joined."""
    code = 1 << (BITS - 1)
    for bit in reversed(range(BITS)):
        above = output_mv(levels, weights, code, False, step_mv) + offset_mv > comparator_mv
        if above:
            code &= ~(1 << bit)
        if bit > 0:
            code |= 1 << (bit - 1)
    return code, output_mv(levels, weights, code, True, step_mv) + offset_mv


def channel_draws(blocks, count, generator):
    """Residual offset after trim of one channel, for draws of every matched pair and every dac
    unit. The comparator's threshold is its systematic offset from the drawn cell plus its draw."""
    if count < 1:
        raise MeasurementError("no draws asked for")
    levels = dac_levels(blocks)
    step = dac_step_mv(blocks)
    tia_sigma = tia_offset_sigma_mv(blocks)
    comparator_mean = figure(blocks, "comparator_offset_mv")
    if not np.isfinite(comparator_mean):
        raise MeasurementError("the comparator's systematic offset is not a number")
    comparator_sigma = comparator_offset_sigma_mv(blocks)
    sigma = unit_sigma(blocks)
    units = [2**bit for bit in range(BITS)] + [1]
    residuals = np.empty(count)
    before = np.empty(count)
    offsets = np.empty(count)
    codes = np.empty(count, dtype=int)
    for draw in range(count):
        weights = [units[k] + sigma * np.sqrt(units[k]) * generator.standard_normal() for k in range(BITS + 1)]
        offsets[draw] = tia_sigma * generator.standard_normal()
        comparator = comparator_mean + comparator_sigma * generator.standard_normal()
        before[draw] = output_mv(levels, weights, 1 << (BITS - 1), False, step) + offsets[draw]
        codes[draw], residuals[draw] = search(levels, weights, offsets[draw], comparator, step)
    return {"residual_mv": residuals, "before_mv": before, "code": codes, "tia_mv": offsets}


def residual_draws(blocks, count=1000, seed=1):
    """Residual offset after trim for seeded draws of one channel."""
    return channel_draws(blocks, count, np.random.default_rng(seed))


def offset_yield(residuals, limit_mv=OFFSET_LIMIT_MV):
    residuals = np.asarray(residuals, dtype=float)
    if residuals.size == 0 or not np.all(np.isfinite(residuals)):
        raise MeasurementError("no finite residuals to judge")
    return float(np.mean(np.abs(residuals) <= limit_mv))


# receiving

def receive_admittance(blocks):
    """The running mixers' dc admittance between the channels' differential baseband terminals:
    row is the channel whose current (p less n, out of its tia's inputs) is read, column the
    channel whose differential voltage drives it."""
    matrix = np.asarray(figure(blocks, "receive_admittance"), dtype=float)
    if matrix.shape != (2, 2) or not np.all(np.isfinite(matrix)):
        raise MeasurementError(f"the receive admittance is no 2 by 2 matrix of numbers: {matrix}")
    if not (matrix[0, 0] > 0 and matrix[1, 1] > 0):
        raise MeasurementError(f"the running mixers draw no current from their own channel: {matrix}")
    return matrix


def park_admittance(blocks):
    return np.eye(2) * 2 / figure(blocks, "park_ohm")


def receive_shift_mv(blocks, input_mv):
    """Change of both channels' mean outputs when the lo starts, for the tias' input offsets of
    both channels (last axis i and q). An input offset carries the sign of the output that it gives
    with open inputs, so each tia holds its inputs at minus that offset, and the current that the
    mixers then draw from them flows through the feedback resistors."""
    change = receive_admittance(blocks) - park_admittance(blocks)
    return feedback_ohm(blocks) * np.asarray(input_mv, dtype=float) @ change.T


def input_offset_mv(tia_mv, spare, blocks):
    """The input pair's and loads' share of drawn tia output offsets, referred to the input.

    A drawn output offset is the sum of two independent parts; the input part is drawn from its
    distribution given that sum, with one spare normal each, so that the parked draws stay as
    they were."""
    input_sigma, return_sigma = tia_offset_parts(blocks)
    gain = park_noise_gain(blocks)
    referred = 1e3 * input_sigma * gain
    returned = 1e3 * return_sigma
    total = np.hypot(referred, returned)
    share = referred**2 / total**2 * np.asarray(tia_mv) + referred * returned / total * np.asarray(spare)
    return share / gain


def mixer_offset_moment(blocks):
    """Second moment about zero of the mixers' offset currents of both channels, in A^2, from the
    block's mismatch samples; the mean of a few samples is taken as part of the spread."""
    currents = np.asarray(figure(blocks, "mixer_offset_a"), dtype=float)
    if currents.ndim != 2 or currents.shape[1] != 2 or currents.shape[0] < 2 or not np.all(np.isfinite(currents)):
        raise MeasurementError(f"the mixers' offset samples are no column of current pairs: {currents}")
    return currents.T @ currents / currents.shape[0]


def mixer_offset_sigma_mv(blocks):
    """Each channel's output offset sigma from its mixers' own current, through one feedback resistor."""
    return 1e3 * feedback_ohm(blocks) * np.sqrt(np.diag(mixer_offset_moment(blocks)))


def mixer_offset_mv(blocks, count, generator):
    """Output offsets of both channels from their mixers' own currents. They are independent of the
    tias' and dacs' mismatch, so their sign against the other parts does not matter."""
    currents = generator.multivariate_normal(np.zeros(2), mixer_offset_moment(blocks), count)
    return 1e3 * feedback_ohm(blocks) * currents


def receive_draws(blocks, count=1000, seed=1):
    """Both channels' residuals with the lo parked, and their mean outputs while receiving. The i
    channel is residual_draws with the same seed, returned whole as "parked"; the q channel and
    the split of each tia's offset take a generator of their own, and the mixers' offsets another."""
    first = channel_draws(blocks, count, np.random.default_rng(seed))
    other = np.random.default_rng((seed, 1))
    second = channel_draws(blocks, count, other)
    spare = other.standard_normal((count, 2))
    tia = np.column_stack([first["tia_mv"], second["tia_mv"]])
    inputs = input_offset_mv(tia, spare, blocks)
    residual = np.column_stack([first["residual_mv"], second["residual_mv"]])
    mixers = mixer_offset_mv(blocks, count, np.random.default_rng((seed, 2)))
    return {"parked": first, "residual_mv": residual, "input_mv": inputs, "mixer_mv": mixers,
            "receive_mv": residual + receive_shift_mv(blocks, inputs) + mixers}


def receive_yield(receive_mv, limit_mv=OFFSET_LIMIT_MV):
    """Share of draws whose channels are all within the limit while receiving."""
    receive_mv = np.asarray(receive_mv, dtype=float)
    if receive_mv.ndim != 2 or receive_mv.shape[0] == 0 or not np.all(np.isfinite(receive_mv)):
        raise MeasurementError("no finite outputs while receiving to judge")
    return float(np.mean(np.all(np.abs(receive_mv) <= limit_mv, axis=1)))


def worse_channel(receive_mv):
    """Index of the channel whose outputs while receiving spread the most."""
    receive_mv = np.asarray(receive_mv, dtype=float)
    if receive_mv.ndim != 2 or receive_mv.shape[0] < 2:
        raise MeasurementError("too few outputs while receiving for a spread")
    return int(np.argmax(np.std(receive_mv, axis=0)))


def group_spread_mv(values, size=16):
    """Median lowest and highest value of consecutive groups of draws, as a run of that many
    samples would show them."""
    values = np.asarray(values, dtype=float)
    groups = values.size // size
    if groups < 1:
        raise MeasurementError(f"{values.size} draws make no group of {size}")
    grouped = values[:groups * size].reshape(groups, size)
    return float(np.median(grouped.min(axis=1))), float(np.median(grouped.max(axis=1)))


# large signal

# the per-tone level of the intercept, where the composed third-order product must grow at 3 dB/dB
# within the tolerance over 3 dB either side
INTERCEPT_INCIDENT = 2e-3
INTERCEPT_SLOPE_TOLERANCE = 0.2

# the low setting's level, where the tias see about the current of the high setting's level, and
# the largest level of its lna's cubic. Near 90 mV the cascode's current reaches zero on the troughs,
# and above it the current reverses and the compression grows slower than a cubic's. A fit over
# every level within 1 dB put the intercept 5 to 7 dB higher, and moved it by up to 4 dB with the
# run's largest level.
LOW_INTERCEPT_INCIDENT = 20e-3
LOW_CUBIC_LARGEST = 80e-3

# geometric steps of the incident wave in the search for 1 dB of compression
COMPRESSION_SEARCH_STEPS = 400


def dbm(incident):
    """Available power of the 100 ohm source whose incident wave has this peak amplitude."""
    return 10 * np.log10(incident**2 / (2 * SOURCE_OHM) / 1e-3)


def gain_along(levels, gains, at, run):
    """Gain at one level of a curve over rising levels, straight between its points against the
    square of the level, as a cubic stage's gain runs; a level outside the run fails."""
    levels = np.abs(np.asarray(levels))
    gains = np.abs(np.asarray(gains))
    if levels.size < 2 or levels.shape != gains.shape or not np.all(gains > 0):
        raise MeasurementError(f"the {run} run gives no curve to read")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError(f"the {run} run's levels do not rise")
    if not levels[0] <= at <= levels[-1]:
        raise MeasurementError(f"{at:.4g} lies outside the {run} run's levels, {levels[0]:.4g} to {levels[-1]:.4g}")
    return float(np.interp(at**2, levels**2, gains))


def along_levels(levels, values, at, run):
    """Magnitude at one level of a curve of a stage's output over its input levels."""
    levels = np.abs(np.asarray(levels))
    return at * gain_along(levels, np.abs(np.asarray(values)) / levels, at, run)


def lna_compression(blocks, incident):
    """The lna's fundamental current at an incident level over its share at the compression run's
    smallest level, which counts as small-signal."""
    levels = np.asarray(figure(blocks, "compression_incident"), dtype=float)
    gain = np.abs(figure(blocks, "compression_current")) / levels
    return gain_along(levels, gain / gain[0], incident, "compression")


def lna_cubic(blocks, largest=np.inf):
    """Third-order coefficient, over the linear one, of a memoryless cubic fitted to the lna's
    compression curve where it lies within 1 dB of the small-signal gain and up to the largest
    level, whose single tone gains 1 + 3/4 k a^2."""
    levels = np.asarray(figure(blocks, "compression_incident"), dtype=float)
    gain = np.abs(figure(blocks, "compression_current")) / levels
    inside = (np.abs(20 * np.log10(gain / gain[0])) < 1) & (levels <= largest)
    if inside.sum() < 3 or not np.all(inside[:3]):
        raise MeasurementError("the lna's gain moves by 1 dB within its three smallest levels")
    slope, intercept = np.polyfit(levels[inside] ** 2, gain[inside], 1)
    return 4 / 3 * slope / intercept


def tia_current(blocks, tone, lo, incident):
    """Current into the tias from one tone: the lna's small-signal current and its compression, and
    the mixer's conversion on the tone's sideband taken as linear."""
    return (abs(lna_current(blocks, tone)) * incident * lna_compression(blocks, incident)
            * mixer_conversion(blocks, tone, lo))


def channel_axis(blocks, source, current, side=None):
    """Levels of a channel run's norton source, scaled by the share of it that enters the tia at
    the smallest level. The mixer's conversion gives the current into the tia at small signal, so
    it maps onto these levels, and the share lost to the mixers' conductance as the tia's input
    swings counts as the channel's compression."""
    source = np.asarray(figure(blocks, source), dtype=float)
    current = np.abs(np.asarray(figure(blocks, current)))
    smallest = current[0] if side is None else current[0, side]
    return source * smallest / source[0]


def channel_output(blocks, current):
    """Output amplitude of the channel for a single tone of current into its tia."""
    return along_levels(channel_axis(blocks, "tone_source", "tone_current"), figure(blocks, "tone_output"),
                        current, "single tone")


def channel_gain(blocks):
    """Small-signal output over current into the tia at the single tone, from its smallest level."""
    return abs(figure(blocks, "tone_output")[0]) / abs(figure(blocks, "tone_current")[0])


def large_signal_gain(blocks, lo, incident):
    """Differential output over the incident wave at one level of the single tone."""
    tone = lo + figure(blocks, "tone_frequency")
    return channel_output(blocks, tia_current(blocks, tone, lo, incident)) / incident


def input_p1db(blocks, lo):
    """Incident amplitude where the composed gain has fallen 1 dB below that at the compression
    run's smallest level."""
    levels = figure(blocks, "compression_incident")
    grid = np.geomspace(levels[0], levels[-1], COMPRESSION_SEARCH_STEPS)
    small = large_signal_gain(blocks, lo, grid[0])
    before, fall_before = grid[0], 0.0
    for level in grid[1:]:
        fall = 20 * np.log10(large_signal_gain(blocks, lo, level) / small)
        if fall <= -1:
            share = (-1 - fall_before) / (fall - fall_before)
            return float(np.exp(np.log(before) + share * (np.log(level) - np.log(before))))
        before, fall_before = level, fall
    raise MeasurementError(f"the composed gain changes by {fall_before:.3g} dB up to the compression run's "
                           "largest level, short of 1 dB of compression")


def input_p1db_dbm(blocks, lo):
    return dbm(input_p1db(blocks, lo))


def third_order_outputs(blocks, lo, incident, cubic_largest=np.inf):
    """Output of each tone and of its third-order product, lower then upper, for two tones of one
    incident level each. Each tone's lna current is the single tone's, changed by the other tone
    through the lna's cubic.
    The lna's own product is that of its memoryless cubic, carried by the mixer and the channel's
    small-signal gain, and is added in magnitude to the channel's own product, which bounds their
    sum from above. The channel's gain at the upper product is its gain at the single tone scaled
    by the transimpedance curve."""
    low, high = figure(blocks, "two_tone_frequency")
    cubic = lna_cubic(blocks, cubic_largest)
    single = figure(blocks, "tone_frequency")
    tones = np.abs(figure(blocks, "two_tone_output"))
    products = np.abs(figure(blocks, "two_tone_product"))
    outputs = []
    for side, (tone, product) in enumerate(((low, 2 * low - high), (high, 2 * high - low))):
        lna = abs(lna_current(blocks, lo + tone)) * incident
        conversion = mixer_conversion(blocks, lo + tone, lo)
        current = lna * lna_compression(blocks, incident) * (1 + 3 / 2 * cubic * incident**2) * conversion
        lna_product = lna * 3 / 4 * abs(cubic) * incident**2 * conversion
        gain = channel_gain(blocks) * abs(transimpedance(blocks, product) / transimpedance(blocks, single))
        axis = channel_axis(blocks, "two_tone_source", "two_tone_current", side)
        fundamental = along_levels(axis, tones[:, side], current, "two tone")
        own = along_levels(axis, products[:, side], current, "two tone")
        outputs.append((fundamental, own + lna_product * gain))
    return outputs


def input_ip3(blocks, lo, incident=INTERCEPT_INCIDENT, cubic_largest=np.inf):
    """In-band input intercept per tone, the lower of the two sides, from two tones at one incident
    level where the composed product grows at 3 dB/dB; elsewhere it fails."""
    spread = np.sqrt(2)
    below = third_order_outputs(blocks, lo, incident / spread, cubic_largest)
    above = third_order_outputs(blocks, lo, incident * spread, cubic_largest)
    intercepts = []
    for side, (fundamental, product) in enumerate(third_order_outputs(blocks, lo, incident, cubic_largest)):
        slope = np.log10(above[side][1] / below[side][1]) / np.log10(spread**2)
        if abs(slope - 3) > INTERCEPT_SLOPE_TOLERANCE:
            raise MeasurementError(f"the composed third-order product grows at {slope:.3g} dB/dB at "
                                   f"{incident:g} V a tone, so no intercept is taken there")
        intercepts.append(incident * np.sqrt(fundamental / product))
    return min(intercepts)


def input_ip3_dbm(blocks, lo, incident=INTERCEPT_INCIDENT, cubic_largest=np.inf):
    return dbm(input_ip3(blocks, lo, incident, cubic_largest))
