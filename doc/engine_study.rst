Engine study
============

We ran four searches on the array problem with the same budget, to see what
judging every candidate on its worst corner buys, and what a second objective
adds. The problem, its rows and the design space are the ones in the README's
optimiser section. Each search had 120 trials and three seeds.

* Worst-corner TPE judges every candidate at the three locked corners.
* Typical-only TPE judges it at the typical corner alone.
* Random search judges it at the three corners, like the first.
* NSGA-II judges it at the three corners too, raising the codes at the worst
  corner and cutting the area at once, in six generations of 20.

TPE is Optuna's multivariate TPE sampler, and both TPE searches and the random
search ask their trials in batches of four. They draw their first trial from
the same seeded generator, so a seed's trial 0 is the same candidate in all
three.

All figures below come from one command, ``kokon-tune study --trials 120
--seeds 1 2 3``, run at commit 88572dc on an 8-core machine. It took 3 minutes
14 seconds of wall time and 6 minutes 41 seconds of CPU time, and it appended
the twelve runs to ``runs/optimise.csv``. The first three searches gave the
same figures, trial for trial, as the same command at b62c0f3, before the
NSGA-II driver existed.

Method
------

The model screens run before any simulation, so a search spends simulator runs
only on candidates that the model finds feasible on the corners it judges. The
simulator runs column counts one run a judged corner for each such candidate.
For the typical-only search we also judged every candidate it tried at all
three corners afterwards. Those audit runs are counted apart, and the first
feasible column gives the runs that the search itself had spent when it first
tried a candidate that holds at every corner. Every search's best candidate
was then simulated at all three corners, which gives the last two columns.
NSGA-II's best is the point of its front with the most codes, or its candidate
with the least negative margin when it has no front.

Results
-------

.. list-table::
   :header-rows: 1

   * - Search
     - Seed
     - Simulator runs
     - First feasible at all corners (trial, runs)
     - Best at the end, judged at all corners
     - Its worst row
   * - worst-corner TPE
     - 1
     - 36
     - trial 83, 3 runs
     - 204.32 codes at slow_hot
     - overflow at fast_cold, margin +0.022
   * - worst-corner TPE
     - 2
     - 99
     - trial 0, 3 runs
     - 207.21 codes at slow_hot
     - overflow at fast_cold, margin +0.007
   * - worst-corner TPE
     - 3
     - 93
     - trial 22, 3 runs
     - 210.54 codes at slow_hot
     - overflow at fast_cold, margin +0.007
   * - typical-only TPE
     - 1
     - 20
     - trial 85, 8 runs (audit 9 runs)
     - infeasible, 230.56 codes at slow_hot
     - overflow at fast_cold, margin -0.100
   * - typical-only TPE
     - 2
     - 35
     - trial 0, 1 runs (audit 90 runs)
     - infeasible, 220.15 codes at slow_hot
     - overflow at fast_cold, margin -0.053
   * - typical-only TPE
     - 3
     - 35
     - trial 22, 1 runs (audit 90 runs)
     - infeasible, 221.87 codes at slow_hot
     - overflow at fast_cold, margin -0.027
   * - random search
     - 1
     - 0
     - none
     - infeasible, 213.40 codes at slow_hot
     - area at typical, margin -0.176
   * - random search
     - 2
     - 6
     - trial 0, 3 runs
     - 188.17 codes at slow_hot
     - area at typical, margin +0.072
   * - random search
     - 3
     - 0
     - none
     - infeasible, 198.35 codes at slow_hot
     - area at typical, margin -0.058
   * - NSGA-II
     - 1
     - 0
     - none
     - infeasible, 217.48 codes at slow_hot
     - area at typical, margin -0.064
   * - NSGA-II
     - 2
     - 0
     - none
     - infeasible, 209.76 codes at slow_hot
     - area at typical, margin -0.026
   * - NSGA-II
     - 3
     - 18
     - trial 67, 3 runs
     - 213.99 codes at slow_hot
     - area at typical, margin +0.006

Each seed's NSGA-II front is in ``runs/study-nsga2-all-seedN-trials120-front.csv``.
Here it stands against the best candidate of worst-corner TPE with the same
seed.

.. list-table::
   :header-rows: 1

   * - Seed
     - Search
     - Codes at the worst corner
     - Area (µm²)
     - Worst row
   * - 1
     - NSGA-II front
     - none
     - none
     - no feasible candidate
   * - 1
     - worst-corner TPE best
     - 204.32
     - 14,001
     - overflow at fast_cold
   * - 2
     - NSGA-II front
     - none
     - none
     - no feasible candidate
   * - 2
     - worst-corner TPE best
     - 207.21
     - 13,146
     - overflow at fast_cold
   * - 3
     - NSGA-II front
     - 211.84
     - 15,251
     - area at typical
   * - 3
     - NSGA-II front
     - 213.99
     - 15,400
     - area at typical
   * - 3
     - worst-corner TPE best
     - 210.54
     - 13,148
     - overflow at fast_cold

Findings
--------

Worst-corner TPE found a candidate that holds at every corner in all three
seeds, and ended at 204.3, 207.2 and 210.5 codes for the 3 pF sensor at
slow_hot. In each seed its first feasible candidate cost 3 simulator runs,
because the model had already screened out every candidate before it. The
model screens do the work that would otherwise cost simulations, and the
search pays only for the trials it takes to reach the feasible band, where Cs
lies within a few percent of the unit, k sits just below the overflow at
fast_cold and the unit is small enough for the area share.

Typical-only TPE did what we expected. In every seed its best candidate, once
simulated at all three corners, overflows at fast_cold. There the 3 pF sensor
with the offset that raises its code reads about 280.5, 268.5 and 261.9
against the full scale of 255 (margins -0.100, -0.053 and -0.027). Judged at
typical alone, a larger k always looks better, and nothing in the typical
corner says where the small capacitors of cap bcs put the top of the range.
The same searches did try candidates that hold at every corner, at trials 85,
0 and 22, but they had no way to prefer them.

Random search found a candidate that holds at every corner in one seed of
three, and that was its first trial, which it shares with the TPE searches.
Its best at the end is 188.2 codes. In the other two seeds it found no
feasible candidate, and its best ones miss the area share.

NSGA-II found a feasible candidate in one seed of three, at its 68th
evaluation, and its front there holds two points, 211.8 codes at 15,251 µm²
and 214.0 codes at 15,400 µm². Both reach more codes than the best TPE
candidate of that seed, but only by spending area up to the share, while TPE's
210.5 codes needed 13,148 µm². In the other two seeds NSGA-II found no
feasible candidate at all. With 120 evaluations the
narrow feasible band is what limits NSGA-II, since its first generation is
random and the band holds a few percent of the space. A larger population or
more generations would give it a real front, and a start from the screened
survivors of a TPE run would get there sooner.

The sizing file committed at 88572dc is not in the feasible set. Its unit of
10.3 µm gives 16,970 µm² against the share of 15,500 µm², and its bridges are drawn
small for the extracted wiring, which the ideal-switch deck does not hold, so
the schematic array misses DNL. The searches therefore start from the design
space, not from the committed point. Feeding the extracted weights back into
the optimiser is still on the pending list.

Workers
-------

``benchmarks/workers.py`` runs one PostgreSQL study of the array problem at
all three corners with the random sampler, with 1, 2 and 4 worker processes of
one ngspice each. We ran it twice at commit 88572dc on the same 8-core machine,
with its default budget of 96 trials and with ``--trials 400``. The times are
wall time from the first start to the last exit.

.. list-table::
   :header-rows: 1

   * - Workers
     - 96 trials (s)
     - Trials a minute
     - Ratio
     - 400 trials (s)
     - Trials a minute
     - Ratio
   * - 1
     - 11.3
     - 510
     - 1.00
     - 34.1
     - 705
     - 1.00
   * - 2
     - 10.2
     - 562
     - 1.10
     - 21.3
     - 1,127
     - 1.60
   * - 4
     - 9.9
     - 584
     - 1.14
     - 16.6
     - 1,450
     - 2.06

With one worker a trial of this problem takes about 70 ms, and the model
screens take about 30 ms of it. Each worker also spends a few seconds
importing and deriving the model and simulates its best candidate at the end,
which is why 96 trials barely gain from more workers. With 400 trials the
ratios reach 1.6 and 2.1. One more run with 400 trials and PostgreSQL's
synchronous commit turned off, on the tree that became 88572dc, gave 1.65 and
1.90, so the limit is not the disk. We did not find out which part of the
coordination sets it. A problem whose trials take minutes of
simulation, such as the whole converter, leaves the coordination cost small
beside the work.
