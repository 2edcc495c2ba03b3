CI budget
=========

A whole CI run must end within 60 minutes on two cores, and the architecture
gives it 90 CPU-minutes in all. This file lists what each bench costs as it is
built, so that its form in CI is set from a measured cost.

Linearity bench
---------------

``signoff`` runs the linearity bench once at each of the three locked corners
and 40 times under mismatch at typical. Each run is one transient of 1.16 µs
and one call of the post script.

The deck times below come from running the decks that ``signoff run`` wrote
for commit a8a8fd7 again with ``ngspice -b`` on an 8-core machine, one at a
time, and reading the CPU time of each from the operating system. The post
script's time is from the same machine, with numpy held to one thread as the
script does.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck CPU (s)
     - Post script CPU (s)
   * - typical
     - 0.25
     - 0.11
   * - slow_hot
     - 0.23
     - 0.11
   * - fast_cold
     - 0.20
     - 0.11
   * - one mismatch sample, mean of 40
     - 0.20 (0.29 at most)
     - 0.11
   * - all 43 runs
     - 8.7
     - 4.7

The bench thus costs about a quarter of a CPU-minute of the 8 that the
architecture set aside for it. In the clean-clone run of ``.ci/run`` on
a8a8fd7, pinned to two cores, signoff reported 18 s for the whole ``spec``
group, which holds only this bench so far.

Switches and drivers benches
----------------------------

``signoff`` runs each of these benches once at each locked corner, on the
extracted cells. The switches bench is one transient of five 2 µs frames on
three copies of the switches and the array, the drivers bench one of 500 ns.
The linearity bench holds the extracted switches as well, which its runs below
include.

The deck times come from running the decks that ``signoff run`` wrote for
commit 6ccd0a6 again with ``ngspice -b``, one at a time on an idle 8-core
machine, with the kit's ``.spiceinit`` held to one thread as the runner and
signoff hold it, and reading each run's CPU time from the operating system.
The post script times are from the same machine at d4011f9, after the bench
modules stopped importing the equation model, whose sympy had cost each post
script about 0.3 s. The areas are signoff's figures from the same run.

.. list-table::
   :header-rows: 1

   * - Cell and bench
     - Area (µm²)
     - Deck CPU a corner (s)
     - Post script CPU (s)
     - Three corners (s)
   * - ``switches``
     - 4,238
     - 9.3 to 11.4
     - 0.12
     - 30.6
   * - ``drivers``
     - 436
     - 3.9 to 4.7
     - 0.13
     - 13.4
   * - ``linearity`` on ``cdac`` and ``switches``
     - 16,970 (``cdac``)
     - 0.41 to 0.59
     - 0.15
     - 1.9, and 17.9 for the 40 mismatch samples (0.45 s each, 0.64 s at most)

The switches bench costs about twice what it did at 4dac9cb, where it ran
four frames on two copies in 5.5 s a corner. The drivers deck went from 3.3 s
to about 4.3 s a corner with the comparator's load on VX and the differences
it now takes inside the deck.

``make calculations``, which CI runs after the trim check, extracts the three
cells again, runs the switches bench at all three corners and the drivers
bench at typical, the ramp of VCM on the switches and six small device decks.

Comparator and kickback benches
-------------------------------

``signoff`` runs the comparator bench as a command. At each of the three
locked corners it runs the whole deck, and for each of the 40 mismatch samples
of ``comparator_offset`` at typical only the sample form. The
``comparator_mismatch`` fault runs the offset row again, so the sample form
40 more times. The kickback bench runs once at each corner. Its cost is set by
the comparator's decisions, each a transient of about 0.4 CPU-seconds, so we
count the decisions first.

.. list-table::
   :header-rows: 1

   * - Run
     - Decisions
     - Runs
     - Decisions in all
   * - Corner: noise trials, a lead decision, a centring search of 12 and 392 trials
     - 405
     - 3
     - 1,215
   * - Corner: a lead decision, four searches of 12 steps, each step after a history decision, and 3 delay trials
     - 100
     - 3
     - 300
   * - Mismatch sample: a lead decision and one search of 11 steps
     - 12
     - 40
     - 480
   * - The fault's samples
     - 12
     - 40
     - 480
   * - Kickback: two groups of a lead cycle and 16 cycles
     - 34
     - 3
     - 102
   * - All
     -
     -
     - 2,577

At 0.38 CPU-seconds a decision that is 16.3 CPU-minutes, over the 15 that we
set aside. The deck times below come from running again the decks that
``signoff run`` on 1c04d3e wrote, with ``ngspice -b`` and signoff's own
``.spiceinit``, seven at a time on an 8-core machine with nothing else
running, and reading each run's user CPU time. A first pass of the same decks
while the crossings and the second calculations shared the machine gave 216 s
to 236 s a corner, 5.1 s to 6.3 s a sample and 9.7 s for the kickback deck,
so these figures scatter by about a tenth from one pass to the next.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck CPU (s)
   * - typical
     - 259.8
   * - slow_hot
     - 256.0
   * - fast_cold
     - 264.1
   * - mismatch samples 1, 2 and 3
     - 5.2, 5.0 and 5.9
   * - kickback at typical
     - 16.6

On the extracted cell a decision costs about 0.5 CPU-seconds, more than the
0.38 of the earlier cell, whose pair and wiring were smaller. The three
corners take 780 s, the 80 sample runs of the row and the fault about 430 s
and the kickback bench about 40 s, so the comparator's share is about
21 CPU-minutes against the 15 set aside. Nearly two thirds of it are the
1,176 noise decisions at the corners, which the fit's scatter needs. The miss
stands on the pending list as ``kokon-tune:miss:comparator_ci_share``. The
``spec`` group of that run took 290 s of wall time and its faults 156 s, on
8 cores.

Whole run
---------

The clean-clone run of ``.ci/run`` on 7922a56, pinned to two cores with an
empty HOME and nothing else running on the machine, took 1,356 s of wall
time, 22.6 minutes against the 40 that a run is held to until the core's
benches are in. Of that, the 626 tests took 435 s, and signoff reported 551 s
for the ``spec`` group, 10 s for ``drc`` and 282 s for its four faults. The
comparator's noise trials and samples are most of the ``spec`` group and of
the ``comparator_mismatch`` fault.

The clean-clone run of ``.ci/run`` on c82f232, pinned to two cores with an
empty HOME, took 3,358 s of wall time, while a whole ``signoff run`` shared
the machine's other six cores. Of that, the 517 tests took 421 s, and signoff
reported 1,101 s for the ``spec`` group and 1,748 s for its four faults, most
of both in the comparator bench's 43 runs. This is within the hour, but with
little to spare, and the comparator's deck is where time can be won.

The clean-clone run of ``.ci/run`` on 93d239f, pinned to two cores with an
empty HOME, took 587 s of wall time. Of that, the 395 tests took 428 s, and
signoff reported 49 s for the ``spec`` group, 12 s for ``drc`` and 28 s for
its three faults. The ``spec`` group took 49 s against 50 s on e4ef0a6,
though the switches deck now costs about twice the CPU. We did not look into
why the group did not grow.

The clean-clone run of ``.ci/run`` on e4ef0a6, pinned to two cores with an
empty HOME, took 572 s of wall time. Of that, the 380 tests took 418 s, and
signoff reported 50 s for the ``spec`` group, 13 s for ``drc`` and 29 s for
its three faults. The tests took 153 s more than on d777aa6. Most of that is
in the engine tests, since the array problem now derives k for every
candidate and far more of its candidates pass the screens and run ngspice.

The clean-clone run of ``.ci/run`` on d777aa6, pinned to two cores with an
empty HOME, took 384 s of wall time. Of that, the 354 tests took 265 s, and
signoff reported 35 s for the ``spec`` group, 10 s for ``drc`` and 21 s for
its three faults. The builds, the model's proof, the trim check and the second
calculations took the rest.

The clean-clone run of ``.ci/run`` on 574ab50, pinned to two cores with an
empty HOME, took 296 s of wall time. Of that, the tests took 219 s, and
signoff reported 16 s for the ``spec`` group and 15 s for its three faults.
The builds, the model's proof and the trim check took the rest. The engine
tests grew with the review of the engine, among them a 120-trial TPE search
with seed 43. The same run on a8a8fd7 took 160 s, with 82 s of tests.

``make mc`` is not part of CI. Its 400 runs of the linearity bench took 36 s
of ngspice CPU at 94a6ac9, about 0.09 s a run.
