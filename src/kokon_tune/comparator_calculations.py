"""Second calculations of the comparator bench's noise sources, offset and noise.

The noise check loads one input device with a noiseless RC and finds the rms
of its drain twice, from .noise and from a transient that carries the bench's
random drain current in place of the device's noise. The Pelgrom calculation
reads the kit's mismatch parameters and works out the offset sigma of the
input pair, which DC mismatch samples of the pair must match. The bench's fit
of its noise trials is run over several seeds for its scatter, and again with
a known Gaussian input noise added, which must raise it by root sum of
squares. The static noise estimate sets the pair's input-referred density
against the fitted noise, as an explanation rather than a limit.
"""

import dataclasses
import math
import os
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import blocks, netlist, spice
from .benches import BenchError
from .benches import comparator as bench
from .calculations import CalculationError, compare

# noise check on one input device
NOISE_KIND = "input_n"
LOAD_OHM = 100e3
LOAD_F = 150e-15
PROBE_FREQUENCY = 10e6
NOISE_BAND = (1e6, 1 / (2 * bench.NOISE_STEP))
PER_DECADE = 20
SETTLE = 50e-9
STOP = 8e-6
NOISE_FILE = "noise_check.txt"
NOISE_TOLERANCE = 0.20
NOISE_FIGURES = ("drain_shift", "node_ohm", "node_tau", "noise_rms", f"noise_{NOISE_KIND}_a", "tran_rms")
# the node must be slow against the steps and the run long against the node
LEAST_STEPS_PER_TAU = 20
LEAST_TAUS_PER_RUN = 1000
# drain of the device under check against mid-supply
BIAS_SHIFT_V = 1e-3

# offset sigma of the pair against DC samples, and the bench's samples beside it
PAIR_SAMPLES = 200
# The 99.7 % chi-square interval of the sigma of 200 samples is 0.85 to 1.15 of
# the true sigma, so 15 % passes a right estimate and still fails a factor of 2.
PAIR_TOLERANCE = 0.15
OFFSET_SAMPLES = 40
PAIR = ("XMinput_x", "XMinput_r")
MODELS = Path("libs.tech") / "ngspice" / "models"
CORNER_FILE = "cornerMOShv.lib"

# static noise estimate
SIGNAL_FREQUENCY = 1e3

# Fitted noise over eight seeds, and again with a known Gaussian input noise
# near the comparator's own, so that a factor of 2 in it shows.
NOISE_SEEDS = tuple(range(1, 9))
SPREAD_AIM = 0.10
ADDED_NOISE_V = 600e-6
KNOWN_TOLERANCE = 0.20


# noise check

def noise_check_deck(sizing, corner, seed=1):
    """The noise check's deck at a corner, on one device of the comparator's input_n size."""
    device = bench.static_device(blocks.load_comparator(sizing.path), NOISE_KIND)
    context = {
        "source": sizing.path, "kind": NOISE_KIND, "device": device,
        "load_ohm": LOAD_OHM, "load_f": LOAD_F, "probe_frequency": PROBE_FREQUENCY,
        "band": NOISE_BAND, "per_decade": PER_DECADE,
        "noise_step": bench.NOISE_STEP, "noise_frequency": bench.NOISE_FREQUENCY, "noise_file": NOISE_FILE,
        "points": round(STOP / bench.NOISE_STEP) + 1, "settle": SETTLE, "stop": STOP,
    }
    return spice.render("benches/noise_check.spice.j2", context, corner, seed=seed)


@dataclass(frozen=True)
class NoiseCheck:
    figures: dict
    comparison: object


def noise_check(deck, folder):
    """The transient's rms of the loaded drain against .noise's, once the deck's bias and node are fit for it."""
    figures = spice.run(deck, folder, NOISE_FIGURES)
    if abs(figures["drain_shift"]) > BIAS_SHIFT_V:
        raise CalculationError(f"the checked drain sits {figures['drain_shift'] * 1e3:.3g} mV off mid-supply")
    tau = figures["node_tau"]
    if not tau >= LEAST_STEPS_PER_TAU * bench.NOISE_STEP:
        raise CalculationError(f"the node's time constant of {tau:g} s is under {LEAST_STEPS_PER_TAU} noise steps")
    if not STOP - SETTLE >= LEAST_TAUS_PER_RUN * tau:
        raise CalculationError(f"the transient runs under {LEAST_TAUS_PER_RUN} of the node's time constants")
    comparison = compare("loaded drain rms, transient against .noise", figures["tran_rms"] * 1e3,
                         figures["noise_rms"] * 1e3, "mV", NOISE_TOLERANCE)
    return NoiseCheck(figures, comparison)


# the kit's mismatch parameters

@dataclass(frozen=True)
class Mismatch:
    """One sigma of each mismatch term of a device, as the kit's model draws it.

    The threshold and current factor terms scale with one over the root of
    W L in square micrometres; the width and length terms are absolute.
    """
    model: str
    threshold_v_um: float
    current_factor_um: float
    width_m: float
    length_m: float

    def threshold_v(self, device):
        return self.threshold_v_um / math.sqrt(device.gate_area_um2)

    def current_factor(self, device):
        """Relative sigma of the drain current at a fixed bias, from mobility, width and length."""
        return math.sqrt((self.current_factor_um / math.sqrt(device.gate_area_um2)) ** 2
                         + (self.width_m / (device.w_um * 1e-6)) ** 2
                         + (self.length_m / (device.l_um * 1e-6)) ** 2)


PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(.*?)\s*$", re.IGNORECASE)
LIBRARY = re.compile(r"^\s*\.lib\s+(\w+)\s*$", re.IGNORECASE)
LIBRARY_END = re.compile(r"^\s*\.endl\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\w+)\b", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
DRAW = re.compile(r"\b(\w+)\s*=\s*'agauss\(\s*([^,]+?)\s*,\s*([^,]+?)\s*,")
AREA = "/sqrt(m*l*w*1e12)"
# what each drawn instance parameter is: its nominal and whether it scales with area
TERMS = {"delvto": ("0", True), "factuo": ("1", True), "w": ("w", False), "l": ("l", False)}


def models_folder(kit="ihp-sg13g2"):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CalculationError("PDK_ROOT is not set, so the kit's mismatch models cannot be read")
    if kit not in spice.KITS:
        raise CalculationError(f"unknown kit {kit!r}, the kits are {', '.join(spice.KITS)}")
    folder = Path(pdk_root) / kit / MODELS
    if not folder.is_dir():
        raise CalculationError(f"the kit's model folder {folder} is missing")
    return folder


def _read(path):
    if not path.is_file():
        raise CalculationError(f"{path} is missing")
    return path.read_text(errors="replace").splitlines()


def _section(lines, name, path):
    """The lines of one .lib section of a corner file."""
    out, inside = [], False
    for line in lines:
        library = LIBRARY.match(line)
        if library and library[1].lower() == name.lower():
            inside = True
        elif inside and LIBRARY_END.match(line):
            return out
        elif inside:
            out.append(line)
    raise CalculationError(f"{path} has no complete section {name}")


def _subckt(lines, name):
    out, inside = [], False
    for line in lines:
        match = SUBCKT.match(line)
        if match and match[1].lower() == name.lower():
            inside = True
        elif inside and ENDS.match(line):
            return out
        elif inside:
            out.append(line)
    return None


def read_mismatch(folder, model="sg13_hv_nmos", process="tt"):
    """The mismatch terms of `model` in the corner file's mismatch section of `process`.

    The section's includes give the parameters and the device's subcircuit.
    Every mismatch draw in the subcircuit must take the form we expect, and
    every parameter it names must be set to a positive number.
    """
    folder = Path(folder)
    corner = folder / CORNER_FILE
    section = _section(_read(corner), f"mos_{process}_mismatch", corner)
    files = [folder / match[1] for match in map(INCLUDE.match, section) if match]

    # parameters, from the section and its includes, outside any subcircuit
    values = {}
    device = None
    for source, lines in [(corner, section), *[(path, _read(path)) for path in files]]:
        depth = 0
        for line in lines:
            if SUBCKT.match(line):
                depth += 1
            elif ENDS.match(line):
                depth -= 1
            param = PARAM.match(line)
            if param and depth == 0:
                values[param[1].lower()] = (param[2], source)
        found = _subckt(lines, model)
        if found is not None:
            device = (found, source)
    if device is None:
        raise CalculationError(f"no subcircuit {model} in the includes of mos_{process}_mismatch in {corner}")

    # draws of the device's subcircuit, one form for each term
    body, source = device
    draws = {}
    for line in body:
        for name, nominal, variation in DRAW.findall(line):
            if name not in TERMS:
                raise CalculationError(f"{source}: {model} draws {name}, which the calculation does not know")
            expected_nominal, scaled = TERMS[name]
            parameter = variation[:-len(AREA)] if scaled and variation.endswith(AREA) else variation
            if nominal != expected_nominal or not re.fullmatch(r"\w+", parameter):
                raise CalculationError(f"{source}: {model} draws {name} as agauss({nominal}, {variation}), "
                                       f"not as agauss({expected_nominal}, name{AREA if scaled else ''})")
            if draws.setdefault(name, parameter) != parameter:
                raise CalculationError(f"{source}: {model} draws {name} from both {draws[name]} and {parameter}")
    if "delvto" not in draws:
        raise CalculationError(f"{source}: {model} draws no threshold mismatch")

    def value(term):
        if term not in draws:
            return 0.0
        name = draws[term].lower()
        if name not in values:
            raise CalculationError(f"{model}'s {term} mismatch parameter {name} is set nowhere in the includes "
                                   f"of mos_{process}_mismatch")
        text, where = values[name]
        try:
            number = float(text)
        except ValueError:
            raise CalculationError(f"{where}: {name} = {text!r} is not a number") from None
        if not math.isfinite(number) or number <= 0:
            raise CalculationError(f"{where}: {name} = {text!r} is not a positive number")
        return number

    return Mismatch(model, value("delvto"), value("factuo"), value("w"), value("l"))


# the pair at its static bias

def bias_deck(corner, device, tail):
    """One input device as the pair sits while it integrates: its current, gm and drain noise density.

    Both pair devices have their gates at mid-supply and their drains at VDD,
    and the tail is on. The gates swing in opposite phase, so the tail node
    stays still and the drain current's response is the device's own gm.
    """
    header = spice.corner_header(corner, 1)
    return (f"* one input device of the pair, the tail on\n{header}"
            "Vsupply vdd 0 dc {vdd}\nBbias bias 0 V = v(vdd) / 2\n"
            "Vgate gate bias dc 0 ac 1\nVgate_twin twin_gate bias dc 0 ac 1 180\n"
            "Vdrain vdd drain dc 0\nVdrain_twin vdd twin_drain dc 0\n"
            f"XM drain gate tail 0 {device.model} w={device.w} l={device.l} ng={device.ng}\n"
            f"XMtwin twin_drain twin_gate tail 0 {device.model} w={device.w} l={device.l} ng={device.ng}\n"
            f"XMtail tail vdd 0 0 {tail.model} w={tail.w} l={tail.l} ng={tail.ng}\n"
            "Hcurrent current 0 Vdrain 1\n"
            ".control\nset numdgt = 12\nop\nlet drain_current = i(vdrain)\nprint drain_current\n"
            f"ac lin 1 {SIGNAL_FREQUENCY:g} {SIGNAL_FREQUENCY:g}\n"
            "let gm = real(i(vdrain))\nprint gm\n"
            f"noise v(current) vgate lin 1 {bench.NOISE_FREQUENCY:g} {bench.NOISE_FREQUENCY:g}\n"
            "let current_density = onoise_spectrum\nprint current_density\n.endc\n.end\n")


@dataclass(frozen=True)
class Bias:
    drain_current_a: float
    gm_s: float
    current_density: float

    @property
    def current_over_gm_v(self):
        return self.drain_current_a / self.gm_s


def pair_bias(corner, device, tail, folder):
    figures = spice.run(bias_deck(corner, device, tail), folder, ["drain_current", "gm", "current_density"])
    bias = Bias(figures["drain_current"], figures["gm"], figures["current_density"])
    for name, value in vars(bias).items():
        if not value > 0:
            raise CalculationError(f"the input device with the tail on gives {name} = {value:g}")
    return bias


# offset sigma of the pair

@dataclass(frozen=True)
class Pelgrom:
    threshold_v: float
    current_v: float

    @property
    def sigma_v(self):
        """Offset sigma of the pair, two devices each adding its threshold and its current term."""
        return math.sqrt(2 * (self.threshold_v ** 2 + self.current_v ** 2))


def pelgrom(mismatch, device, current_over_gm_v, instances=1):
    """The pair's offset terms for each side drawn as `instances` equal devices in parallel.

    The kit draws every term once an instance. The threshold and current
    factor terms go with one over the root of an instance's area, so any split
    of the side averages back to the figure of the whole device. An instance's
    width term is dw over its own width and its length term dl over the
    length, and the average of n instances takes each down by the root of n.
    Against the whole device, the width term thus grows by the root of n and
    the length term falls by it.
    """
    if not current_over_gm_v > 0 or not math.isfinite(current_over_gm_v):
        raise CalculationError(f"Id / gm of {current_over_gm_v!r} V is not a positive number")
    if not isinstance(instances, int) or instances < 1:
        raise CalculationError(f"a side of {instances!r} instances")
    part = blocks.Device(device.name, device.w_um / instances, device.l_um, 1)
    average = 1 / math.sqrt(instances)
    return Pelgrom(mismatch.threshold_v(part) * average,
                   mismatch.current_factor(part) * current_over_gm_v * average)


def sample_sigma(offsets):
    """Sample sigma of the offsets about their own mean, which is the bench's systematic offset."""
    offsets = list(offsets)
    if len(offsets) < 2 or not all(isinstance(o, (int, float)) and math.isfinite(o) for o in offsets):
        raise CalculationError(f"{len(offsets)} offsets, or some not finite, give no sample sigma")
    return statistics.mean(offsets), statistics.stdev(offsets)


def offset_cell(sizing, pair_only):
    """The comparator netlist, with every device but the pair held at its nominal when `pair_only`."""
    text = netlist.render("comparator", sizing)
    if not pair_only:
        return text
    lines = []
    for line in text.splitlines():
        if line.startswith("XM") and line.split()[0] not in PAIR:
            line += " mm_ok=0"
        lines.append(line)
    if sum(line.split()[0] in PAIR for line in lines if line.startswith("XM")) != len(PAIR):
        raise CalculationError(f"the comparator netlist does not hold the pair {', '.join(PAIR)}")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Offsets:
    offsets_mv: list
    failed: list

    @property
    def mean_mv(self):
        return sample_sigma(self.offsets_mv)[0]

    @property
    def sigma_mv(self):
        return sample_sigma(self.offsets_mv)[1]


def offset_samples(sizing, corner, folder, pair_only=False, samples=OFFSET_SAMPLES, workers=None):
    """trip_large of the bench without its noise trials, one mismatch sample a seed from 1; failures by seed."""
    from .mc import comparator_job

    cell = offset_cell(sizing, pair_only)
    jobs = [comparator_job(sizing, corner, Path(folder) / f"seed{seed}", cell, seed) for seed in range(1, samples + 1)]
    offsets, failed = [], []
    for seed, outcome in enumerate(spice.run_jobs(jobs, workers=workers, kit=sizing.kit), start=1):
        if outcome.failed:
            failed.append((seed, outcome.error))
        else:
            offsets.append(bench.figures(outcome.figures, trials=False)["trip_large_mv"])
    return Offsets(offsets, failed)


# DC samples of the pair

def pair_deck(corner, pair, tail, seed, instances=1):
    """The pair as it sits while it integrates, one mismatch sample, each side `instances` equal devices.

    The gates sit at mid-supply, the drains at VDD and the tail is on, held at
    its nominal. The deck prints both drain currents, and the pair's
    transconductance to the input difference from an AC run.
    """
    header = spice.corner_header(corner, seed, mismatch=True)
    fingers = pair.fingers if instances == 1 else 1
    size = f"w={pair.w_um / instances:.6g}u l={pair.l_um:g}u ng={fingers}"
    sides = "".join(f"XM{side}{index} drain_{side} gate_{side} tail 0 sg13_hv_nmos {size}\n"
                    for side in ("x", "r") for index in range(instances))
    return (f"* the comparator's input pair with the tail on, one mismatch sample\n{header}"
            "Vsupply vdd 0 dc {vdd}\nBbias bias 0 V = v(vdd) / 2\n"
            "Vgate_x gate_x bias dc 0 ac 0.5\nVgate_r gate_r bias dc 0 ac 0.5 180\n"
            "Vdrain_x vdd drain_x dc 0\nVdrain_r vdd drain_r dc 0\n"
            + sides
            + f"XMtail tail vdd 0 0 {tail.model} w={tail.w} l={tail.l} ng={tail.ng} mm_ok=0\n"
            ".control\nset numdgt = 12\nop\nlet drain_x = i(vdrain_x)\nlet drain_r = i(vdrain_r)\n"
            "print drain_x\nprint drain_r\n"
            f"ac lin 1 {SIGNAL_FREQUENCY:g} {SIGNAL_FREQUENCY:g}\n"
            "let gm = real(i(vdrain_x) - i(vdrain_r))\nprint gm\n.endc\n.end\n")


PAIR_FIGURES = ("drain_x", "drain_r", "gm")


def pair_offset_mv(figures):
    """The input difference VX - VR that balances the drains, to first order: their difference over gm."""
    for name in PAIR_FIGURES:
        value = figures.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
            raise CalculationError(f"the pair sample gives {name} = {value!r}")
    return (figures["drain_r"] - figures["drain_x"]) / figures["gm"] * 1e3


def pair_offsets(outcomes, seeds):
    """Each sample's offset in mV, in seed order; a failed or garbled sample fails the set."""
    outcomes, seeds = list(outcomes), list(seeds)
    if not outcomes or len(outcomes) != len(seeds):
        raise CalculationError(f"{len(outcomes)} pair samples for {len(seeds)} seeds")
    failed = [(seed, outcome.error) for seed, outcome in zip(seeds, outcomes) if outcome.failed]
    if failed:
        seed, error = failed[0]
        raise CalculationError(f"{len(failed)} of {len(seeds)} pair samples failed, the first with seed {seed}: "
                               f"{error}")
    offsets = []
    for seed, outcome in zip(seeds, outcomes):
        try:
            offsets.append(pair_offset_mv(outcome.figures))
        except CalculationError as error:
            raise CalculationError(f"pair sample with seed {seed}: {error}") from None
    if len(set(offsets)) == 1 and len(offsets) > 1:
        raise CalculationError(f"all {len(offsets)} pair samples gave {offsets[0]:g} mV, so the mismatch models "
                               f"did not act")
    return offsets


def pair_samples(sizing, corner, folder, instances=1, samples=PAIR_SAMPLES, workers=None):
    """The pair's offsets over seeds 1 to `samples`, each side drawn as `instances` devices."""
    comparator = blocks.load_comparator(sizing.path)
    tail = bench.static_device(comparator, "tail_n")
    seeds = range(1, samples + 1)
    jobs = [spice.Job(pair_deck(corner, comparator["input_n"], tail, seed, instances), Path(folder) / f"seed{seed}",
                      PAIR_FIGURES) for seed in seeds]
    return pair_offsets(spice.run_jobs(jobs, workers=workers, kit=sizing.kit), seeds)


def pair_comparison(name, offsets_mv, expected_v):
    return compare(name, sample_sigma(offsets_mv)[1], expected_v * 1e3, "mV", PAIR_TOLERANCE)


# the large load's trip with and without the neutralisers

NEUTRALISERS = ("XMneutral_x", "XMneutral_r")


def without_neutralisers(cell):
    """The comparator netlist with its two neutralisers taken out."""
    lines = cell.splitlines()
    kept = [line for line in lines if line.split()[:1] not in ([name] for name in NEUTRALISERS)]
    if len(lines) - len(kept) != len(NEUTRALISERS):
        raise CalculationError(f"the comparator netlist does not hold the neutralisers {', '.join(NEUTRALISERS)}")
    return "\n".join(kept) + "\n"


def neutraliser_trips(sizing, corners, folder, workers=None):
    """trip_large_mv of the sample form on the schematic at each corner, keyed by corner and 'with' or 'without'."""
    cell = netlist.render("comparator", sizing)
    cells = {"with": cell, "without": without_neutralisers(cell)}
    context = bench.context(sizing, trials=False)
    keys, jobs = [], []
    for corner in corners:
        deck = spice.render("benches/comparator.spice.j2", context, corner, cells=bench.CELLS)
        for form, text in cells.items():
            keys.append((corner.name, form))
            jobs.append(spice.Job(deck, Path(folder) / corner.name / form, bench.names(False),
                                  {"comparator.spice": text}))
    trips = {}
    for key, outcome in zip(keys, spice.run_jobs(jobs, workers=workers, kit=sizing.kit)):
        if outcome.failed:
            raise CalculationError(f"the sample form at {key[0]} {key[1]} the neutralisers failed: {outcome.error}")
        trips[key] = bench.sample_figures(outcome.figures)["trip_large_mv"]
    return trips


# static noise estimate

@dataclass(frozen=True)
class StaticNoise:
    """The pair's input-referred noise over a bandwidth of one over twice its integration time.

    Each drain node falls by the swing at the device's static current before
    the latch takes over, and the pair's two devices add their densities.
    """
    bias: Bias
    node_f: float
    swing_v: float

    @property
    def integration_s(self):
        return self.node_f * self.swing_v / self.bias.drain_current_a

    @property
    def bandwidth_hz(self):
        return 1 / (2 * self.integration_s)

    @property
    def density_v(self):
        return math.sqrt(2) * self.bias.current_density / self.bias.gm_s

    @property
    def rms_v(self):
        return self.density_v * math.sqrt(self.bandwidth_hz)


def node_deck(corner, comparator):
    """A deck that prints the capacitance of di_x, the input device's drain, at mid-supply.

    The input device sits at mid-supply on its gate, the cross-coupled n
    device conducts with its drain at VDD, and the reset device is off.
    """
    header = spice.corner_header(corner, 1)
    devices = {kind: bench.static_device(comparator, kind) for kind in ("input_n", "latch_n", "reset_p")}

    def line(name, nodes, kind):
        device = devices[kind]
        return f"XM{name} {nodes} {device.model} w={device.w} l={device.l} ng={device.ng}\n"

    return (f"* capacitance of the pair's drain node\n{header}"
            "Vsupply vdd 0 dc {vdd}\nBbias bias 0 V = v(vdd) / 2\nVnode node bias dc 0 ac 1\n"
            + line("input", "node bias 0 0", "input_n") + line("latch", "vdd vdd node 0", "latch_n")
            + line("reset", "node vdd vdd vdd", "reset_p")
            + f".control\nset numdgt = 12\nac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}\n"
            f"let node_f = -imag(i(vnode)) / (2 * pi * {PROBE_FREQUENCY:g})\nlet node_f = real(node_f)\n"
            "print node_f\n.endc\n.end\n")


def static_noise(sizing, corner, folder):
    comparator = blocks.load_comparator(sizing.path)
    bias = pair_bias(corner, bench.static_device(comparator, "input_n"), bench.static_device(comparator, "tail_n"),
                     Path(folder) / "bias")
    node = spice.run(node_deck(corner, comparator), Path(folder) / "node", ["node_f"])["node_f"]
    if not node > 0:
        raise CalculationError(f"the pair's drain node shows {node:g} F")
    return StaticNoise(bias, node, corner.vdd / 2)


# fitted noise over seeds, and with a known input noise added

def with_input_noise(deck, sigma_v, seed):
    """The bench's deck with a Gaussian value of `sigma_v` added to each noise trial's input level.

    Each value holds from the trial's level step to the next one, and numpy
    draws them from `seed`. Nothing else in the deck changes.
    """
    found = [match[2] for match in LEVEL.finditer(deck)]
    if len(found) != 1:
        raise CalculationError(f"the deck holds {len(found)} noise level sources, not one")
    try:
        values = [float(value) for value in found[0].split()]
    except ValueError:
        raise CalculationError("the noise level source's points are not numbers") from None
    if not values or len(values) % 2:
        raise CalculationError("the noise level source's points are not time and value pairs")
    added = np.random.default_rng(seed).normal(0.0, sigma_v, bench.NOISE_COUNT)

    # trial of each point, the one whose level it holds
    points, stepped = [], set()
    for time, level in zip(values[0::2], values[1::2]):
        trial = math.floor((time - bench.NOISE_START - bench.EDGE / 2) / bench.TRIAL)
        if trial >= bench.NOISE_COUNT:
            raise CalculationError(f"the noise level steps at {time:g} s, after the last noise trial")
        if trial >= 0:
            level += added[trial]
            if math.isclose(time, bench.NOISE_START + trial * bench.TRIAL + bench.EDGE, abs_tol=1e-15):
                stepped.add(trial)
        points.append(f"{time:.10g} {level:.10g}")
    if len(stepped) != bench.NOISE_COUNT:
        raise CalculationError(f"the noise level steps at the start of {len(stepped)} of "
                               f"{bench.NOISE_COUNT} noise trials")
    return LEVEL.sub(lambda match: f"{match[1]}{' '.join(points)}{match[3]}", deck)


LEVEL = re.compile(r"^(Vnoise_level noise_level 0 pwl\()([^)]*)(\))$", re.MULTILINE)


def noise_fits(sizing, corner, folder, seeds=NOISE_SEEDS, added_v=0.0, workers=None):
    """The bench's fitted noise_uv on the schematic netlist for each seed, with `added_v` of input noise if set."""
    from .benches import BENCHES

    comparator = BENCHES["comparator"]
    cells = {"comparator": netlist.render("comparator", sizing)}
    jobs = []
    for seed in seeds:
        job = comparator.job(sizing, corner, Path(folder) / f"seed{seed}", cells, seed=seed)
        if added_v:
            job = dataclasses.replace(job, deck=with_input_noise(job.deck, added_v, seed))
        jobs.append(job)
    fits = []
    for seed, outcome in zip(seeds, spice.run_jobs(jobs, workers=workers, kit=sizing.kit)):
        if outcome.failed:
            raise CalculationError(f"the comparator bench with seed {seed} failed: {outcome.error}")
        try:
            fits.append(comparator.figures(outcome.figures)["noise_uv"])
        except BenchError as error:
            raise CalculationError(f"the comparator bench with seed {seed}: {error}") from None
    return fits


def spread(fits):
    """Mean of the fits and their sample sigma over that mean."""
    mean, sigma = sample_sigma(fits)
    if not mean > 0:
        raise CalculationError(f"fits of mean {mean:g} give no relative spread")
    return mean, sigma / mean


def root_sum_square(*values):
    return math.sqrt(sum(value * value for value in values))


def known_noise_comparison(own_uv, raised_uv, added_uv):
    """The fit with input noise added against the root sum of squares of the comparator's own and the added."""
    return compare("fitted noise with known input noise added", raised_uv, root_sum_square(own_uv, added_uv), "uV",
                   KNOWN_TOLERANCE)
