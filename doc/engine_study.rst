Engine study
============

We ran four searches on the array problem with the same budget, to see what
judging every candidate on its worst corner buys, and what a second objective
adds. The problem, its rows and the design space are the ones in the README's
optimiser section. Each search had 120 trials and ran with the ten seeds 1 to
10.

* Worst-corner TPE judges every candidate at the three locked corners.
* Typical-only TPE judges it at the typical corner alone.
* Random search judges it at the three corners, like the first.
* NSGA-II judges it at the three corners too, raising the codes at the worst
  corner and cutting the area at once, in six generations of 20.

TPE is Optuna's multivariate TPE sampler, and both TPE searches and the random
search ask their trials in batches of four. Every search takes the committed
sizing as its first trial. The next trials of the two TPE searches and of the
random search come from the same seeded generator, so their second trial is the
same candidate, and the two TPE searches stay trial for trial the same for as
long as the typical corner scores each candidate as the three corners do.

All figures below come from one command, ``kokon-tune study --trials 120
--seeds 1 2 3 4 5 6 7 8 9 10``, run at commit 94a6ac9 on an 8-core machine. It
took 10 minutes 14 seconds of wall time and 15 minutes 39 seconds of CPU time,
and it appended the forty runs to ``runs/optimise.csv``. The same command at
8083ceb and at c616649, before the study's tables and ledger took their present
form, gave the same figures, run for run.

Method
------

The model screens run before any simulation, so a search spends simulator runs
only on candidates that the model finds feasible on the corners it judges. A
screened candidate is scored on the model's margin, below every simulated
candidate. The simulator runs column counts one run a judged corner for each
simulated candidate. For the typical-only search we also judged every
candidate it tried at all three corners afterwards. Those audit runs are counted
apart, and the first feasible column gives the trials and the runs that the
search itself had spent when it first tried a candidate that holds at every
corner. Trials count from the first, so a search whose second trial is feasible
took 2 trials. Every search's best candidate was then simulated at all three
corners, which gives the last two columns of the second table. NSGA-II's best
is the point of its front with the most codes, or its best candidate by the
ranking when it has no front.

The codes of a candidate are the 3 pF sensor's lowest fractional code over the
comparator offset row at its worst corner. A median over the ten seeds counts a
seed that found nothing as beyond every count, so the median reads "over 120"
when more than half of the seeds found nothing.

Results
-------

.. list-table::
   :header-rows: 1

   * - Search
     - Seeds feasible at every corner
     - Trials to the first, median (range)
     - Simulator runs to the first, median (range)
     - Feasible bests
     - Codes of the feasible bests, median (range)
   * - worst-corner TPE
     - 8 of 10
     - 40 (2 to 106)
     - 3 (3 to 3)
     - 8 of 10
     - 203.94 (174.41 to 206.08)
   * - typical-only TPE
     - 8 of 10
     - 68 (2 to 107)
     - 2 (1 to 13)
     - 1 of 10
     - 174.41 (174.41 to 174.41)
   * - random search
     - 3 of 10
     - over 120 (2 to 93)
     - not reached (3 to 3)
     - 3 of 10
     - 178.51 (172.12 to 182.78)
   * - NSGA-II
     - 4 of 10
     - over 120 (60 to 101)
     - not reached (3 to 3)
     - 4 of 10
     - 193.83 (153.10 to 206.39)

Random search's median trials to the first feasible candidate lie beyond the
budget of 120, against 40 for worst-corner TPE, so the ratio of the two is over
3.0. In the three seeds where random search found one (2, 4 and 5), it took 2,
82 and 93 trials, and worst-corner TPE took 2, 43 and 16 with the same seeds.

.. list-table::
   :header-rows: 1

   * - Search
     - Seed
     - Simulator runs
     - First feasible at all corners (trials, runs)
     - Best at the end, judged at all corners
     - Its worst row
   * - worst-corner TPE
     - 1
     - 60
     - 35 trials, 3 runs
     - 206.08 codes at slow_hot
     - overflow at fast_cold, margin +0.003
   * - worst-corner TPE
     - 2
     - 96
     - 2 trials, 3 runs
     - 206.04 codes at slow_hot
     - overflow at fast_cold, margin +0.002
   * - worst-corner TPE
     - 3
     - 90
     - 51 trials, 3 runs
     - 202.51 codes at slow_hot
     - overflow at fast_cold, margin +0.018
   * - worst-corner TPE
     - 4
     - 96
     - 43 trials, 3 runs
     - 204.90 codes at slow_hot
     - overflow at fast_cold, margin +0.003
   * - worst-corner TPE
     - 5
     - 78
     - 16 trials, 3 runs
     - 203.89 codes at slow_hot
     - overflow at fast_cold, margin +0.012
   * - worst-corner TPE
     - 6
     - 87
     - 26 trials, 3 runs
     - 203.98 codes at slow_hot
     - overflow at fast_cold, margin +0.009
   * - worst-corner TPE
     - 7
     - 9
     - 106 trials, 3 runs
     - 174.41 codes at slow_hot
     - area at typical, margin +0.002
   * - worst-corner TPE
     - 8
     - 81
     - 37 trials, 3 runs
     - 202.19 codes at slow_hot
     - overflow at fast_cold, margin +0.011
   * - worst-corner TPE
     - 9
     - 0
     - none
     - infeasible, 219.44 codes at slow_hot
     - overflow at fast_cold, margin -0.057
   * - worst-corner TPE
     - 10
     - 0
     - none
     - infeasible, 150.80 codes at slow_hot
     - area at typical, margin -0.005
   * - typical-only TPE
     - 1
     - 22
     - 85 trials, 9 runs (audit 12 runs)
     - infeasible, 228.79 codes at slow_hot
     - overflow at fast_cold, margin -0.106
   * - typical-only TPE
     - 2
     - 40
     - 2 trials, 1 runs (audit 72 runs)
     - infeasible, 228.02 codes at slow_hot
     - overflow at fast_cold, margin -0.103
   * - typical-only TPE
     - 3
     - 30
     - 51 trials, 3 runs (audit 39 runs)
     - infeasible, 227.74 codes at slow_hot
     - overflow at fast_cold, margin -0.107
   * - typical-only TPE
     - 4
     - 32
     - 43 trials, 1 runs (audit 63 runs)
     - infeasible, 225.32 codes at slow_hot
     - overflow at fast_cold, margin -0.098
   * - typical-only TPE
     - 5
     - 31
     - 16 trials, 1 runs (audit 27 runs)
     - infeasible, 225.23 codes at slow_hot
     - overflow at fast_cold, margin -0.093
   * - typical-only TPE
     - 6
     - 31
     - 26 trials, 1 runs (audit 54 runs)
     - infeasible, 225.16 codes at slow_hot
     - overflow at fast_cold, margin -0.090
   * - typical-only TPE
     - 7
     - 3
     - 106 trials, 1 runs (audit 9 runs)
     - 174.41 codes at slow_hot
     - area at typical, margin +0.002
   * - typical-only TPE
     - 8
     - 19
     - 107 trials, 13 runs (audit 3 runs)
     - infeasible, 228.78 codes at slow_hot
     - overflow at fast_cold, margin -0.112
   * - typical-only TPE
     - 9
     - 0
     - none
     - infeasible, 227.74 codes at slow_hot
     - overflow at fast_cold, margin -0.128
   * - typical-only TPE
     - 10
     - 0
     - none
     - infeasible, 150.80 codes at slow_hot
     - area at typical, margin -0.005
   * - random search
     - 1
     - 0
     - none
     - infeasible, 210.78 codes at slow_hot
     - area at typical, margin -0.176
   * - random search
     - 2
     - 6
     - 2 trials, 3 runs
     - 182.78 codes at slow_hot
     - area at typical, margin +0.072
   * - random search
     - 3
     - 0
     - none
     - infeasible, 197.51 codes at slow_hot
     - area at typical, margin -0.058
   * - random search
     - 4
     - 3
     - 82 trials, 3 runs
     - 178.51 codes at slow_hot
     - area at typical, margin +0.074
   * - random search
     - 5
     - 3
     - 93 trials, 3 runs
     - 172.12 codes at slow_hot
     - area at typical, margin +0.068
   * - random search
     - 6
     - 0
     - none
     - infeasible, 227.73 codes at slow_hot
     - dnl at slow_hot, margin -0.102
   * - random search
     - 7
     - 0
     - none
     - infeasible, 175.64 codes at slow_hot
     - area at typical, margin -0.050
   * - random search
     - 8
     - 0
     - none
     - infeasible, 214.77 codes at slow_hot
     - dnl at slow_hot, margin -0.082
   * - random search
     - 9
     - 0
     - none
     - infeasible, 153.03 codes at slow_hot
     - area at typical, margin -0.016
   * - random search
     - 10
     - 0
     - none
     - infeasible, 166.97 codes at slow_hot
     - area at typical, margin -0.038
   * - NSGA-II
     - 1
     - 6
     - 68 trials, 3 runs
     - 153.10 codes at slow_hot
     - area at typical, margin +0.000
   * - NSGA-II
     - 2
     - 0
     - none
     - infeasible, 252.64 codes at slow_hot
     - overflow at fast_cold, margin -0.213
   * - NSGA-II
     - 3
     - 0
     - none
     - infeasible, 198.05 codes at slow_hot
     - area at typical, margin -0.009
   * - NSGA-II
     - 4
     - 0
     - none
     - infeasible, 210.86 codes at slow_hot
     - overflow at fast_cold, margin -0.019
   * - NSGA-II
     - 5
     - 0
     - none
     - infeasible, 204.69 codes at slow_hot
     - area at typical, margin -0.035
   * - NSGA-II
     - 6
     - 15
     - 60 trials, 3 runs
     - 194.88 codes at slow_hot
     - area at typical, margin +0.010
   * - NSGA-II
     - 7
     - 0
     - none
     - infeasible, 204.99 codes at slow_hot
     - area at typical, margin -0.011
   * - NSGA-II
     - 8
     - 9
     - 101 trials, 3 runs
     - 192.79 codes at slow_hot
     - overflow at fast_cold, margin +0.065
   * - NSGA-II
     - 9
     - 3
     - 70 trials, 3 runs
     - 206.39 codes at slow_hot
     - area at typical, margin +0.000
   * - NSGA-II
     - 10
     - 0
     - none
     - infeasible, 213.64 codes at slow_hot
     - overflow at fast_cold, margin -0.042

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
     - 153.10
     - 15,493
     - area at typical
   * - 1
     - worst-corner TPE best
     - 206.08
     - 14,993
     - overflow at fast_cold
   * - 2
     - NSGA-II front
     - none
     - none
     - no feasible candidate
   * - 2
     - worst-corner TPE best
     - 206.04
     - 12,652
     - overflow at fast_cold
   * - 3
     - NSGA-II front
     - none
     - none
     - no feasible candidate
   * - 3
     - worst-corner TPE best
     - 202.51
     - 14,013
     - overflow at fast_cold
   * - 4
     - NSGA-II front
     - none
     - none
     - no feasible candidate
   * - 4
     - worst-corner TPE best
     - 204.90
     - 12,723
     - overflow at fast_cold
   * - 5
     - NSGA-II front
     - none
     - none
     - no feasible candidate
   * - 5
     - worst-corner TPE best
     - 203.89
     - 12,471
     - overflow at fast_cold
   * - 6
     - NSGA-II front
     - 194.88
     - 15,341
     - area at typical
   * - 6
     - worst-corner TPE best
     - 203.98
     - 12,493
     - overflow at fast_cold
   * - 7
     - NSGA-II front
     - none
     - none
     - no feasible candidate
   * - 7
     - worst-corner TPE best
     - 174.41
     - 15,472
     - area at typical
   * - 8
     - NSGA-II front
     - 192.79
     - 13,211
     - overflow at fast_cold
   * - 8
     - worst-corner TPE best
     - 202.19
     - 14,324
     - overflow at fast_cold
   * - 9
     - NSGA-II front
     - 206.39
     - 15,493
     - area at typical
   * - 9
     - worst-corner TPE best
     - 219.44
     - 16,327
     - infeasible, overflow at fast_cold
   * - 10
     - NSGA-II front
     - none
     - none
     - no feasible candidate
   * - 10
     - worst-corner TPE best
     - 150.80
     - 15,583
     - infeasible, area at typical

Findings
--------

Worst-corner TPE reached a candidate that holds at every corner in 8 of the 10
seeds, after a median of 40 trials (2 to 106), and its best in those 8 seeds
ends at 174.4 to 206.1 codes, with a median of 203.9. In each of the 8 seeds
its first feasible candidate cost 3 simulator runs, because the model screens
had rejected every candidate before it. In 7 of the 8 the best sits against
the overflow row at fast_cold, and in the eighth (seed 7) against the area
share. In seeds 9 and 10 it found nothing feasible in 120 trials.

Typical-only TPE tried a candidate that holds at every corner in 8 of 10
seeds, but it had no way to prefer one, and its best at the end holds at every
corner in only 1 of 10 seeds. In 8 of the other 9 its best overflows at
fast_cold with margins of -0.090 to -0.128, that is 225 to 229 codes at
slow_hot bought with a highest code of 278 to 288 at fast_cold. Judged at
typical alone, a larger k always looks better. In seeds 2 to 7 it tried its
first feasible candidate at the same trial as worst-corner TPE, since until
then both searches saw the same scores.

Random search reached a feasible candidate in 3 of 10 seeds, after 2, 82 and
93 trials, and its bests in those seeds hold 172.1 to 182.8 codes. In the
other 7 its best misses the area share (5 seeds) or DNL (2 seeds). Its median
trials to the first feasible candidate is beyond the budget, so it needs more
than 3 times the trials of worst-corner TPE. In the seeds where both found
one, worst-corner TPE was as fast or faster in all three.

NSGA-II reached a feasible candidate in 4 of 10 seeds, after 60 to 101
evaluations, each front holds one point, and those points hold 153.1 to 206.4
codes. In 3 of those 4 seeds the front point sits at the area share. In the 3
seeds where both searches have a feasible best, worst-corner TPE holds more
codes in all 3, and on less area in 2. In seed 9 NSGA-II found a feasible point with 206.4 codes
at 15,493 µm², where worst-corner TPE found none. With 120 evaluations the
narrow feasible band still limits NSGA-II. Its first generation holds the
committed sizing and 19 random points, and the band holds a few percent of
the space.

Against the three-seed study at 88572dc, which this one replaces, the counts
moved. Worst-corner TPE still leads, but it does not find a feasible candidate
in every seed, and random search and NSGA-II find one in 3 and 4 seeds of
ten. The codes of the two studies cannot be set side by side. A candidate's
codes are now its lowest code over the offset row and its overflow is its
highest, where the old study took the codes at 0 mV and the overflow at
-10 mV.

The committed sizing is still not in the feasible set, although every search
starts there. Its unit of 10.3 µm gives 16,973 µm² against the share of
15,500 µm², and its bridges are drawn small for the extracted wiring, which
the ideal-switch deck does not hold, so the schematic array misses DNL.
Feeding the extracted weights back into the optimiser is still on the pending
list.

Workers
-------

``benchmarks/workers.py`` runs one PostgreSQL study of the array problem at
all three corners with the random sampler, with 1, 2 and 4 worker processes of
one ngspice each. We ran it twice at commit 94a6ac9 on the same 8-core machine,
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
