Engine study
============

We ran four searches on the array problem with the same budget, to see what
judging every candidate on its worst corner buys, and what a second objective
adds. The problem has the form that the README's optimiser section gives it.
The search moves the unit and the two bridges inside a box whose high bounds
the area share sets, and each candidate's k is derived by the equation model
so that the 3 pF sensor's highest code stays one code below full scale at
every corner. The samplers see feasibility as a constraint apart from the
codes. The figures of the earlier form, with k a free variable, are kept in
the last section but one. Each search had 120 trials and ran with the ten
seeds 1 to 10.

* Worst-corner TPE judges every candidate at the three locked corners.
* Typical-only TPE judges it at the typical corner alone.
* Random search judges it at the three corners, like the first.
* NSGA-II judges it at the three corners too, raising the codes at the worst
  corner and cutting the area at once, in six generations of 20.

TPE is Optuna's multivariate TPE sampler, and both TPE searches and the random
search ask their trials in batches of four. Every search takes the committed
sizing, moved to the nearest point of the box, as its first trial. TPE then
draws from a random sampler seeded like random search's until ten trials have
completed, and in batches of four that makes its first twelve candidates,
the start among them, the same as random search's. The study counts these
shared trials for every search and seed.

All figures below come from one command, ``kokon-tune study --trials 120
--seeds 1 2 3 4 5 6 7 8 9 10``, run at commit bd0810c on an 8-core machine. It
took 24 minutes of wall time and 59 minutes of CPU time, and it appended the
forty runs to ``runs/optimise.csv``. A first run of the same command at
27b612a, before the study counted the feasible trials, printed the same tables
but for the two columns added since. Its ledger lines were not kept.

Method
------

The model screens run before any simulation, so a search spends simulator runs
only on candidates that the model finds feasible on the corners it judges. A
screened candidate is scored on the model's margin, below every simulated
candidate. The simulator runs column counts one run a judged corner for each
simulated candidate. For the typical-only search we also judged every
candidate it tried at all three corners afterwards. Those audit runs are counted
apart, and its columns of feasible trials count what held at every corner in
the audit. Trials count from the first, so a search whose second trial is
feasible took 2 trials. A first feasible candidate among the shared trials is
not a search's own merit, so the study also gives the first trial feasible at
every corner after them, and how many of the 120 trials were feasible at every
corner. Every search's best candidate was then simulated at all three
corners, which gives the last two columns of the second table. NSGA-II's best
is the point of its front with the most codes, or its best candidate by the
ranking when it has no front.

The codes of a candidate are the 3 pF sensor's lowest fractional code over the
comparator offset row at its worst corner. A median over the ten seeds counts a
seed that found nothing as beyond every count.

Results
-------

The command printed these tables.

.. list-table::
   :header-rows: 1

   * - Search
     - Seeds feasible at every corner
     - Trials to the first, median (range)
     - Simulator runs to the first, median (range)
     - Firsts after the trials shared with random search
     - First feasible after the shared trials, median (range)
     - Trials feasible at every corner, median (range)
     - Feasible bests
     - Codes of the feasible bests, median (range)
   * - worst-corner TPE
     - 10 of 10
     - 1 (1 to 1)
     - 3 (3 to 3)
     - 0 of 10
     - 13 (13 to 18)
     - 56.5 (53 to 59)
     - 10 of 10
     - 206.08 (206.05 to 206.16)
   * - typical-only TPE
     - 10 of 10
     - 1 (1 to 1)
     - 1 (1 to 1)
     - 0 of 10
     - 13 (13 to 18)
     - 55.5 (52 to 65)
     - 9 of 10
     - 205.73 (205.62 to 205.99)
   * - random search
     - 10 of 10
     - 1 (1 to 1)
     - 3 (3 to 3)
     - the reference
     - the reference
     - 10 (8 to 14)
     - 10 of 10
     - 206.01 (206.01 to 206.01)
   * - NSGA-II
     - 10 of 10
     - 1 (1 to 1)
     - 3 (3 to 3)
     - 0 of 10
     - 15 (2 to 26)
     - 49 (39 to 60)
     - 10 of 10
     - 206.04 (206.01 to 206.20)

It also printed the ratio of the median trials to the first feasible
candidate, random search over worst-corner TPE, as ``1.00 (random search 1 trials, worst-corner TPE 1)``.

.. list-table::
   :header-rows: 1

   * - Search
     - Seed
     - Simulator runs
     - First feasible at all corners (trials, runs)
     - Trials shared with random search
     - Trials feasible at every corner
     - Best at the end, judged at all corners
     - Its worst row
   * - worst-corner TPE
     - 1
     - 174
     - 1 trials, 3 runs
     - 12, first feasible among them, first after them at trial 13
     - 58
     - 206.16 codes at slow_hot
     - overflow at fast_cold, margin +0.004
   * - worst-corner TPE
     - 2
     - 171
     - 1 trials, 3 runs
     - 12, first feasible among them, first after them at trial 13
     - 57
     - 206.07 codes at slow_hot
     - overflow at fast_cold, margin +0.004
   * - worst-corner TPE
     - 3
     - 174
     - 1 trials, 3 runs
     - 12, first feasible among them, first after them at trial 18
     - 58
     - 206.05 codes at slow_hot
     - overflow at fast_cold, margin +0.004
   * - worst-corner TPE
     - 4
     - 168
     - 1 trials, 3 runs
     - 12, first feasible among them, first after them at trial 13
     - 56
     - 206.07 codes at slow_hot
     - overflow at fast_cold, margin +0.004
   * - worst-corner TPE
     - 5
     - 168
     - 1 trials, 3 runs
     - 12, first feasible among them, first after them at trial 13
     - 56
     - 206.05 codes at slow_hot
     - overflow at fast_cold, margin +0.004
   * - worst-corner TPE
     - 6
     - 168
     - 1 trials, 3 runs
     - 12, first feasible among them, first after them at trial 18
     - 56
     - 206.07 codes at slow_hot
     - area at typical, margin +0.002
   * - worst-corner TPE
     - 7
     - 159
     - 1 trials, 3 runs
     - 12, first feasible among them, first after them at trial 13
     - 53
     - 206.09 codes at slow_hot
     - overflow at fast_cold, margin +0.004
   * - worst-corner TPE
     - 8
     - 168
     - 1 trials, 3 runs
     - 12, first feasible among them, first after them at trial 13
     - 56
     - 206.10 codes at slow_hot
     - overflow at fast_cold, margin +0.004
   * - worst-corner TPE
     - 9
     - 177
     - 1 trials, 3 runs
     - 12, first feasible among them, first after them at trial 14
     - 59
     - 206.09 codes at slow_hot
     - overflow at fast_cold, margin +0.004
   * - worst-corner TPE
     - 10
     - 174
     - 1 trials, 3 runs
     - 12, first feasible among them, first after them at trial 17
     - 58
     - 206.13 codes at slow_hot
     - overflow at fast_cold, margin +0.004
   * - typical-only TPE
     - 1
     - 60
     - 1 trials, 1 runs (audit 180 runs)
     - 12, first feasible among them, first after them at trial 13
     - 60
     - 205.78 codes at slow_hot
     - overflow at fast_cold, margin +0.004
   * - typical-only TPE
     - 2
     - 55
     - 1 trials, 1 runs (audit 165 runs)
     - 12, first feasible among them, first after them at trial 13
     - 55
     - 205.77 codes at slow_hot
     - overflow at fast_cold, margin +0.004
   * - typical-only TPE
     - 3
     - 52
     - 1 trials, 1 runs (audit 156 runs)
     - 12, first feasible among them, first after them at trial 18
     - 52
     - 205.64 codes at slow_hot
     - overflow at fast_cold, margin +0.004
   * - typical-only TPE
     - 4
     - 59
     - 1 trials, 1 runs (audit 177 runs)
     - 12, first feasible among them, first after them at trial 13
     - 59
     - 205.84 codes at slow_hot
     - overflow at fast_cold, margin +0.004
   * - typical-only TPE
     - 5
     - 55
     - 1 trials, 1 runs (audit 165 runs)
     - 12, first feasible among them, first after them at trial 13
     - 55
     - 205.62 codes at slow_hot
     - overflow at fast_cold, margin +0.004
   * - typical-only TPE
     - 6
     - 52
     - 1 trials, 1 runs (audit 156 runs)
     - 12, first feasible among them, first after them at trial 18
     - 52
     - 205.62 codes at slow_hot
     - overflow at fast_cold, margin +0.004
   * - typical-only TPE
     - 7
     - 57
     - 1 trials, 1 runs (audit 168 runs)
     - 12, first feasible among them, first after them at trial 13
     - 56
     - infeasible, 224.75 codes at slow_hot
     - overflow at fast_cold, margin -0.093
   * - typical-only TPE
     - 8
     - 55
     - 1 trials, 1 runs (audit 165 runs)
     - 12, first feasible among them, first after them at trial 13
     - 55
     - 205.67 codes at slow_hot
     - overflow at fast_cold, margin +0.004
   * - typical-only TPE
     - 9
     - 59
     - 1 trials, 1 runs (audit 177 runs)
     - 12, first feasible among them, first after them at trial 14
     - 59
     - 205.99 codes at slow_hot
     - overflow at fast_cold, margin +0.004
   * - typical-only TPE
     - 10
     - 65
     - 1 trials, 1 runs (audit 195 runs)
     - 12, first feasible among them, first after them at trial 17
     - 65
     - 205.73 codes at slow_hot
     - overflow at fast_cold, margin +0.004
   * - random search
     - 1
     - 33
     - 1 trials, 3 runs
     - the reference
     - 11
     - 206.01 codes at slow_hot
     - area at typical, margin +0.000
   * - random search
     - 2
     - 24
     - 1 trials, 3 runs
     - the reference
     - 8
     - 206.01 codes at slow_hot
     - area at typical, margin +0.000
   * - random search
     - 3
     - 30
     - 1 trials, 3 runs
     - the reference
     - 10
     - 206.01 codes at slow_hot
     - area at typical, margin +0.000
   * - random search
     - 4
     - 30
     - 1 trials, 3 runs
     - the reference
     - 10
     - 206.01 codes at slow_hot
     - area at typical, margin +0.000
   * - random search
     - 5
     - 36
     - 1 trials, 3 runs
     - the reference
     - 12
     - 206.01 codes at slow_hot
     - area at typical, margin +0.000
   * - random search
     - 6
     - 27
     - 1 trials, 3 runs
     - the reference
     - 9
     - 206.01 codes at slow_hot
     - area at typical, margin +0.000
   * - random search
     - 7
     - 42
     - 1 trials, 3 runs
     - the reference
     - 14
     - 206.01 codes at slow_hot
     - area at typical, margin +0.000
   * - random search
     - 8
     - 39
     - 1 trials, 3 runs
     - the reference
     - 13
     - 206.01 codes at slow_hot
     - area at typical, margin +0.000
   * - random search
     - 9
     - 24
     - 1 trials, 3 runs
     - the reference
     - 8
     - 206.01 codes at slow_hot
     - area at typical, margin +0.000
   * - random search
     - 10
     - 27
     - 1 trials, 3 runs
     - the reference
     - 9
     - 206.01 codes at slow_hot
     - area at typical, margin +0.000
   * - NSGA-II
     - 1
     - 180
     - 1 trials, 3 runs
     - 1, first feasible among them, first after them at trial 26
     - 60
     - 206.10 codes at slow_hot
     - area at typical, margin +0.000
   * - NSGA-II
     - 2
     - 126
     - 1 trials, 3 runs
     - 1, first feasible among them, first after them at trial 14
     - 42
     - 206.04 codes at slow_hot
     - area at typical, margin +0.000
   * - NSGA-II
     - 3
     - 141
     - 1 trials, 3 runs
     - 1, first feasible among them, first after them at trial 16
     - 47
     - 206.04 codes at slow_hot
     - area at typical, margin +0.000
   * - NSGA-II
     - 4
     - 156
     - 1 trials, 3 runs
     - 1, first feasible among them, first after them at trial 12
     - 52
     - 206.01 codes at slow_hot
     - area at typical, margin +0.000
   * - NSGA-II
     - 5
     - 180
     - 1 trials, 3 runs
     - 1, first feasible among them, first after them at trial 2
     - 60
     - 206.04 codes at slow_hot
     - overflow at fast_cold, margin +0.004
   * - NSGA-II
     - 6
     - 117
     - 1 trials, 3 runs
     - 1, first feasible among them, first after them at trial 19
     - 39
     - 206.01 codes at slow_hot
     - area at typical, margin +0.000
   * - NSGA-II
     - 7
     - 120
     - 1 trials, 3 runs
     - 1, first feasible among them, first after them at trial 25
     - 40
     - 206.20 codes at slow_hot
     - area at typical, margin +0.000
   * - NSGA-II
     - 8
     - 180
     - 1 trials, 3 runs
     - 1, first feasible among them, first after them at trial 3
     - 60
     - 206.17 codes at slow_hot
     - overflow at fast_cold, margin +0.000
   * - NSGA-II
     - 9
     - 153
     - 1 trials, 3 runs
     - 1, first feasible among them, first after them at trial 4
     - 51
     - 206.04 codes at slow_hot
     - area at typical, margin +0.000
   * - NSGA-II
     - 10
     - 132
     - 1 trials, 3 runs
     - 1, first feasible among them, first after them at trial 21
     - 44
     - 206.01 codes at slow_hot
     - area at typical, margin +0.000

Each seed's NSGA-II front is in ``runs/study-nsga2-all-seedN-trials120-front.csv``.
Here it stands against the best candidate of worst-corner TPE with the same
seed, feasible or not.

.. list-table::
   :header-rows: 1

   * - Seed
     - Search
     - Codes at the worst corner
     - Area (µm²)
     - Worst row
   * - 1
     - NSGA-II front
     - 205.46
     - 14,931
     - overflow at fast_cold
   * - 1
     - NSGA-II front
     - 205.53
     - 15,000
     - overflow at fast_cold
   * - 1
     - NSGA-II front
     - 205.79
     - 15,047
     - overflow at fast_cold
   * - 1
     - NSGA-II front
     - 205.81
     - 15,244
     - overflow at fast_cold
   * - 1
     - NSGA-II front
     - 205.84
     - 15,343
     - overflow at fast_cold
   * - 1
     - NSGA-II front
     - 205.90
     - 15,344
     - overflow at fast_cold
   * - 1
     - NSGA-II front
     - 205.99
     - 15,350
     - overflow at fast_cold
   * - 1
     - NSGA-II front
     - 206.03
     - 15,493
     - area at typical
   * - 1
     - NSGA-II front
     - 206.10
     - 15,497
     - area at typical
   * - 1
     - worst-corner TPE best
     - 206.16
     - 15,342
     - overflow at fast_cold
   * - 2
     - NSGA-II front
     - 204.94
     - 12,202
     - overflow at fast_cold
   * - 2
     - NSGA-II front
     - 205.13
     - 12,303
     - overflow at fast_cold
   * - 2
     - NSGA-II front
     - 205.30
     - 12,353
     - overflow at fast_cold
   * - 2
     - NSGA-II front
     - 205.40
     - 12,357
     - overflow at fast_cold
   * - 2
     - NSGA-II front
     - 205.54
     - 15,397
     - overflow at fast_cold
   * - 2
     - NSGA-II front
     - 205.80
     - 15,474
     - area at typical
   * - 2
     - NSGA-II front
     - 206.04
     - 15,499
     - area at typical
   * - 2
     - worst-corner TPE best
     - 206.07
     - 14,418
     - overflow at fast_cold
   * - 3
     - NSGA-II front
     - 201.46
     - 13,254
     - overflow at fast_cold
   * - 3
     - NSGA-II front
     - 202.22
     - 13,291
     - overflow at fast_cold
   * - 3
     - NSGA-II front
     - 204.39
     - 13,312
     - overflow at fast_cold
   * - 3
     - NSGA-II front
     - 205.21
     - 13,333
     - overflow at fast_cold
   * - 3
     - NSGA-II front
     - 205.39
     - 13,334
     - overflow at fast_cold
   * - 3
     - NSGA-II front
     - 205.78
     - 15,350
     - overflow at fast_cold
   * - 3
     - NSGA-II front
     - 205.86
     - 15,450
     - area at typical
   * - 3
     - NSGA-II front
     - 206.04
     - 15,499
     - area at typical
   * - 3
     - worst-corner TPE best
     - 206.05
     - 15,355
     - overflow at fast_cold
   * - 4
     - NSGA-II front
     - 205.40
     - 12,087
     - overflow at fast_cold
   * - 4
     - NSGA-II front
     - 205.45
     - 12,100
     - overflow at fast_cold
   * - 4
     - NSGA-II front
     - 205.63
     - 12,101
     - overflow at fast_cold
   * - 4
     - NSGA-II front
     - 205.66
     - 14,803
     - overflow at fast_cold
   * - 4
     - NSGA-II front
     - 205.85
     - 15,495
     - area at typical
   * - 4
     - NSGA-II front
     - 206.01
     - 15,499
     - area at typical
   * - 4
     - worst-corner TPE best
     - 206.07
     - 15,002
     - overflow at fast_cold
   * - 5
     - NSGA-II front
     - 200.73
     - 13,607
     - overflow at fast_cold
   * - 5
     - NSGA-II front
     - 203.66
     - 13,933
     - overflow at fast_cold
   * - 5
     - NSGA-II front
     - 204.40
     - 13,962
     - overflow at fast_cold
   * - 5
     - NSGA-II front
     - 204.67
     - 13,986
     - overflow at fast_cold
   * - 5
     - NSGA-II front
     - 205.21
     - 14,030
     - overflow at fast_cold
   * - 5
     - NSGA-II front
     - 205.60
     - 14,044
     - overflow at fast_cold
   * - 5
     - NSGA-II front
     - 206.04
     - 14,741
     - overflow at fast_cold
   * - 5
     - worst-corner TPE best
     - 206.05
     - 15,023
     - overflow at fast_cold
   * - 6
     - NSGA-II front
     - 205.41
     - 13,364
     - overflow at fast_cold
   * - 6
     - NSGA-II front
     - 205.75
     - 13,694
     - overflow at fast_cold
   * - 6
     - NSGA-II front
     - 205.88
     - 14,027
     - overflow at fast_cold
   * - 6
     - NSGA-II front
     - 205.98
     - 15,423
     - overflow at fast_cold
   * - 6
     - NSGA-II front
     - 206.01
     - 15,499
     - area at typical
   * - 6
     - worst-corner TPE best
     - 206.07
     - 15,464
     - area at typical
   * - 7
     - NSGA-II front
     - 205.73
     - 14,903
     - overflow at fast_cold
   * - 7
     - NSGA-II front
     - 205.79
     - 15,400
     - overflow at fast_cold
   * - 7
     - NSGA-II front
     - 205.86
     - 15,485
     - area at typical
   * - 7
     - NSGA-II front
     - 206.06
     - 15,487
     - area at typical
   * - 7
     - NSGA-II front
     - 206.20
     - 15,497
     - area at typical
   * - 7
     - worst-corner TPE best
     - 206.09
     - 14,799
     - overflow at fast_cold
   * - 8
     - NSGA-II front
     - 206.17
     - 12,073
     - overflow at fast_cold
   * - 8
     - worst-corner TPE best
     - 206.10
     - 15,080
     - overflow at fast_cold
   * - 9
     - NSGA-II front
     - 205.22
     - 12,991
     - overflow at fast_cold
   * - 9
     - NSGA-II front
     - 205.73
     - 13,505
     - overflow at fast_cold
   * - 9
     - NSGA-II front
     - 205.84
     - 14,525
     - overflow at fast_cold
   * - 9
     - NSGA-II front
     - 205.87
     - 15,197
     - overflow at fast_cold
   * - 9
     - NSGA-II front
     - 205.98
     - 15,423
     - overflow at fast_cold
   * - 9
     - NSGA-II front
     - 206.04
     - 15,499
     - area at typical
   * - 9
     - worst-corner TPE best
     - 206.09
     - 15,177
     - overflow at fast_cold
   * - 10
     - NSGA-II front
     - 203.90
     - 12,603
     - overflow at fast_cold
   * - 10
     - NSGA-II front
     - 204.95
     - 12,672
     - overflow at fast_cold
   * - 10
     - NSGA-II front
     - 205.17
     - 13,466
     - overflow at fast_cold
   * - 10
     - NSGA-II front
     - 205.24
     - 13,476
     - overflow at fast_cold
   * - 10
     - NSGA-II front
     - 205.38
     - 13,479
     - overflow at fast_cold
   * - 10
     - NSGA-II front
     - 205.86
     - 13,876
     - overflow at fast_cold
   * - 10
     - NSGA-II front
     - 205.90
     - 15,425
     - overflow at fast_cold
   * - 10
     - NSGA-II front
     - 206.01
     - 15,450
     - area at typical
   * - 10
     - NSGA-II front
     - 206.01
     - 15,499
     - area at typical
   * - 10
     - worst-corner TPE best
     - 206.13
     - 15,002
     - overflow at fast_cold

Findings
--------

Every search's first trial is the committed sizing with its unit and both
bridges at the box's bound of 9.74 µm, where k is derived as 0.681. It holds
at every corner, with 206.01 codes at slow_hot and the area row at its limit.
So every search has a feasible candidate at its first trial, the ratio of the
trials to the first one is 1.00, and on that count worst-corner TPE is no
better than random search. The first feasible candidate of every search and
seed lies among the trials shared with random search, twelve for both TPE
searches and one, the start, for NSGA-II, so that column counts nobody's
merit.

After the shared trials the searches part. Worst-corner TPE reached a
feasible candidate of its own at trial 13 to 18, and 53 to 59 of its 120
trials held at every corner (median 56.5). Random search had 8 to 14 such
trials (median 10), close to the 6.6 % of the box that passes the screens. In
this the TPE searches are better than random search, since they spend about
half of their trials where the candidates hold and random search a twelfth.
NSGA-II had 39 to 60.

The codes hardly move. The derived k holds the highest code at fast_cold just
under full scale, and the lowest code at slow_hot then follows from the spread
of the capacitance between the corners, whatever the unit. Every feasible best
holds 205.6 to 206.2 codes. Random search never beat its start in any seed,
and the bests of worst-corner TPE lie 0.04 to 0.15 codes above it. Those
differences are far below a code, so for the objective worst-corner TPE is no
better than random search in any way that matters to the converter.

Typical-only TPE ended on a candidate that holds at every corner in 9 of 10
seeds. In seed 7 its best is a 7.97 µm unit, too small to keep the sensor
below full scale at fast_cold even at the least k of 0.5. It reads
224.75 codes at slow_hot and overflows at fast_cold with a margin of -0.093,
and judged at typical alone it looks like the best of all.

What the array does trade is its area. The fronts of NSGA-II hold 1 to 9
points a seed, from 12,073 µm² up to the share of 15,500 µm², at 200.7 to
206.2 codes. In seed 8 the front is a single point, an 8.33 µm unit at k =
0.5, with 206.17 codes on 12,073 µm². That is more codes than the best of
worst-corner TPE in any seed, on 16 % less area than the smallest of them
(14,418 µm²), since the codes alone give a single-objective search no reason
to shrink the array.

The four-variable form
----------------------

Before bd0810c the array problem searched k as a fourth variable, and the box
had no bounds from the area share. The same command at 94a6ac9, with the
sampler told one number in place of a constraint, gave these figures, and we
set them beside the derived form's.

.. list-table::
   :header-rows: 1

   * - Search
     - Seeds feasible at every corner, four variables
     - Trials to the first, median (range), four variables
     - Codes of the feasible bests, median, four variables
     - Seeds feasible at every corner, derived form
     - Trials feasible at every corner, median, derived form
     - Codes of the feasible bests, median, derived form
   * - worst-corner TPE
     - 8 of 10
     - 40 (2 to 106)
     - 203.94
     - 10 of 10
     - 56.5
     - 206.08
   * - typical-only TPE
     - 8 of 10, its best in 1
     - 68 (2 to 107)
     - 174.41
     - 10 of 10, its best in 9
     - 55.5
     - 205.73
   * - random search
     - 3 of 10
     - over 120 (2 to 93)
     - 178.51
     - 10 of 10
     - 10
     - 206.01
   * - NSGA-II
     - 4 of 10
     - over 120 (60 to 101)
     - 193.83
     - 10 of 10
     - 49
     - 206.04

In the four-variable form 19 of 4,000 random points passed the screens at
every corner, as the review of the engine on held-out seeds counted them. In
the derived form 262 of 4,000 do (6.6 %), in a count that we ran at 14ceeb7
with Optuna's random sampler, seed 1, and the array problem's screens at all
three corners. Of the others, 2,374 missed DNL, 1,081 INL and 283 overflow,
all units too small to hold the sensor even at k = 0.5. The ratio of random
search's trials to the first feasible candidate over worst-corner TPE's was
over 3.0 then. Some of that lead came from the shared trials, since the
first feasible trial of worst-corner TPE in seed 2 was its second, a
candidate that random search asked too.

Workers
-------

``benchmarks/workers.py`` runs one PostgreSQL study of the array problem at
all three corners with the random sampler, with 1, 2 and 4 worker processes of
one ngspice each. We have not run it on the derived form. We ran it twice on
the four-variable form at commit 94a6ac9, on an 8-core machine, with its
default budget of 96 trials and with ``--trials 400``. The times are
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
     - 12.0
     - 480
     - 1.00
     - 39.8
     - 603
     - 1.00
   * - 2
     - 8.5
     - 674
     - 1.40
     - 23.9
     - 1,003
     - 1.66
   * - 4
     - 7.5
     - 773
     - 1.61
     - 15.4
     - 1,561
     - 2.59

The ratios are higher than those at 88572dc, which were 1.10 and 1.14 with 96
trials and 1.60 and 2.06 with 400. A trial now spends longer in the model
screens, since the screen takes the sensor's code over the whole offset row,
and we take that to leave the coordination of the workers a smaller share of
each trial. We did not measure the split. The same benchmark at c616649 gave
1.52 and 1.72 with 96 trials and 1.85 and 2.59 with 400, so the ratios move by
about 0.2 from one run to the next. Each worker also spends a few seconds
importing and deriving the model and simulates its best candidate at the end,
which holds the ratios with 96 trials down.
