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

Whole run
---------

That same run took 160 s of wall time on two cores, with the tests (82 s), the
builds, the model's proof, the trim check and ``signoff run`` with its three
faults.
