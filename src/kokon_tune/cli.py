"""Command line of kokon-tune."""

import argparse
import sys

from .calculations import CalculationError
from .layout.rule import LayoutRuleError
from .limits import LimitsError
from .model.capacitors import KitError
from .model.cases import CaseError
from .optimise.records import OptimiseError
from .sizing import SizingError
from .spice import SimulationError
from .trim import TrimError

# kept here so that the parser needs no import of the netlist renderer
CELL_NAMES = ("cdac", "switches", "drivers", "comparator")
BENCH_NAMES = ("linearity", "switches", "drivers", "comparator", "comparator_sample", "kickback")
PROBLEM_NAMES = ("array", "switches", "drivers", "comparator")
CROSSING_BENCHES = ("switches", "drivers", "linearity", "comparator", "kickback")
CROSSING_CELLS = ("cdac", "switches", "drivers", "comparator")

# benches judged by rows of our own as well as the locked ones
OWN_ROWS = ("switches", "drivers", "comparator")


def _build(arguments):
    from . import benches, netlist

    everything = not arguments.cell and not arguments.bench
    for cell in netlist.CELLS if everything else arguments.cell or ():
        print(f"wrote {netlist.write(cell, arguments.sizing, f'{arguments.cells}/{cell}.spice')}")
    for bench in [*benches.BENCHES, *benches.FORMS] if everything else arguments.bench or ():
        print(f"wrote {benches.write(bench, arguments.sizing, f'{arguments.benches}/{bench}.sp')}")
    return 0


def _check_layout(arguments):
    from .layout import rule

    problems = rule.check(arguments.gds, arguments.sizing)
    for problem in problems:
        print(f"FAIL {problem}")
    if problems:
        print(f"layout rule: {len(problems)} problems in {arguments.gds}")
        return 1
    print(f"layout rule: pass on {arguments.gds}")
    return 0


def _check_coupling(arguments):
    from . import coupling

    results = coupling.couplings(arguments.netlist)
    print(f"coupling of the outputs in {arguments.netlist}, each output's two sides within "
          f"{coupling.TOLERANCE:.0%} of the larger, or both under {coupling.FLOOR_F * 1e15:g} fF")
    print(coupling.table(results))
    misses = [result for result in results if not result.met]
    for result in misses:
        print(f"FAIL {result.output} to {result.first} and to {result.second} differ by {result.difference:.1%} "
              f"of the larger")
    print(f"coupling check: {'fail' if misses else 'pass'} on {arguments.netlist}")
    return 1 if misses else 0


def _model(arguments):
    from . import limits as limits_file
    from . import sizing as sizing_file
    from .model import capacitors, fast, screens

    sizing = sizing_file.load(arguments.sizing)
    limits = limits_file.load(arguments.limits)
    offset = limits.row("comparator_offset").limit * 1e-3
    sensors = arguments.sensor_pf or [0.5, 1.5, 3.0]
    print(f"model of {sizing.path}, k = {sizing.k:g}, pedestal {sizing.pedestal}, "
          f"schematic capacitances without extracted wiring")

    # codes at the corners
    print()
    print("code and fractional code of each sensor")
    print(f"{'corner':10s} {'cap':4s} {'Cu fF':>7s} {'LSB fF':>7s}" + "".join(f"{s:g} pF".rjust(15) for s in sensors))
    for corner in limits.corners:
        array = capacitors.array(sizing, corner.cap, corner.temp_c)
        result = fast.convert(array, [s * 1e-12 for s in sensors], sizing.k, vdd=corner.vdd)
        cells = "".join(f"{c:d} ({f:.2f})".rjust(15) for c, f in zip(result.main.code, result.main.fractional))
        print(f"{corner.name:10s} {corner.cap:4s} {array.unit * 1e15:7.2f} {array.lsb * 1e15:7.3f}{cells}")

    # comparator LSB and linearity
    print()
    print(f"{'corner':10s} {'LSB at VX mV':>13s} {'DNL LSB':>8s} {'INL LSB':>8s}")
    for corner in limits.corners:
        array = capacitors.array(sizing, corner.cap, corner.temp_c)
        lsb_v = array.lsb * corner.vdd / screens.total_capacitance(array, screens.SENSOR_F)
        linearity = fast.linearity(array)
        print(f"{corner.name:10s} {lsb_v * 1e3:13.3f} {linearity.dnl_lsb:8.3f} {linearity.inl_lsb:8.3f}")
    print("LSB at VX with the 3 pF sensor; DNL and INL from the weights")

    # screens
    headroom = screens.headroom(sizing, limits.corners, offset)
    effects = screens.offset_effects(sizing, limits.corners, offset, limits.row("supply_shift").limit)
    code, low, span, floor = headroom.worst_code, headroom.worst_low, headroom.worst_range, headroom.worst_floor
    highest, lowest, floor_point = code.span.highest, low.span.lowest, floor.span.ranging_floor
    print()
    print(f"offsets from {-offset * 1e3:+g} to {offset * 1e3:+g} mV, each code at the worst ranging residue")
    print(f"3 pF highest code {highest.fractional:7.2f} at {code.corner}, offset {highest.offset * 1e3:+.4f} mV, "
          f"ranging code {highest.ranging_code}")
    print(f"3 pF headroom     {code.headroom_codes:7.2f} codes at {code.corner}")
    print(f"3 pF lowest code  {lowest.fractional:7.2f} at {low.corner}, offset {lowest.offset * 1e3:+.4f} mV, "
          f"ranging code {lowest.ranging_code}")
    print(f"ranging range     {span.ranging_range * 1e12:7.3f} pF of initial capacitance at {span.corner}, "
          f"offset {span.range_offset * 1e3:+g} mV")
    print(f"ranging floor     {floor.ranging_floor:7.2f} codes at {floor.corner}, "
          f"offset {floor_point.offset * 1e3:+.4f} mV")
    gain = max(effects.points, key=lambda p: abs(p.gain_error_lsb))
    print(f"offset gain error {gain.gain_error_lsb:7.3f} LSB at {gain.corner}, offset {offset * 1e3:+g} mV")
    print(f"supply shift      {effects.worst.supply_shift_lsb:7.3f} LSB at {effects.worst.corner} "
          f"(limit {effects.limit_lsb:g})")
    verdict = headroom.passed and effects.passed
    print(f"screens: {'pass' if verdict else 'FAIL'}")
    return 0 if verdict else 1


def _prove(arguments):
    from . import sizing as sizing_file
    from .model import cases as case_files
    from .model import proof

    sizing = sizing_file.load(arguments.sizing)
    cases = case_files.load_folder(arguments.cases, sizing.k)
    listed = proof.listed_misses(arguments.pending)
    outcomes = proof.prove(sizing, cases, arguments.runs, workers=arguments.workers)
    print("codes as model/ngspice, fractional codes of the conversion frame")
    print(f"{'case':20s} {'range':>9s} {'code':>9s} {'model':>10s} {'ngspice':>10s} {'diff LSB':>9s}")
    for o in outcomes:
        ranges = f"{o.model['ranging_code']}/{o.ngspice['ranging_code']}"
        codes = f"{o.model['code']}/{o.ngspice['code']}"
        mark = {"agrees": "", "tie": "  tie"}.get(o.verdict, "  listed miss" if o.case.name in listed else "  MISS")
        print(f"{o.case.name:20s} {ranges:>9s} {codes:>9s} {o.model['fractional']:10.4f} "
              f"{o.ngspice['fractional']:10.4f} {o.difference_lsb:9.5f}{mark}")
    worst = proof.largest(outcomes)
    misses = [o.case.name for o in outcomes if not o.passed]
    ties = [o.case.name for o in outcomes if o.verdict == "tie"]
    print(f"largest difference {worst.difference_lsb:.5f} LSB in {worst.case.name}; "
          f"{len(outcomes) - len(misses) - len(ties)} of {len(outcomes)} cases with equal codes and within "
          f"{proof.TOLERANCE_LSB} LSB, {len(ties)} ties ({', '.join(ties) or 'none'}), {len(misses)} misses")
    unlisted = [name for name in misses if name not in listed]
    stale = [o.case.name for o in outcomes if o.passed and o.case.name in listed]
    for name in unlisted:
        print(f"FAIL {name} misses and is not listed as kokon-tune:miss:proof_{name}")
    for name in stale:
        print(f"FAIL {name} agrees and is still listed as kokon-tune:miss:proof_{name}")
    return 1 if unlisted or stale else 0


def _problem(arguments):
    from . import limits as limits_file
    from . import sizing as sizing_file
    from .optimise import block, problem, space

    sizing = sizing_file.load(arguments.sizing)
    limits = limits_file.load(arguments.limits)
    if arguments.problem == "array":
        design_space, kref = space.load(arguments.sizing)
        return problem.Problem(sizing, design_space, kref, limits)
    if arguments.problem == "comparator":
        return block.ComparatorProblem(sizing, limits, arguments.config)
    return block.BlockProblem(arguments.problem, sizing, limits, arguments.config)


def _optimise(arguments):
    from pathlib import Path

    from .optimise import driver, nsga2, records

    chosen = _problem(arguments)
    if arguments.driver == "nsga2":
        if arguments.storage or arguments.worker != "main":
            raise OptimiseError("the nsga2 driver keeps its study in runs/ and runs as one worker, "
                                "so it takes no --storage or --worker")
        run, front = nsga2.optimise(chosen, arguments.trials, arguments.seed, arguments.corners,
                                    arguments.population, arguments.study, arguments.workers, arguments.runs,
                                    progress=not arguments.quiet)
    else:
        run = driver.optimise(chosen, arguments.trials, arguments.seed, arguments.corners, arguments.sampler,
                              arguments.storage, arguments.study, arguments.batch, arguments.workers,
                              arguments.runs, progress=not arguments.quiet, worker=arguments.worker)
    feasible = sum(r.feasible for r in run.records)
    screened = sum(r.screened for r in run.records)
    print(f"study {run.study} of the {chosen.name} problem: {len(run.records)} trials, {screened} rejected by the "
          f"model's screens, {feasible} feasible on {run.corners} corners, {run.simulator_runs[-1]} simulator runs")
    first = run.first_feasible_runs
    print(f"first feasible candidate after {first} simulator runs" if first is not None
          else "no feasible candidate")
    if arguments.driver == "nsga2":
        print()
        print(f"Pareto front of the feasible candidates, {len(front)} points")
        for r in front:
            print(f"  {r.objective:7.2f} codes at {r.objective_corner}, {r.area_um2:8.1f} um2, "
                  f"worst row {r.worst_row} at {r.worst_corner}")
    print()
    print("best candidate at every corner")
    print(driver.table(run.final, chosen.rows(), chosen.objective_label))

    # the best, into the sizing file
    if arguments.write or arguments.write_best:
        score = run.final.score
        if not score.feasible and not arguments.write_best:
            print(f"not written: the best candidate of {run.study} is not feasible at every corner")
            return 1
        path = Path(arguments.sizing)
        note = f"study {run.study}, {len(run.records)} trials, at commit {records.commit()}"
        flag = "--write"
        if not score.feasible:
            flag = "--write-best"
            note += (f", infeasible: worst row {score.worst_row} at {score.worst_corner}, "
                     f"margin {score.margin:+.4f} against the guarded limits")
        path.write_text(chosen.write(path.read_text(), run.final.parameters, note, flag))
        print(f"wrote the best candidate into {path}" + ("" if score.feasible else ", though it is infeasible"))
    return 0


def _study(arguments):
    from . import limits as limits_file
    from . import sizing as sizing_file
    from .optimise import problem, space, study

    sizing = sizing_file.load(arguments.sizing)
    design_space, kref = space.load(arguments.sizing)
    array = problem.Problem(sizing, design_space, kref, limits_file.load(arguments.limits))
    entries = study.side_by_side(array, arguments.trials, arguments.seeds, arguments.runs, arguments.batch,
                                 arguments.population, arguments.workers)
    print(study.summary(entries, arguments.trials))
    print()
    print("median trials to the first feasible candidate, random search over worst-corner TPE: "
          f"{study.trial_ratio(entries, arguments.trials)}")
    print()
    print(study.rst_table(entries))
    print()
    print(study.front_table(entries))
    return 0


def _trim(arguments):
    from pathlib import Path

    from . import limits as limits_file
    from . import sizing as sizing_file
    from . import trim

    corners = limits_file.load(arguments.limits).corners
    path = Path(arguments.sizing)
    for number in range(trim.MAX_ITERATIONS):
        sizing = sizing_file.load(path)
        extracted = trim.extract(arguments.config, path)
        iteration = trim.iterate(number, sizing, corners, extracted, Path("build/trim") / str(number),
                                 arguments.workers)
        sums = ", ".join(f"{bridge} {corner} {value:.3f}" for (bridge, corner), value in iteration.sums.items())
        print(f"iteration {number}: Cs {iteration.sides['Cs']:g} um, Csr {iteration.sides['Csr']:g} um; "
              f"worst {iteration.worst_error_lsb:+.3f} LSB at {iteration.worst_corner}")
        print(f"  sums in LSB: {sums}")
        if not arguments.check:
            trim.record(Path(arguments.runs) / "trim.csv", iteration, corners)
        if iteration.converged:
            print("converged: the next move is below the layout grid")
            return 0
        if arguments.check:
            print(f"FAIL not converged: Cs would move to {iteration.next_sides['Cs']:g} um and Csr to "
                  f"{iteration.next_sides['Csr']:g} um")
            return 1
        text = path.read_text()
        for bridge, side in iteration.next_sides.items():
            text = trim.set_bridge(text, bridge, side)
        path.write_text(text)
    print(f"FAIL no convergence in {trim.MAX_ITERATIONS} iterations")
    return 1


def _mc(arguments):
    import resource
    import time
    from pathlib import Path

    from . import limits as limits_file
    from . import mc
    from . import sizing as sizing_file
    from . import trim

    mc.check_counts(arguments.samples, arguments.workers)
    limits = limits_file.load(arguments.limits)
    sizing = sizing_file.load(arguments.sizing)
    last = arguments.seed + arguments.samples - 1
    misses = 0

    def timed(simulate):
        started = time.perf_counter()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        out = simulate()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        return out, time.perf_counter() - started, cpu

    # linearity at the capacitance extremes
    if "linearity" in arguments.bench:
        corners = mc.extremes(limits)
        rows = [limits.row("dnl_mc"), limits.row("inl_mc")]
        extracted = trim.extract(arguments.config, arguments.sizing)
        samples, wall, cpu = timed(lambda: mc.simulate(sizing, corners, extracted, arguments.samples, arguments.seed,
                                                       workers=arguments.workers))
        path = mc.write_csv(Path(arguments.runs) / "mc.csv", samples)
        summaries = [mc.summarise(samples[corner.name]) for corner in corners]
        print(f"linearity of the extracted cdac under mismatch, seeds {arguments.seed} to {last} at each corner")
        print(mc.table(summaries, corners))
        print(f"{arguments.samples * len(corners)} runs in {wall:.1f} s wall and {cpu:.1f} s of ngspice CPU; "
              f"every sample in {path}")
        for row in rows:
            figure = row.figure.split(".")[-1]
            for summary in summaries:
                spread = summary.spreads[figure]
                if spread.worst > row.limit:
                    misses += 1
                    print(f"FAIL {row.name}: {spread.worst:.4f} {row.unit} at {summary.corner} with seed "
                          f"{spread.worst_seed}, limit {row.limit:g}")

    # the comparator's offset at typical
    if "comparator" in arguments.bench:
        if "linearity" in arguments.bench:
            print()
        corner = limits.corner(mc.COMPARATOR_CORNER)
        cell = trim.extract(arguments.config, arguments.sizing, ("comparator",))["comparator"]
        samples, wall, cpu = timed(lambda: mc.simulate_comparator(sizing, corner, cell, arguments.samples,
                                                                  arguments.seed, workers=arguments.workers))
        path = mc.write_csv(Path(arguments.runs) / "mc_comparator.csv", {corner.name: samples},
                            mc.COMPARATOR_FIGURES)
        text, inside = mc.offset_table(samples, limits.row("comparator_offset"))
        print(f"offset of the extracted comparator under mismatch at {corner.name}, seeds {arguments.seed} to {last}")
        print(text)
        print(f"{arguments.samples} runs in {wall:.1f} s wall and {cpu:.1f} s of ngspice CPU; every sample in {path}")
        misses += not inside
    return 1 if misses else 0


def _calculations(arguments):
    from pathlib import Path

    from . import calculations
    from . import limits as limits_file
    from . import sizing as sizing_file
    from . import trim

    sizing = sizing_file.load(arguments.sizing)
    limits = limits_file.load(arguments.limits)
    corner = limits.corner("typical")
    if arguments.block == "comparator":
        return _comparator_calculations(sizing, limits, Path("build/calculations/comparator"), arguments.workers)
    cells = trim.extract(arguments.config, arguments.sizing, ("cdac", "switches", "drivers"))
    folder = Path("build/calculations")

    # switch time constants at every corner
    resistances = calculations.bench_resistances(sizing, limits.corners, cells, folder / "switches")
    constants = {c.name: calculations.time_constants(sizing, c, cells, resistances[c.name]) for c in limits.corners}
    print("switch time constants, the bench's on-resistance times the node's extracted capacitance")
    print(f"{'corner':10s} {'switch':>6s} {'ohm':>10s} {'pF':>8s} {'ns':>8s}")
    for name, found in constants.items():
        for c in found:
            print(f"{name:10s} {c.node:>6s} {c.resistance_ohm:10.1f} {c.capacitance_f * 1e12:8.3f} "
                  f"{c.tau_s * 1e9:8.3f}")
    print()

    # second calculations at typical
    comparisons = [*calculations.switch_resistances(sizing, corner, resistances[corner.name], folder / "devices"),
                   *calculations.ramp_time_constants(sizing, corner, cells, folder / "ramp", constants[corner.name]),
                   *calculations.msb_time_constants(sizing, corner, cells, folder / "drivers")]
    print(f"second calculations at {corner.name}, on the extracted cells, within "
          f"{calculations.TOLERANCE:.0%}")
    print(f"{'figure':28s} {'bench':>10s} {'second':>10s} {'ratio':>7s}")
    for c in comparisons:
        print(f"{c.name:28s} {c.measured:10.4g} {c.expected:10.4g} {c.ratio:7.3f} {c.unit}"
              + ("" if c.passed else "  FAIL"))
    return 0 if all(c.passed for c in comparisons) else 1


def _comparator_calculations(sizing, limits, folder, workers=None):
    import time

    from . import blocks
    from . import comparator_calculations as second
    from .benches import comparator as bench

    corner = limits.corner("typical")
    comparisons, failures = [], []

    # noise sources against .noise
    start = time.monotonic()
    check = second.noise_check(second.noise_check_deck(sizing, corner), folder / "noise_check")
    comparisons.append(check.comparison)
    print(f"noise check on one {second.NOISE_KIND} device at {corner.name}: node {check.figures['node_ohm'] / 1e3:.1f} "
          f"kohm, time constant {check.figures['node_tau'] * 1e9:.3f} ns, amplitude "
          f"{check.figures[f'noise_{second.NOISE_KIND}_a'] * 1e9:.2f} nA, {time.monotonic() - start:.0f} s")
    print()

    # Pelgrom's law for the pair, as drawn and as extracted
    start = time.monotonic()
    comparator = blocks.load_comparator(sizing.path)
    pair = comparator["input_n"]
    pair_model = bench.static_device(comparator, "input_n").model
    mismatch = second.read_mismatch(second.models_folder(sizing.kit), pair_model, corner.process)
    bias = second.pair_bias(corner, bench.static_device(comparator, "input_n"),
                            bench.static_device(comparator, "tail_n"), folder / "bias")
    forms = (("schematic", 1), ("extracted", pair.fingers))
    expected = {name: second.pelgrom(mismatch, pair, bias.current_over_gm_v, instances) for name, instances in forms}
    print(f"{pair_model} mismatch: threshold {mismatch.threshold_v_um * 1e3:g} mV um, current factor "
          f"{mismatch.current_factor_um * 100:g} % um, width {mismatch.width_m * 1e9:g} nm, length "
          f"{mismatch.length_m * 1e9:g} nm, each drawn once an instance")
    print(f"input pair {pair.w_um:g} um / {pair.l_um:g} um in {pair.fingers} fingers a side, Id / gm "
          f"{bias.current_over_gm_v:.3f} V with the tail on")
    print(f"{'Pelgrom':10s} {'instances':>9s} {'threshold mV':>13s} {'current mV':>11s} {'pair mV':>8s}")
    for name, instances in forms:
        print(f"{name:10s} {instances:9d} {expected[name].threshold_v * 1e3:13.3f} "
              f"{expected[name].current_v * 1e3:11.3f} {expected[name].sigma_v * 1e3:8.3f}")
    print("threshold and current terms a device; the extracted cell draws each finger as an instance")
    print()

    # the neutralisers' share of the trip
    trips = second.neutraliser_trips(sizing, limits.corners, folder / "neutralisers", workers=workers)
    print(f"{'trip on 9.4 pF, mV':18s} " + " ".join(f"{c.name:>10s}" for c in limits.corners))
    for form in ("with", "without"):
        print(f"{form + ' neutralisers':18s} " + " ".join(f"{trips[(c.name, form)]:10.3f}" for c in limits.corners))
    print("the sample form on the schematic, without mismatch")
    print()

    # DC samples of the pair against Pelgrom
    print(f"{'pair drawn as':14s} {'samples':>7s} {'mean mV':>8s} {'sigma mV':>9s} {'Pelgrom mV':>11s} {'ratio':>6s}")
    for name, instances in forms:
        offsets = second.pair_samples(sizing, corner, folder / f"pair_{name}", instances, workers=workers)
        comparison = second.pair_comparison(f"offset sigma of the pair, {name}, DC samples", offsets,
                                            expected[name].sigma_v)
        comparisons.append(comparison)
        mean, sigma = second.sample_sigma(offsets)
        print(f"{name:14s} {len(offsets):7d} {mean:8.3f} {sigma:9.3f} {comparison.expected:11.3f} "
              f"{comparison.ratio:6.3f}" + ("" if comparison.passed else "  FAIL"))
    print(f"seeds 1 to {second.PAIR_SAMPLES} at {corner.name}, the pair alone with the tail on, gates at mid-supply "
          f"and drains at VDD, offset the drain difference over gm, within {second.PAIR_TOLERANCE:.0%}")
    print()

    # the bench's own mismatch samples, beside them
    print(f"{'bench, mismatch on':19s} {'samples':>7s} {'mean mV':>8s} {'sigma mV':>9s} {'Pelgrom mV':>11s} "
          f"{'ratio':>6s}")
    for label, pair_only in (("every device", False), ("the pair", True)):
        offsets = second.offset_samples(sizing, corner, folder / ("pair" if pair_only else "all"), pair_only,
                                        workers=workers)
        failures += [f"bench with mismatch on {label}, seed {seed}: {error}" for seed, error in offsets.failed]
        if len(offsets.offsets_mv) < 2:
            continue
        pelgrom_mv = expected["schematic"].sigma_v * 1e3
        print(f"{label:19s} {len(offsets.offsets_mv):7d} {offsets.mean_mv:8.3f} {offsets.sigma_mv:9.3f} "
              f"{pelgrom_mv:11.3f} {offsets.sigma_mv / pelgrom_mv:6.3f}  no limit")
    print(f"seeds 1 to {second.OFFSET_SAMPLES} of the bench's sample form on the schematic netlist, trip_large "
          f"about its mean, {time.monotonic() - start:.0f} s for the offsets")
    print()

    # fitted noise over seeds, alone and with a known input noise
    start = time.monotonic()
    seeds = second.NOISE_SEEDS
    added_uv = second.ADDED_NOISE_V * 1e6
    own = second.noise_fits(sizing, corner, folder / "noise", seeds, workers=workers)
    raised = second.noise_fits(sizing, corner, folder / "known_noise", seeds, second.ADDED_NOISE_V, workers=workers)
    print(f"fitted noise of the bench at {corner.name}, and with {added_uv:g} uV of Gaussian input noise added to "
          f"each noise trial's level")
    print(f"{'seed':>4s} {'fitted uV':>10s} {'with added uV':>14s} {'expected uV':>12s}")
    for seed, alone, with_added in zip(seeds, own, raised):
        print(f"{seed:4d} {alone:10.1f} {with_added:14.1f} {second.root_sum_square(alone, added_uv):12.1f}")
    own_mean, own_spread = second.spread(own)
    raised_mean, raised_spread = second.spread(raised)
    print(f"{'mean':>4s} {own_mean:10.1f} {raised_mean:14.1f} {second.root_sum_square(own_mean, added_uv):12.1f}")
    print(f"{'spread':6s}{own_spread:9.1%} {raised_spread:14.1%}")
    spread_met = own_spread < second.SPREAD_AIM
    print(f"relative spread of the fitted noise over {len(seeds)} seeds {own_spread:.1%}, "
          + (f"under the {second.SPREAD_AIM:.0%} aim" if spread_met else f"FAIL over the {second.SPREAD_AIM:.0%} aim")
          + f", {time.monotonic() - start:.0f} s")
    comparisons.append(second.known_noise_comparison(own_mean, raised_mean, added_uv))
    print()

    # fitted noise against the static estimate
    static = second.static_noise(sizing, corner, folder / "static")
    print(f"static noise of the pair: {static.density_v * 1e9:.2f} nV/rtHz at the input over "
          f"{static.bandwidth_hz / 1e9:.2f} GHz, from di_x's {static.node_f * 1e15:.2f} fF falling "
          f"{static.swing_v:g} V at {static.bias.drain_current_a * 1e6:.1f} uA in {static.integration_s * 1e12:.1f} ps, "
          f"{static.rms_v * 1e6:.1f} uV rms")
    print(f"bench's mean fitted noise {own_mean:.1f} uV, {own_mean / (static.rms_v * 1e6):.3f} of the static estimate")
    print()

    print(f"second calculations of the comparator at {corner.name}")
    print(f"{'figure':48s} {'bench':>10s} {'second':>10s} {'ratio':>7s}")
    for c in comparisons:
        print(f"{c.name:48s} {c.measured:10.4g} {c.expected:10.4g} {c.ratio:7.3f} {c.unit} within {c.tolerance:.0%}"
              + ("" if c.passed else "  FAIL"))
    for failure in failures:
        print(f"FAIL {failure}")
    return 0 if all(c.passed for c in comparisons) and spread_met and not failures else 1


def _crossings(arguments):
    from pathlib import Path

    from . import crossings
    from . import limits as limits_file
    from . import sizing as sizing_file
    from . import trim
    from .optimise.records import commit

    sizing = sizing_file.load(arguments.sizing)
    rows = [*limits_file.load(arguments.limits).rows]
    for bench in arguments.bench:
        if bench in OWN_ROWS:
            rows += limits_file.own_rows(arguments.config, bench)
    cells = trim.extract(arguments.config, arguments.sizing, CROSSING_CELLS)
    results = crossings.run(sizing, cells, arguments.bench, Path("build/crossings"), arguments.workers)
    for result in results:
        if result.error:
            print(f"FAIL {result.bench} at {result.corner}: {result.error}")
    entries = crossings.judged(results, rows)
    command = "kokon-tune crossings --bench " + " ".join(arguments.bench)
    text = crossings.document(entries, commit(), command)
    if arguments.output:
        Path(arguments.output).write_text(text)
        print(f"wrote {arguments.output}")
    else:
        print(text)
    misses = [(b, c, r.name) for b, c, r, _, met in entries if not met and not r.stretch]
    for bench, corner, row in misses:
        print(f"miss {row} at {corner}")
    return 1 if misses or any(r.error for r in results) else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kokon-tune")
    parser.add_argument("--sizing", default="design/cdc.toml")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="render cell netlists and bench decks from the sizing file")
    build.add_argument("--cell", action="append", choices=CELL_NAMES)
    build.add_argument("--bench", action="append", choices=BENCH_NAMES)
    build.add_argument("--cells", default="cells")
    build.add_argument("--benches", default="benches")
    build.set_defaults(run=_build)

    check = commands.add_parser("check-layout", help="run the array layout rule on a GDS")
    check.add_argument("gds")
    check.set_defaults(run=_check_layout)

    coupled = commands.add_parser("check-coupling", help="hold each comparator output's coupling to both latch "
                                  "nodes and both pair drains equal on the extracted netlist")
    coupled.add_argument("netlist")
    coupled.set_defaults(run=_check_coupling)

    model = commands.add_parser("model", help="codes, ranging range and screens of the equation model")
    model.add_argument("--limits", default="signoff/cdc.limits.toml")
    model.add_argument("--sensor-pf", type=float, action="append")
    model.set_defaults(run=_model)

    prove = commands.add_parser("prove", help="hold the equation model against an ideal-switch ngspice array")
    prove.add_argument("--cases", default="tests/cases")
    prove.add_argument("--runs", default="build/proof")
    prove.add_argument("--workers", type=int)
    prove.add_argument("--pending", default="signoff/pending")
    prove.set_defaults(run=_prove)

    optimise = commands.add_parser("optimise", help="search a problem's design space on its worst corner")
    optimise.add_argument("--problem", choices=PROBLEM_NAMES, default="array")
    optimise.add_argument("--write", action="store_true", help="put the best feasible candidate into the sizing file")
    optimise.add_argument("--write-best", action="store_true",
                          help="put the best candidate into the sizing file even when none is feasible, "
                               "with its worst row in the file's note")
    optimise.add_argument("--config", default="signoff/cdc.toml")
    optimise.add_argument("--driver", choices=("optuna", "nsga2"), default="optuna")
    optimise.add_argument("--trials", type=int, required=True)
    optimise.add_argument("--seed", type=int, required=True)
    optimise.add_argument("--corners", choices=("all", "typical"), default="all")
    optimise.add_argument("--sampler", choices=("tpe", "random"), default="tpe")
    optimise.add_argument("--storage")
    optimise.add_argument("--study")
    optimise.add_argument("--batch", type=int, default=4)
    optimise.add_argument("--population", type=int, default=20)
    optimise.add_argument("--workers", type=int)
    optimise.add_argument("--runs", default="runs")
    optimise.add_argument("--limits", default="signoff/cdc.limits.toml")
    optimise.add_argument("--worker", default="main")
    optimise.add_argument("--quiet", action="store_true")
    optimise.set_defaults(run=_optimise)

    side = commands.add_parser("study", help="worst-corner TPE, typical-only TPE and random search side by side")
    side.add_argument("--trials", type=int, required=True)
    side.add_argument("--seeds", type=int, nargs="+", required=True)
    side.add_argument("--batch", type=int, default=4)
    side.add_argument("--population", type=int, default=20)
    side.add_argument("--workers", type=int)
    side.add_argument("--runs", default="runs")
    side.add_argument("--limits", default="signoff/cdc.limits.toml")
    side.set_defaults(run=_study)

    trimming = commands.add_parser("trim", help="trim Cs and Csr on the extracted array at every corner")
    trimming.add_argument("--check", action="store_true", help="measure once and fail unless converged")
    trimming.add_argument("--config", default="signoff/cdc.toml")
    trimming.add_argument("--limits", default="signoff/cdc.limits.toml")
    trimming.add_argument("--runs", default="runs")
    trimming.add_argument("--workers", type=int)
    trimming.set_defaults(run=_trim)

    mismatch = commands.add_parser("mc", help="linearity at the capacitance extremes and the comparator's offset "
                                   "at typical, under mismatch")
    mismatch.add_argument("--bench", nargs="+", choices=("linearity", "comparator"),
                          default=["linearity", "comparator"])
    mismatch.add_argument("--samples", type=int, required=True)
    mismatch.add_argument("--seed", type=int, required=True)
    mismatch.add_argument("--workers", type=int)
    mismatch.add_argument("--config", default="signoff/cdc.toml")
    mismatch.add_argument("--limits", default="signoff/cdc.limits.toml")
    mismatch.add_argument("--runs", default="runs")
    mismatch.set_defaults(run=_mc)

    second = commands.add_parser("calculations", help="hold the switches and drivers benches against second "
                                 "calculations on the extracted cells")
    second.add_argument("--config", default="signoff/cdc.toml")
    second.add_argument("--limits", default="signoff/cdc.limits.toml")
    second.add_argument("--block", choices=("switches", "comparator"), default="switches",
                        help="the switches and drivers on the extracted cells, or the comparator on its netlist")
    second.add_argument("--workers", type=int, help="ngspice runs at once for the comparator")
    second.set_defaults(run=_calculations)

    crossing = commands.add_parser("crossings", help="the blocks' benches at the crossings of the corners")
    crossing.add_argument("--bench", nargs="+", choices=CROSSING_BENCHES, default=list(CROSSING_BENCHES))
    crossing.add_argument("--output")
    crossing.add_argument("--workers", type=int)
    crossing.add_argument("--config", default="signoff/cdc.toml")
    crossing.add_argument("--limits", default="signoff/cdc.limits.toml")
    crossing.set_defaults(run=_crossings)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (SizingError, LayoutRuleError, LimitsError, KitError, CaseError, SimulationError, OptimiseError,
            TrimError, CalculationError, ValueError) as error:
        print(f"kokon-tune: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
