Engine study
============

We ran three searches on the array problem with the same budget, to see what
judging every candidate on its worst corner buys. The problem, its rows and the
design space are the ones in the README's optimiser section. Each search had
120 trials, asked in batches of four, and three seeds.

* Worst-corner TPE judges every candidate at the three locked corners.
* Typical-only TPE judges it at the typical corner alone.
* Random search judges it at the three corners, like the first.

TPE is Optuna's multivariate TPE sampler. Both TPE searches and the random
search draw their first trial from the same seeded generator, so a seed's
trial 0 is the same candidate in all three.

All figures below come from one command, ``kokon-tune study --trials 120
--seeds 1 2 3``, run at commit b62c0f3 on an 8-core machine. It took 3 minutes
6 seconds of wall time and 6 minutes 33 seconds of CPU time, and it appended
the nine runs to ``runs/optimise.csv``.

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
against the full scale of 255 (margins -0.100, -0.053 and -0.027). Judged at typical alone, a larger k always looks
better, and nothing in the typical corner says where the small capacitors of
cap bcs put the top of the range. The same searches did try candidates that
hold at every corner, at trials 85, 0 and 22, but they had no way to prefer
them.

Random search found a candidate that holds at every corner in one seed of
three, and that was its first trial, which it shares with the TPE searches.
Its best at the end is 188.2 codes. In the other two seeds it found no
feasible candidate, and its best ones miss the area share.

The committed sizing file is not in the feasible set. Its unit of 10.3 µm
gives 16,970 µm² against the share of 15,500 µm², and its bridges are drawn
small for the extracted wiring, which the ideal-switch deck does not hold, so
the schematic array misses DNL. The searches therefore start from the design
space, not from the committed point. Feeding the extracted weights back into
the optimiser is still on the pending list.
