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
extracted cells. The switches bench is one transient of four 2 µs frames, the
drivers bench one of 500 ns. The linearity bench now holds the extracted
switches as well, which its runs below include.

The times come from running the decks that ``signoff run`` wrote for commit
4dac9cb again with ``ngspice -b``, one at a time on an idle 8-core machine,
with ``set num_threads=1`` as the runner and signoff now put in the
``.spiceinit``, and reading each run's CPU time from the operating system. The
areas are signoff's figures from the same run.

.. list-table::
   :header-rows: 1

   * - Cell and bench
     - Area (µm²)
     - Deck CPU a corner (s)
     - Post script CPU (s)
     - Three corners (s)
   * - ``switches``
     - 4,238
     - 5.5
     - 0.4
     - 17.7
   * - ``drivers``
     - 437
     - 3.3
     - 0.05
     - 10.1
   * - ``linearity`` on ``cdac`` and ``switches``
     - 16,970 (``cdac``)
     - 0.37
     - 0.11
     - 1.4, and 19.2 for the 40 mismatch samples

Before the runs were held to one thread, ngspice ran the kit's OSDI models on
two threads, and the switches deck took 9.9 s of CPU at typical for 5.3 s of
wall time.

``make calculations``, which CI runs after the trim check, extracts the three
cells again and runs the switches and drivers benches once at typical with
four small device decks.

Whole run
---------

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
