Design review
=============

The first review was made before any design work. Three reviewers worked
concrete cases through the architecture, each with small frame models of their
own, and the architecture now carries every fix they asked for. Their models are
not part of the project, so every finding still needs the project's own test or
run, which is named in the last column. The cases of the second review were
found by reading the architecture and the specification. No limit has been eased
anywhere. One locked row was tightened, the comparator offset from 15 mV to
10 mV (finding 7).

First review
------------

Where the covering test belongs to a part that is not built yet, the table names
the pending row that holds it. The capacitor array ``cdac``, the sampling
switches ``switches`` and the bottom-plate drivers ``drivers`` are built. Their
schematics are rendered from ``design/cdc.toml``, their layouts are drawn in
KLayout, and they pass ``drc``, ``lvs`` and ``pex`` in ``signoff``.

.. list-table::
   :header-rows: 1
   :widths: 4 12 32 8 24 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - VCM dragged by the KREF load
     - At typical and 500 kS/s with a 3 pF sensor, charging the sensor takes
       about 7.4 pC from the KREF tap, and on a shared string about half of it
       comes through VCM, which ends sampling 68 mV (17 LSB) low. The frame
       models read 204 to 239 for an ideal 223.9 and 97 and 219 for alternating
       1 pF and 3 pF frames (ideal 74.6 and 223.9), with a DNL of 1.8 LSB and a
       transfer INL of 2.5 LSB at typical, and a DNL of 3.3 LSB with three
       missing codes at slow_hot.
     - Serious
     - VCM and KREF get separate rppd strings. The comparator's reference equals
       the VCM value that VX was released at, through its own decoupling first,
       and through a held reference or a follower of at most 2 kΩ if the convert
       bench needs it.
     - The convert bench with repeated frames, frames alternating between 1 pF
       and 3 pF, and a first frame after a Cx step. Its codes must match the
       same deck with ideal VCM and KREF within 0.5 LSB at all three corners.
       Held by ``kokon-tune:bench:convert`` and ``kokon-tune:cell:refgen``.
   * - 2
     - KREF remainder is not a fixed gain
     - The remainder decays with R_K (Cx + C_CXD), so it follows the sensor. At
       slow_hot the ranging frame at 3.2 pF reaches 0.9986 of kVDD and the
       conversion frame with 1.7 pF more only 0.9902, so the code reads 111 to
       112 instead of 115.45, and at 1 MS/s with 200 ns of sampling the
       end-point INL from this alone is 1.5 LSB at typical and 3.0 LSB at
       slow_hot.
     - Serious
     - Sampling takes most of the frame, 1.2 µs at 500 kS/s and 520 ns at
       1 MS/s. KREF has its own string, switched on by SAMPLE, and the model
       screen requires R_K (Cx,max + C_CXD) ≤ T_sample / 9.
     - The ranging bench at 95 % of the range with the largest ΔC at slow_hot,
       convert_fast at slow_hot up to full scale, and a unit test of the screen
       rule with a case just past it. The screen rule is built
       (``kokon_tune.model.screens.kref_settling``, tested at 9 time constants
       and just short of them). The benches are held by ``cdc:spec:ranging``
       and ``kokon-tune:bench:convert``.
   * - 3
     - Ranging cancels offsets of one sign only
     - Ranging bits only add charge, so with no initial capacitance and a
       comparator offset of -15 mV every ranging trial is rejected and the
       offset code stays at 0. This leaves 3.9 LSB at 3.3 V and 4.3 LSB at
       3.0 V against the 2 LSB row, and even -8 mV leaves 2.1 LSB. The ranging
       row runs without mismatch, so CI never sees this without a forced offset.
     - Serious
     - R4, one VX unit worth 16 LSB, is held at VDD during sampling in every
       frame. The offset code then rests near 16 and cancels either sign up to
       about 60 mV, and the pedestal cancels exactly because both frames carry
       it.
     - The ranging bench at 0 % and 95 % initial capacitance with +10 mV and
       -10 mV forced in series with the comparator input, at every corner. Held
       by ``cdc:spec:ranging``, and the pedestal by ``kokon-tune:sar:xspice``.
   * - 4
     - Full scale and headroom
     - The full scale is 255/16 Cu = 2.56 pF, not 2.7 pF, and the kit's MIM
       model gives Cu of 160.8, 144.9 and 176.7 fF at tt, bcs and wcs. With
       k = 0.75 a 3 pF sensor reads 224, 249 and 204, which leaves 6 codes at
       bcs, and the ranging array overflows at its 95 % point at bcs.
     - Serious
     - k = 0.70, so the 3 pF sensor reads 209, 232 and 190 and keeps 23 codes
       of headroom at bcs. The ranging range is stated at the worst corner with
       the pedestal and a ±10 mV offset included.
     - ``cdac`` is built from the 10.3 µm unit of the sizing file, 160.8 fF at
       typical. The model's headroom screen finds the highest and lowest
       3 pF code and the ranging range at all three locked corners with the
       pedestal and every offset within ±10 mV, and its tests cover a k that
       overflows at fast_cold. With unit bridges
       the model reads 209, 232 and 191, since the ranging frame leaves almost
       one LSB of residue on top of 208.98, 231.93 and 190.16. The convert
       bench at fast_cold is held by ``kokon-tune:bench:convert``.
   * - 5
     - Worst-corner score
     - A candidate that met every binding row but missed the ENOB stretch row
       of 7.0 ranked below one that failed DNL by a little, because all rows
       shared one least margin. A NaN figure made Python's ``min`` depend on its
       position in the list, since ``min`` keeps a NaN only when it comes first.
     - Serious
     - Feasibility comes from the binding rows alone, and stretch rows order the
       feasible candidates or become separate NSGA-II objectives. Every figure
       passes ``math.isfinite`` first. A non-finite binding figure makes the
       candidate infeasible, and a non-finite stretch figure puts it after
       every feasible candidate whose stretch figures are all known (case 2 of
       the review of the engine).
     - Built. ``tests/test_ranking.py`` has the NaN first and last, a stretch
       miss against a binding miss in both orders, corners with unequal
       margins in both orders and a NaN or missing stretch figure. The planted
       fault ``min_for_max`` makes the corner aggregation take the greatest
       margin, and ``signoff`` finds the ranking tests failing on it.
   * - 6
     - CI time
     - The first per-bench caps already added up to 106 of the 120 CPU-minutes
       of a 2-core hour before DRC, LVS, extraction and tests. A pre-layout 2 µs
       frame at 0.5 ns steps costs 23.5 s of one core, so a 64-point FFT alone
       took about 26 CPU-minutes a corner and the whole run about 175.
     - Serious
     - A whole run gets at most 90 CPU-minutes. The CI forms of the benches are
       set from a measured cost a frame, and the full forms move to
       ``make long`` and ``make mc``.
     - Partly covered now. ``.ci/run`` prints its wall time, and
       ``doc/ci_budget.rst`` lists the measured CPU time of the linearity
       bench. The other benches' lines wait for them, held by
       ``kokon-tune:bench:convert``, ``kokon-tune:bench:supply``,
       ``kokon-tune:bench:comparator`` and ``kokon-tune:bench:fft``.
   * - 7
     - Offset budget counted at half
     - 15 mV is 4.13 LSB at 3.0 V and 3.44 LSB at 3.6 V, so the offset alone
       shifts the code by 0.69 LSB over the supply range, not by 0.37. The
       residual after ranging is also a gain error of Vos Cx_val / VDD, which is
       1.36 LSB at 3 pF.
     - Moderate
     - The comparator is designed for 5 mV at the 40-sample maximum, and the
       locked offset row is tightened from 15 mV to 10 mV.
     - The model's offset screen gives the gain error and the supply shift at
       every corner, and its tests hold both against a hand calculation and
       against the fast form's codes. The supply bench with ±10 mV forced at
       the comparator input is held by ``kokon-tune:bench:supply`` and
       ``cdc:spec:supply_shift``, and the offset itself by
       ``cdc:spec:comparator_offset``.
   * - 8
     - 50 pF sensor cases
     - With 50 pF at VX the LSB at the comparator falls to 0.56 mV, so 800 µV of
       noise is 1.4 LSB, and at CXD the KREF time constant grows to 0.93 µs and
       the code falls from about 224 to about 79. In parallel with Cx it needs
       37.5 pF of ranging weight at k = 0.75 and steps VX to -0.37 V, which
       forward-biases the switch drain.
     - Moderate, stretch row
     - Each placement gets its own mode and is printed as its own figure. These
       are a low-noise comparator setting with repeated LSB decisions, a
       stretched sampling phase and a low k tap. A placement that three recorded
       attempts cannot close stays printed as unmet.
     - The parasitic bench prints each placement at every corner with the
       minimum of V(VX). Held by ``kokon-tune:stretch:parasitic_50pf``.
   * - 9
     - Common-centroid rule
     - B4, B0, R4 and R0 are single units, and in an 8 × 8 grid at 12 µm pitch
       no unit lies within 8.5 µm of the centre. A centroid limit of 0.1 µm for
       every bit could therefore never pass.
     - Moderate
     - Bits of two or more units share the array centre within 0.1 µm. The four
       single units take the four centre positions, each half a pitch from the
       centre in both axes.
     - Covered now by our own layout rule. ``kokon_tune.placement`` checks the
       placement map of the sizing file, and ``kokon_tune.layout.rule`` checks
       the drawn GDS, tracing each unit through its wiring. Their tests in
       ``tests/test_placement.py`` and ``tests/test_layout_rule.py`` run on the
       drawn array and on a copy with one unit moved.

Second review
-------------

All five cases concerned parts that were not built yet when they were
written, so no simulation was run for any of them then. Each held for the
architecture as it stood, and the rule below is the one the part follows once
it is built. The comparator bench of case 1 is built now.

.. list-table::
   :header-rows: 1
   :widths: 4 12 36 12 22 14

   * - No.
     - Case
     - What goes wrong
     - Held for the architecture
     - Rule of the part
     - Pending row
   * - 1
     - ``.noise`` misses the decision noise of the comparator
     - ``.noise`` linearises around a DC point. With CLK low the input pair is
       off, with CLK high the latch has regenerated and the input has almost no
       gain, and a forced balanced point is metastable and leaves out the short
       integration window that sets the real noise. A comparator with 1.5 mV rms
       (0.4 LSB) can then report 400 µV and pass the 800 µV row. The transient
       benches do not catch it, because their trnoise is sized from the same
       ``.noise`` figure and its test compares with ``.noise`` again.
     - Yes. The comparator bench took its noise from ``.noise``.
     - The comparator bench puts trnoise current sources on the comparator's
       devices and clocks it many times at several small input differences. The
       rms noise is fitted to the share of high decisions, and the other benches
       size their noise from that fit.
     - ``kokon-tune:bench:noise``. The comparator bench fits the noise from
       its decisions, and ``comparator_noise`` is met in ``signoff run`` on
       a64dd5c with 653 µV at slow_hot.
   * - 2
     - VX switch opening before CXD and the bottom plates move
     - When SAMPLE falls it opens the VX switch and moves CXD from KREF to
       ground. The SAR logic changes R from the pedestal to the offset code and
       raises B7 at the first conversion step, which naturally falls on the same
       edge. Anything that moves while the VX switch still conducts lets charge
       escape to VCM, and 0.5 V across 1 kΩ for 0.1 ns loses 50 fC, or 1.5 LSB.
       The loss through CXD grows with Cx, so the end-point line hides it as
       gain, while the bottom-plate loss differs between ranging and conversion
       frames and does not cancel. A bench with ideal aligned edges can pass
       while real logic with other skews fails.
     - Yes. Nothing in the converter, the ports of ``cdc_core`` or the frame
       timing ordered these edges.
     - Inside ``cdc_core``, CXD moves only after the VX switch has opened. The
       SAR logic changes B and R one master clock (20 ns) after SAMPLE falls.
       The rule is stated with the ports of ``cdc_core``.
     - ``kokon-tune:cell:cdc_core`` and ``kokon-tune:sar:xspice``
   * - 3
     - Whole codes at code centres hide transfer INL
     - The convert bench centred its Cx cases on codes and read whole codes. A
       case centred on code 128 with a true error of +1.4 LSB reads 129.4 and
       outputs 129, so the bench reports 1.0 LSB and passes while the true INL
       is 1.4 LSB, and errors of almost 1.5 LSB pass in the same way. The
       linearity bench does not cover it, since its static weights leave out
       switch, reference and comparator errors.
     - Yes. The convert bench read whole codes at code centres.
     - For each tested code the convert bench runs two Cx values just inside
       its lower and upper edges. An error above 1 LSB then moves one of the two
       readings by two codes, and the bench fails on it.
     - ``kokon-tune:bench:convert`` and ``cdc:spec:transfer_inl``
   * - 4
     - Two ranging points miss a wrong ranging bridge
     - The ranging bench tested only 0 and 95 %. If parasitics on VYR make each
       of R3 to R0 weigh 0.9 of its value, the four low bits add up to 13.5 LSB
       and leave a gap of 2.5 LSB below every multiple of 16. With the pedestal
       and ±10 mV the bench's targets fall near 14, 18, 240 and 246 LSB, where
       the residual stays below 1 LSB, while a target of 31.9 LSB reaches at
       most 16 + 13.5 = 29.5 LSB, a residual of 2.4 LSB against the 2.0 LSB
       row. No other row measures the weights of the ranging array.
     - Yes. Only the two transient points judged the ranging array.
     - The linearity bench measures every R weight and prints the largest
       residual over every offset target as ``linearity.ranging_gap_lsb``.
       ``ranging.residual_lsb`` will take it together with the two transient
       cases once the ranging bench exists.
     - ``kokon-tune:bench:linearity`` and ``cdc:spec:ranging``
   * - 5
     - CI budget leaves the binding convert rows one or two codes a corner
     - A 2 µs frame costs 24 s, so the 25 CPU-minutes for convert,
       convert_fast, supply and ranging buy 62 frames, about five a bench and
       corner, and one convert case with its reference frame four times as long
       costs five. Two codes at each of seven major carries need
       14 × 5 × 3 = 210 frames (84 minutes), and fft needs 96 frames, which is
       38 minutes against its 15. Sign-off would then judge rate and
       transfer_inl on one or two codes, where an end-point line gives zero INL,
       and the full forms run only in ``make long``, which gates nothing.
     - Yes. The budget table left room for about five frames a bench and
       corner.
     - Each binding row has a fixed minimum list of cases. Expected codes are
       calculated instead of simulated with four-times frames, and the time
       step is coarser while sampling, until the list fits the CI limit.
     - ``kokon-tune:bench:convert`` and ``kokon-tune:bench:fft``

Review of the engine
--------------------

A later review held the engine, the equation model and the linearity bench
against cases of its own. The model agreed with an independent
charge-conservation calculation on every case but two exact ties, and the
linearity bench agreed with a second simulation within 7e-5 LSB. The engine
did not hold up as well. Each case below was written as a test before its fix,
and we ran every one of those tests on the tree before the fix (cbca2de) and
saw it fail there. All of them pass from 8083ceb on.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 30 22

   * - No.
     - Case
     - What went wrong
     - Fix
     - Covered by
   * - 1
     - Overflow judged at two offsets only
     - The overflow row and the headroom screen took the 3 pF code at -10 mV
       and +10 mV. At 0 mV the R4 ranging trial is an exact tie, the ranging
       code rests one count low and the main code reads one count high. The
       best worst-corner TPE candidate of seed 41 (unit 9.57 µm, k 0.66,
       Cs 9.54 µm, Csr 9.07 µm) reads 255.676 at fast_cold with 0 mV, yet the
       engine scored it feasible with a margin of +0.0007 and the screen
       passed it. The best of seed 3 in the old engine study reads 256.22.
     - ``screens.offset_span`` finds every change of the ranging code over
       the offset row, narrows each to well under a nanovolt and evaluates
       both sides, so the ranging residue is taken at its worst. The overflow
       row and the screen hold the highest code to the full scale, and the
       objective is the lowest code. The ngspice deck converts the sensor at
       the model's highest and lowest points with the offset code held at the
       model's, since those points lie on a tie of the ranging trial.
     - ``test_overflow_at_zero_offset_fails_the_screen`` and
       ``test_offset_span_by_hand`` in ``tests/test_model_screens.py``,
       ``test_overflow_at_zero_offset_makes_the_candidate_infeasible`` in
       ``tests/test_engine_problem.py`` (255.676 in ngspice at fast_cold) and
       ``test_model_fails_the_seed_41_candidate_on_its_zero_offset_overflow``
       in ``tests/test_cli_model.py``.
   * - 2
     - Stretch figures decided feasibility
     - ``optimise/ranking.py`` checked every figure for finiteness before it
       set the stretch rows aside, so a NaN or missing stretch figure made a
       candidate infeasible.
     - Only binding figures are checked for feasibility. A candidate with a
       stretch figure missing or non-finite stays feasible and is ordered
       after every feasible candidate whose stretch figures are known.
     - ``test_nan_or_missing_stretch_figure_keeps_the_candidate_feasible`` and
       ``test_unknown_stretch_ranks_below_every_known_one_in_both_orders`` in
       ``tests/test_ranking.py``.
   * - 3
     - Screens gave TPE nothing to climb
     - A fresh worst-corner TPE study with seed 43 had all 120 trials rejected
       by the screens and found nothing feasible, while random search with the
       same seed found a feasible candidate at trial 35. A screened candidate
       was already scored on the model's margin, but that score could lie
       above a simulated infeasible candidate's.
     - A screened candidate keeps the model's margin, normalised like a row's,
       and lies below every simulated candidate for the samplers, for the
       choice of the best and in NSGA-II's constraint. Every search, NSGA-II
       included, starts from the committed sizing (or the nearest point of
       the space). In a run on the tree that became 8083ceb the seed 43
       search reached a feasible candidate at its 42nd trial. A second run on
       that tree with the start alone, screened candidates scored as before,
       reached one at the same trial, so the start is what made the
       difference there.
     - ``test_screened_candidate_lies_below_every_simulated_one`` in
       ``tests/test_engine_problem.py``,
       ``test_every_search_starts_from_the_committed_point`` and
       ``test_worst_corner_tpe_with_seed_43_finds_a_feasible_candidate`` in
       ``tests/test_engine_driver.py``, and the ranking tests of the
       constraint in ``tests/test_ranking.py``.
   * - 4
     - The engine study rested on three seeds
     - Seeds 41 to 43 contradicted two of its conclusions. Worst-corner TPE
       found nothing in one seed, and random search found a feasible
       candidate in two.
     - ``doc/engine_study.rst`` is rewritten from one run of ten seeds for
       every search, with counts over the seeds, and a search keeps its line
       when its best is infeasible.
     - ``tests/test_engine_study.py``, which holds the tables and the median
       against made-up runs, and the run named in the study.
   * - 5
     - Zero workers accepted
     - ``--workers 0`` ran on every core and appended a CSV line.
     - The drivers, the study and the runner's pool refuse it like
       ``--trials 0``, before anything runs.
     - ``test_zero_workers_refused_before_anything_runs`` in
       ``tests/test_engine_driver.py`` and ``test_pool_refuses_zero_workers``
       in ``tests/test_engine_runner.py``.
   * - 6
     - SQLite URL without a path
     - ``--storage sqlite:///`` gave a raw traceback and left a lock file
       named ``..lock`` in the working folder. SQLAlchemy takes such a URL for
       a database in memory.
     - An SQLite URL must name a file. Anything else is one line and exit 2,
       before any folder or lock file is made.
     - ``test_sqlite_url_without_a_path_is_one_clear_line`` in
       ``tests/test_engine_driver.py``.
   * - 7
     - ngspice left a broken line out and the run passed
     - ngspice only warns on a broken element line (``... is not a valid
       resistor instance line, ignored!``) and simulates without it.
     - The runner fails a run on every warning that ngspice gives when it
       leaves an instance or an instance parameter out, and on a second
       ``.subckt`` of one name, which ngspice also ignores.
     - The cases ``broken resistor``, ``broken capacitor`` and
       ``redefined cell`` of ``test_failure`` in ``tests/test_spice.py``.
   * - 8
     - ``kokon-tune prove`` compared fractional codes only
     - Two runs whose fractional codes agree could still give different codes.
     - The proof compares the ranging code and the code as well. A case whose
       codes differ only at a decision within 2 µV of zero is named a tie,
       and at a ranging tie the model must give ngspice's code once the
       offset code is held at ngspice's. Any other difference is a miss.
     - ``test_a_code_that_differs_misses_even_when_the_fractions_agree``,
       ``test_a_code_that_differs_at_an_exact_tie_is_named_a_tie`` and the
       tie tests after them in ``tests/test_model_proof.py``.
   * - 9
     - Linearity under mismatch at typical only
     - ``signoff`` draws its 40 mismatch samples at typical. A second
       simulation with ``cap_bcs_mismatch`` at -40 °C and seeds 1 to 40 gave a
       worst DNL of 0.351 LSB and INL of 0.193 LSB, above the 0.195 and 0.134
       that signoff printed.
     - ``make mc`` runs the linearity bench on the extracted array at both
       capacitance extremes with 200 samples each, outside CI. Its figures are
       in the README.
     - ``tests/test_mc.py`` holds the mismatch sections, the reduction of the
       samples and the spread of B7 against the cmim model, and the run named
       in the README.

Review of the transistor-level blocks
-------------------------------------

The plan's design review has a part of its own on the transistor-level
blocks, whose findings T1 to T5 came from small decks that are not part of
the project. Each finding below names the project's own row, test or run that
covers it, or the pending row that holds it until its part is built. The switches and the
drivers are built, so T1 and the area part of T2 are covered now.

.. list-table::
   :header-rows: 1
   :widths: 4 12 32 8 24 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - VCM tied to the comparator drifts through every conversion
     - At typical and 500 kS/s with a steady 3 pF sensor, the VCM string
       recharges its decoupling and VX in a loop of 0.69 µs after each SAMPLE
       edge. VCM is released 4.0 mV high and falls 3.8 mV by the last decision,
       about one LSB at every corner, and frames alternating between 1 pF and
       3 pF read 79 and 192 for 69 and 208.
     - Serious, breaks rate
     - The comparator's reference is VR, a 5 pF hold capacitor sampled from
       VCM through its own switch on the same SAMPLE edge as VX, and the VCM
       string has no decoupling.
     - The row ``switches_vr_track`` on the extracted ``switches`` and
       ``cdac``, with a VCM string of two 100 kΩ resistors and frames
       alternating between 1 pF and 3 pF after a settled 1 pF frame. Its
       worst figure is 0.140 LSB at slow_hot against 0.25 LSB, from
       ``signoff run`` on 6ccd0a6. The
       ``convert`` bench's repeated and alternating frames are held by
       ``kokon-tune:bench:convert``.
   * - T2
     - The area budget misses 30,000 µm² with the as-built array
     - The array is 16,973 µm², not 15,500, so the plan's 20 % of wiring
       brings the total to 30,328 µm², and a VR matched to VX would add about
       6,000 µm² of cmim.
     - Serious, breaks area
     - The 5 pF hold capacitor replaces the VCM decoupling, which brings the
       budget to 29,128 µm², and the optimiser re-sizes the unit once the other
       blocks are drawn.
     - Each block's area from ``signoff run`` on 6ccd0a6: ``cdac``
       16,970 µm², ``switches`` 4,238 µm² and ``drivers`` 436 µm², with each
       block problem's gate area in ``runs/optimise.csv``. The whole
       ``area`` row is held by ``cdc:spec:area`` until ``cdc_core`` exists.
   * - T3
     - The SAR logic's current was 2 to 3.5 times low
     - At fast_cold, 8 code, 8 offset and 7 counter flip-flops on the 50 MHz
       clock draw 48 µA bare and 86 µA with a clock buffer each, against the
       24 µA budgeted, which leaves the total at 157 to 195 µA against 200.
     - Serious, thins the current row
     - Only the frame counter and the phase outputs run on the master clock,
       the registers are clocked by the decision strobe, and the estimate takes
       its constants from an hv flip-flop of our own at each corner.
     - Held by ``kokon-tune:sar:xspice`` and ``cdc:spec:current``.
   * - T4
     - Kickback moves the comparator's trip point with the sensor
     - At the start sizes, with VX on 5.7 pF against VR on 5 pF the trip is
       +2.56 mV, and with VX on 8.7 pF it is -1.75 mV, a gain error of 0.9 LSB
       at 3 pF that the ``kickback`` row does not see.
     - Moderate
     - The own row ``comparator.trip_change_lsb`` of 0.5 LSB, the ``convert``
       bench's calculated codes taking the measured trip points, and the
       comparator's problem trading the pair's area between offset and this
       shift.
     - The row ``comparator_trip_change`` in ``signoff run`` on 1c04d3e, met
       on the extracted cell with 0.200 LSB at fast_cold, on the worse pairing
       of histories, now that the neutralisers cancel the pair's kick. The
       crossings at fa4809d give at most 0.214 LSB, at slow_cold. The
       ``convert`` bench's part is held by ``kokon-tune:bench:convert``.
   * - T5
     - 1 MS/s does not fit a 50 MHz master clock
     - A 1 µs frame is 50 clocks. 26 sampling clocks and eight bits of three
       leave no gap clock for CHARGE, and a three-clock bit gives either 20 ns
       of CLK or 20 ns of settling.
     - Moderate, stretch rows
     - ``convert_fast`` runs on a 100 MHz master clock, with 51 sampling
       clocks, one gap clock and eight bits of six clocks.
     - The drivers' part is the stretch row ``drivers_settle_1msps``, the
       error at VX 20 ns after the MSB moves, 0.098 LSB at slow_hot against
       0.25 LSB in signoff on 6ccd0a6. The rest is held by ``kokon-tune:stretch:rate_1msps``
       and ``kokon-tune:stretch:transfer_inl_1msps``.

Review of the engine on held-out seeds
--------------------------------------

After the switches and drivers landed, the plan's design review ran the block
problems and the array study with seeds that no run here had used, and tried
the obvious repair in a probe. Those runs are not part of the project. Each
case below has the project's own tests or runs. We ran the 26 new tests of
these cases against the code of e46fce5, the tree the review used, and 21 of
them fail there. The 5 that pass there hold what was already right, the
choice of the best, the constraint that NSGA-II already had and the variables
of its first generation. All of them pass in the clean-clone run of
``.ci/run`` on e4ef0a6.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 30 22

   * - No.
     - Case
     - What went wrong
     - Fix
     - Covered by
   * - E1
     - Block problems ranked infeasible above feasible
     - The samplers were told one number, a feasible candidate's objective or
       -1 plus an infeasible one's margin. A block's objective is its gate
       area negated, -21.43 for the committed switches, so an infeasible
       candidate at a margin of -0.5 (-1.5) outranked every feasible one.
       The ranking test had used an objective of 0.0 alone.
     - Feasibility goes to every sampler as a constraint apart from the
       objective, minus the least margin over rows and corners, with a
       screened candidate's constraint above every simulated one's. Optuna
       stores it with the trial before ``tell``, and its constrained TPE puts
       every feasible trial ahead of every infeasible one. NSGA-II keeps the
       same constraint.
     - ``test_feasible_ranks_above_infeasible_for_the_sampler_with_a_block_objective``
       and ``..._for_the_best_...`` in ``tests/test_ranking.py``, with an
       objective of -20 and both orders of arrival, and
       ``test_tpe_keeps_feasible_trials_ahead_of_infeasible_ones`` in
       ``tests/test_engine_driver.py``, which fails on e46fce5 with
       infeasible trials among TPE's good ones. The choice of the best was
       already right on e46fce5, and its test passes there. The block runs
       side by side in the README: on the switches, TPE found 9.33 µm² with
       92 of 120 trials feasible, and random search 14.13 µm² with 38.
   * - E2
     - The array problem's feasible region was under 1 % of its box
     - Of 4,000 random points of the four-variable box, 19 (0.48 %) passed
       the screens at every corner. On five new seeds worst-corner TPE
       reached a feasible candidate in 3 and random search in 2.
     - k is derived from the model for each unit and pair of bridges, as the
       largest value on a 0.001 grid whose highest code over the offset row
       stays ``code_guard`` codes below full scale at every corner. The high
       bounds of the unit and the bridges are cut to the largest array that
       fits the area share. Of 4,000 random points of the new box, 262
       (6.6 %) pass the screens at every corner, in a count at 14ceeb7 that
       ``doc/engine_study.rst`` describes.
     - ``test_derived_k_is_the_last_step_within_the_guard``,
       ``test_derived_k_takes_the_ends_of_its_bounds`` and
       ``test_unit_and_bridges_are_bounded_by_the_area_share`` in
       ``tests/test_engine_problem.py``, and the engine study at bd0810c in
       ``doc/engine_study.rst``. Every search had a candidate feasible at
       every corner in every seed, the start among them, and worst-corner TPE
       kept 53 to 59 of its 120 trials feasible at every corner, random
       search 8 to 14. Worst-corner TPE is no better than random search on
       the trials to the first feasible candidate, which the start decides,
       nor on the codes, which the derived k holds within 0.6 of a code.
   * - E3
     - The first trials of TPE were random search's
     - TPE's startup trials come from the same seeded generator as random
       search's, and every search starts from the committed sizing, so both
       asked the same first dozen candidates. A seed that found a feasible
       candidate there counted as TPE's merit.
     - The study counts, for each search and seed, the first trials that
       random search of the same seed asked too, and says whether the first
       feasible candidate came among them or after them.
     - ``test_shared_trials_stop_at_the_first_difference`` and
       ``test_a_first_feasible_just_after_the_shared_trials_is_the_search_own``
       in ``tests/test_engine_study.py``, and the study's tables.
   * - E4
     - A resumed study could carry an old problem's scores
     - A stored study was matched on its sampler, corners, seed, trials and
       batch only. After a limit, a row, a guard or the sizing file changed,
       the same command loaded the old study, ran no trial and chose its best
       by the old rows.
     - A study stores a digest of its space and guard, its rows as judged,
       the locked rows, the corners and the sizing file's values, and a
       resume with another digest is refused with one line that names the
       parts that changed. NSGA-II's journal carries the digest on its first
       line.
     - ``test_resume_with_another_guard_is_refused``,
       ``test_resume_with_another_sizing_is_refused``,
       ``test_study_without_a_fingerprint_is_refused`` and
       ``test_fingerprint_follows_the_limits_and_the_corners`` in
       ``tests/test_engine_driver.py``, and
       ``test_journal_refuses_another_problem`` and
       ``test_journal_without_its_problem_is_refused`` in
       ``tests/test_engine_nsga2.py``.

Review of the switches and drivers benches
------------------------------------------

A second simulation of the switches and drivers, with decks written apart
from the project's, agreed with the switch resistance, the B7 time constants
and the drivers' 20 ns error, and found the five cases below in the benches
themselves. Those decks are not part of the project, so each case names the
project's own test or run. The figures after each fix are from
``signoff run`` on 6ccd0a6, on the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 30 22

   * - No.
     - Case
     - What went wrong
     - Fix
     - Covered by
   * - B1
     - ``switches_vx_settle`` was not the steady case of its row
     - Its 0.196 LSB at slow_hot came from a change from 1 pF to 3 pF, which
       leaves VCM, undecoupled by design, 52 to 61 mV high at the release
       while VX lags it. With a steady 3 pF sensor the same cells read
       0.0137 LSB.
     - The bench has a third copy with a steady 3 pF sensor, and
       ``vx_settle_lsb`` is the largest VX against VCM over the steady and
       empty copies. VX against VCM after a change stays in view as
       ``vx_vcm_change_lsb``, printed and no row.
     - ``test_each_figure_reads_its_own_copies`` in
       ``tests/test_bench_switches.py``. ``switches_vx_settle`` is 0.097 LSB
       at slow_hot, and ``vx_vcm_change_lsb`` 1.09 LSB there.
   * - B2
     - The row that bound the search compared VX with VCM
     - The comparator compares VX with VR, but the search was bound by VX
       against VCM, which cannot see the VR switch. The VR switch came out
       1.26 times as wide as the VX switch, so VR settled with about 4 ns and
       VX with about 9.7 ns at slow_hot, against the plan's same time
       constant.
     - ``switches_vr_track`` reads the first change after a settled frame
       (B3) and binds the search, and the switches were sized again by the
       repaired engine on the repaired bench.
     - The run ``kokon-tune optimise --problem switches --trials 160 --seed 1``
       at c182d91, whose best binds on ``switches_vr_track`` at slow_hot.
       ``make calculations`` on 196525f gives 43.0 ns at VX and 42.7 ns at VR
       at slow_hot, and holds each against the lag behind a ramp of VCM
       within 3 % at typical.
   * - B3
     - The bench hid its own worst sensor change
     - The operating point charged the switched 2 pF's floating plate to KREF
       through the sensor switch's off resistance, so the first frame saw no
       change. The first change from 1 pF to 3 pF after a settled 1 pF frame
       read 0.224 LSB of VX against VCM and 0.112 LSB of VX against VR at
       slow_hot.
     - The alternating copy converts 1 pF twice before the first change, and
       the switched plate starts at ground, as a conversion leaves CXD, with
       an initial condition on that node alone.
     - ``test_first_change_comes_after_a_settled_frame``.
       ``switches_vr_track`` is 0.140 LSB at slow_hot on the re-sized cells.
       The old sizes read 0.113 LSB on the repaired bench, in agreement with
       the review.
   * - B4
     - Differences of two ``meas`` results resolved only 1 µV
     - ngspice keeps a ``meas`` result to seven significant digits, so
       ``drivers.settle_lsb`` printed 0.000000 where the error is about
       1e-5 LSB, and the post scripts printed six decimals.
     - Each difference of node voltages is taken inside the deck, the node
       read against its own value at the first time, and the post scripts
       print six significant digits. The linearity bench's weights are taken
       the same way.
     - ``test_difference_inside_the_deck_resolves_under_a_microvolt`` in
       ``tests/test_benches.py`` runs ngspice on a 0.3 µV step, and
       ``test_an_error_far_under_a_microvolt_still_resolves`` and
       ``test_sub_microvolt_injection_still_resolves`` read logs with such
       differences. ``drivers_settle`` is 1.4e-5 LSB at slow_hot.
   * - B5
     - Small mismatches with the converter
     - ``cxd_time_constants`` counted CHARGE's 1.2 µs in place of SAMPLE's
       1.18 µs, and neither bench carried the comparator's load on VX that
       the linearity bench has.
     - SAMPLE's length over CXD's rise, and the comparator's estimate from
       ``[load]`` on VX in both benches.
     - ``test_cxd_is_counted_in_sample_not_charge``, and the estimate's line
       in ``benches/switches.sp`` and ``benches/drivers.sp``.

Re-sizing the switches showed one more gap. A study's fingerprint held its
space, rows, limits, corners and sizing file but not its bench, so the
earlier command would have resumed the stored study of 120 trials with the
old bench's scores and chosen its best by them. The fingerprint now holds the
text of the decks at every corner and the code that reads them, and
``test_resume_with_another_bench_is_refused`` and
``test_block_bench_text_follows_the_deck_and_the_reader`` in
``tests/test_engine_driver.py`` hold it. We ran the new switches search under
a study name of its own, with 160 trials.

Review after the comparator landed
----------------------------------

When the comparator had landed, the plan's design review ran decks of its own
on the extracted comparator and found four faults in it and its bench, F2 to
F5, and three of the fixes it first proposed were corrected in a later review
of the plan, R2, R3 and R5. Those decks are not part of the project, so each
case names the project's own test or run. The figures after each fix are from
``signoff run`` on 1c04d3e, on the extracted cells, unless the entry says
otherwise. F1 belongs to the references and F6, F7 and R4 to the engine, and
their own work items cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 30 22

   * - No.
     - Case
     - What went wrong
     - Fix
     - Covered by
   * - F2
     - The extracted comparator remembered its last decision
     - Its trip at typical was -2.361 mV after a decision at +20 mV and
       -1.717 mV after one at -20 mV, a band of 0.63 mV in every sample,
       against 0.012 mV in the schematic. OUTN coupled 2.24 fF to latch_x and
       1.03 fF to latch_r, and OUTP the mirror of that.
     - Each output leaves its NAND gate at the cell's outer edge and crosses
       to the other gate over a VDD track on the n-tap, so no output wire
       runs beside a latch node or a pair drain. The bench reads the band as
       the own row ``comparator_memory``, 0.05 LSB.
     - ``make check-coupling`` in CI holds each output's coupling to both
       latch nodes and to both drains equal within 10 %, or both under
       0.01 fF, with its cases in ``tests/test_coupling.py``.
       ``comparator_memory`` is 0 LSB at every corner, the trips after
       either history agreeing to the search's last step.
   * - F3
     - The bench's trips were the edges of that band
     - A binary search ends wherever it entered the band, so the figures
       depended on the history of the search's last steps, and the trip
       change on the worse pairing of histories was 0.56 to 0.60 LSB.
     - At a corner each load is searched twice, every step after a decision
       high and then after one low. ``offset_abs_mv`` is the largest of the
       four trips, ``trip_change_lsb`` the worse of the four pairings, and
       the trips' centres are printed.
     - ``test_offset_is_the_largest_trip_of_either_load_and_history``,
       ``test_trip_change_takes_the_worse_pairing_of_histories`` and
       ``test_every_corner_search_step_follows_a_decision_of_its_history`` in
       ``tests/test_bench_comparator.py``. ``comparator_trip_change`` is
       0.200 LSB at fast_cold.
   * - F4
     - The offset's margin was 2.3 to 2.7 sigma
     - Mean -2.05 mV and sigma 3.01 mV over the 40 samples put the 10 mV row
       2.64 sigma away. The 2 mV of mean came from the tail's kick on VX's
       9.4 pF and VR's 5 pF, and the devices other than the pair added about
       as much sigma as the pair.
     - A neutraliser under each input, a channel of the pair's length on
       CLK, returns the charge that the pair draws as it turns on, and the
       optimiser sizes it with the pair and the latch, aiming at 5 mV at the
       largest of 40 samples.
     - ``kokon-tune calculations --block comparator`` prints the trip with and
       without the neutralisers at each corner. ``comparator_offset`` is
       3.28 mV at the largest of 40 samples, with a sigma of 1.51 mV, and
       ``make mc``'s comparator part at 1c04d3e 5.16 mV at the largest of
       200. The 200 DC
       samples of the pair give 2.691 mV against Pelgrom's 2.717 mV
       (calculations at 5aa824c).
   * - F5
     - The noise fit scattered by 19 % and the bench cost most of CI
     - Fits of 98 decisions ran from 494 to 726 µV at a true 610 µV, and the
       same noise trials ran in all 40 samples and again in the fault, 86
       runs of 41 CPU-seconds.
     - 392 noise decisions at each corner, and a sample form of one search
       for the mismatch samples, which the bench's command picks by the seed
       that signoff gives a sample.
     - Eight seeds at typical gave 488 to 623 µV, a spread of 7.0 % (calculations
       at 5aa824c). ``test_command_runs_the_sample_deck_with_a_seed`` and its
       neighbours in ``tests/test_bench_comparator.py``, and the bench's
       costs in ``doc/ci_budget.rst``.
   * - R2
     - A tail precharge breaks the current row
     - Holding the tail low while the reset devices hold the drains at VDD
       draws 0.25 to 0.4 mA a side while CLK is low.
     - No precharge. The neutralisers lower the offset instead, and the
       comparator's current is an own row, ``comparator_current``, 8 µA, its
       share of the budget at fast_cold.
     - ``comparator_current`` is 3.89 µA at fast_cold.
   * - R3
     - The VR hold cannot grow to VX's load
     - The blocks leave room for about 6 pF of hold within the area budget.
     - The hold stays at 5 pF and out of the comparator's space.
     - The ``area`` row, held by ``cdc:spec:area`` until ``cdc_core``
       exists.
   * - R5
     - The comparator's share of CI did not close
     - Both-history searches in all 40 samples and four times the noise
       decisions made about 2,156 decisions, 13.6 CPU-minutes, and 5.1 more
       for the fault and the kickback bench.
     - Both histories at the corners only, once the band is under its row.
       The samples search once, on the large load after a lead decision,
       and the fault re-runs only those searches.
     - ``doc/ci_budget.rst``, with the decision count and the measured CPU
       time. On the extracted cells at 1c04d3e the share is about
       21 CPU-minutes, since a decision costs about 0.5 CPU-seconds there,
       and it stands on the pending list as
       ``kokon-tune:miss:comparator_ci_share``.
