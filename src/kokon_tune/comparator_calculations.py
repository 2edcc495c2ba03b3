"""Second calculations of the comparator bench's noise sources, offset and noise.

The noise check loads one input device with a noiseless RC and finds the rms
of its drain twice, from .noise and from a transient that carries the bench's
random drain current in place of the device's noise. The Pelgrom calculation
reads the kit's mismatch parameters and works out the offset sigma of the
input pair, which mismatch samples of the bench must match. The static noise
estimate sets the pair's input-referred density against the bench's fitted
noise, as an explanation rather than a limit.
"""

import math
import os
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from . import blocks, netlist, spice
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

# offset sigma of the pair against mismatch samples of the bench
OFFSET_SAMPLES = 40
OFFSET_TOLERANCE = 0.30
PAIR = ("XMinput_x", "XMinput_r")
MODELS = Path("libs.tech") / "ngspice" / "models"
CORNER_FILE = "cornerMOShv.lib"

# static noise estimate
SIGNAL_FREQUENCY = 1e3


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


def pelgrom(mismatch, device, current_over_gm_v):
    """The pair's offset terms for one device as drawn; the kit scales by total W L, so fingers do not enter."""
    if not current_over_gm_v > 0 or not math.isfinite(current_over_gm_v):
        raise CalculationError(f"Id / gm of {current_over_gm_v!r} V is not a positive number")
    return Pelgrom(mismatch.threshold_v(device), mismatch.current_factor(device) * current_over_gm_v)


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
    files = {"comparator.spice": offset_cell(sizing, pair_only)}
    context = bench.context(sizing, trials=False)
    jobs = [spice.Job(spice.render("benches/comparator.spice.j2", context, corner, seed=seed, cells=bench.CELLS,
                                   mismatch=True), Path(folder) / f"seed{seed}", bench.names(False), files)
            for seed in range(1, samples + 1)]
    offsets, failed = [], []
    for seed, outcome in enumerate(spice.run_jobs(jobs, workers=workers, kit=sizing.kit), start=1):
        if outcome.failed:
            failed.append((seed, outcome.error))
        else:
            offsets.append(bench.figures(outcome.figures, trials=False)["trip_large_mv"])
    return Offsets(offsets, failed)


def offset_comparison(name, offsets, expected_v):
    return compare(name, offsets.sigma_mv, expected_v * 1e3, "mV", OFFSET_TOLERANCE)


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


def fitted_noise(sizing, corner, folder):
    """The bench's fitted noise_uv at the corner, on the comparator's schematic netlist."""
    from .benches import BENCHES

    comparator = BENCHES["comparator"]
    job = comparator.job(sizing, corner, folder, {"comparator": netlist.render("comparator", sizing)})
    return comparator.figures(spice.run(job.deck, job.folder, job.figures, job.files))["noise_uv"]
