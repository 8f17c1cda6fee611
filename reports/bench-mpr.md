# MPR against AWE: wall time and peak memory

## Run

| | |
|---|---|
| command | `taskset -c 2-7 python3 benchmarks/bench_mpr.py` (defaults `--chain 1000000 --lines 100000`) |
| date | Sat Dec 19 2026, 22:45 to 22:50 UTC (`date`) |
| commit | `2003799` (`git rev-parse --short HEAD`), `belowrail/mpr` unchanged in the working tree |
| machine | AMD EPYC, 8 cores (`nproc` 8), run on cores 2-7 (`nproc` under taskset 6), 23 GiB RAM, Linux 6.18 |
| software | Python 3.11.7, numpy 2.4.6, scipy 1.17.1 |
| whole run | 4 min 48 s |

Each engine runs in a fresh interpreter started by the script. Its wall time runs from `Spef(path)` to
the moments in hand, and its peak RSS is `VmHWM` from `/proc/self/status`. MPR is `eliminate.reduce`
plus `transfer.mpr_moments`. AWE is `awe.moments`. Both use the first net's driver (`drv:X` or
`drv_a:X`), and for the lines `drv_b:X` is held at 0. An empty child that only imports numpy,
scipy.sparse.linalg and belowrail.mpr peaks at 61.5 MB. The "above baseline" column subtracts that
figure. The SPEF files come from `tests/cases/make_nets.py` (`write_chain` with 0.5 ohm and 0.2 fF per
section; `write_coupled_lines` with 200 ohm, 15 fF and 50 pH per line and 3 fF of coupling) and are
written to a temporary folder. Both cases ran at full size.

## Figures

| case | size | engine | wall s | peak RSS MB | above baseline MB | frontier peak (nodes, branches) | worst Elmore difference |
|---|---|---|---|---|---|---|---|
| rc chain | 10^6 sections, 60.4 MB SPEF | MPR | 153.61 | 210.1 | 148.7 | 3, 4 | 9.30e-07 |
| rc chain | 10^6 sections, 60.4 MB SPEF | AWE | 39.75 | 1354.0 | 1292.5 | - | 9.30e-07 |
| coupled rlc lines | 10^5 sections per line, 25.0 MB SPEF | MPR | 68.31 | 202.8 | 141.3 | 5, 11 | 7.37e-08 |
| coupled rlc lines | 10^5 sections per line, 25.0 MB SPEF | AWE | 17.12 | 669.9 | 608.5 | - | 7.37e-08 |

An earlier full run at the same commit gave 156.68 / 46.46 s (chain) and 72.64 / 16.07 s (lines),
with peaks within 3 MB of these.

## Against the target

The target is MPR peak memory at most 1/20 of AWE's and MPR time at most 2x AWE's.

- **RC chain, 10^6 sections: both missed.** MPR's memory above baseline is 0.115 of AWE's (148.7 vs
  1292.5 MB; raw peaks 0.155), so it is 8.7x smaller where 20x was the target. MPR's time is 3.86x
  AWE's (153.6 vs 39.8 s).
- **Coupled RLC lines, 10^5 sections: both missed.** MPR's memory above baseline is 0.232 of AWE's
  (141.3 vs 608.5 MB; raw peaks 0.303). MPR's time is 3.99x AWE's (68.3 vs 17.1 s).

## Why

Memory. The frontier stays at 3 to 5 live nodes, but the reduction also keeps tables for every node.
In separate runs, on the chain at 10^6, `Cluster(...)` plus `incidences()` alone took the process from
61 to 209 MB. That is MPR's whole peak: node names, the `ids` dict and the incidence counts, one entry
per node. On the lines at 10^5 (4 x 10^5 nodes), the same tables reached 123 MB. `capacitance()`
raised this to 172 MB, and the `waiting` dict of 10^5 coupling capacitors to 201 MB. So MPR's memory
grows with the node count, not with the frontier.

Time. A cProfile run of `reduce` on a 10^5-section chain (same commit) took 16.9 million Python
calls, about 170 per node. Of 25.1 s under the profiler, `eliminate` took 15.7 s. That time goes on
numpy calls over 5-number series (`series.divider`, the Toeplitz product, fancy-indexed `add_series`,
`Frontier.remove`), where per-call overhead outweighs the arithmetic. Reading the elements
(`Spef._section`) took another 5.4 s. AWE reads the same file but then does one sparse LU and four
solves in compiled code.

Elmore delay. The two engines differ by 9.3e-07 (chain) and 7.4e-08 (lines). That is above the 1e-9
limit that `python -m belowrail reduce --awe` applies. In the same script at 10^4 chain sections
and 10^3 line sections, the differences were 1.8e-11 and 5.6e-13. A separate run against the chain's
closed-form Elmore delay, R C N (N + 1) / 2 with R = 0.5 ohm and C = 0.2 fF per section
(`/tmp` script, not committed, on cores 2-7 at commit `2003799`), shows that the AWE reference loses
the digits, not MPR:

| sections | MPR against the closed form | AWE against the closed form |
|---|---|---|
| 10^4 | 6.2e-14 | 1.8e-11 |
| 10^5 | 1.5e-12 | 1.8e-9 |

The full-network conductance matrix of an N-section chain has a condition number growing as N^2, so
one sparse LU in double precision cannot hold 1e-9 past about 10^5 sections. The 1e-9 comparison in
CI runs on nets of at most 10^4 sections, where AWE is good to 2e-11.

## reduce --awe against the plain command (design review R2-8)

The review timed `python -m belowrail reduce FILE --awe` on a routed block of 501 nets at 6.0 s against
1.23 s without `--awe`. A profile put 3.76 of 8.4 s in the Pade step times of the slew row. The
benchmark's routed case (`--cases routed`) writes 500 routed-like nets with `write_routed` into a
temporary folder: a driver and 1 to 8 loads a net on a random tree of 20 to 50 ohm resistors with 1 to 3
inner nodes a load, 0.01 to 3 fF a node, and coupling entries to other nets listed in both, as OpenRCX
writes them (seed 1, 2720 pins, 0.52 MB). It runs each command three times in a fresh interpreter and
gives the median wall time, interpreter start included. The target is `--awe` at most 2x the plain run.

All runs were on cores 0 and 1 (`taskset -c 0,1`, other helpers loading the rest of the machine) on Sun
Dec 20 2026 between 21:24 and 21:26 UTC, at commit `04f35b9` with the working tree's uncommitted changes
("+changes", which include other helpers' edits of `reduce.py` and `spef.py`). The "before" and
"step times only" rows ran the same benchmark in a copy of that tree in `/tmp` whose `pade.py` was the
committed one, or the new one with the committed `two_poles`.

| `pade.py` | command | plain s | --awe s | --awe / plain |
|---|---|---|---|---|
| committed (before) | `taskset -c 0,1 python3 benchmarks/bench_mpr.py --cases routed` | 1.83 (1.83, 1.98, 1.81) | 8.86 (8.86, 9.71, 8.83) | 4.85, missed |
| new step times, committed `two_poles` | the same | 1.89 (1.77, 1.89, 1.95) | 4.02 (4.21, 4.02, 3.60) | 2.13, missed |
| new (after) | the same | 1.95 (1.96, 1.95, 1.82) | 3.10 (3.05, 3.10, 3.19) | 1.59, met |

An earlier run of the committed code at 21:16 UTC gave 1.73 and 8.57 s (4.95).

The profile (`taskset -c 0,1 python3 -m cProfile -m belowrail reduce routed_500.spef --awe`, the same
file, cumulative seconds under the profiler, same commit and trees) shows where the time went.
`awe.moments` and `eliminate.reduce` did not change, and their spread is the busy machine's.

| step | calls | before s | after s |
|---|---|---|---|
| `reduce.report` | 500 | 7.23 | 1.29 |
| `pade.step_times` | 5440 | 5.06 | 0.57 |
| `pade.fit` | 5440 | 1.33 | 0.27 |
| `awe.moments` | 500 | 1.64 | 1.96 |
| `eliminate.reduce` | 500 | 1.85 | 2.27 |
| whole run | | 12.28 | 7.42 |

The step times were read off the response laid on 40,001 points over 40 slowest time constants, about
870 us a fit. They now come from the response itself: t = ln(1 - L) / p for one pole, and for two poles
a Newton solve inside a bracket that holds exactly one crossing (about 25 us a fit). The two-pole fit
solves its two 2 x 2 systems by Cramer's rule and the denominator by the quadratic formula instead of
`numpy.linalg.solve` and `numpy.roots` (about 13 us a fit against 70 us). The order rules of design
review R8 are untouched. Three cases now have a stated answer: a fit whose final value is zero within
1e-9 of the sum of |k / p| (crosstalk) has no step times, where the old code gave none only when the
sum came out exactly 0 and rounding noise otherwise; so has a fit with a pole in the right half plane;
and a level outside 0 to 1 is refused. The report's slew row gets no changed answer from these. It
times only terminals whose m0 is not zero, a low-pass fit with an unstable pair falls back to one pole,
and one unstable pole had no step times before either.

On the 4440 step-timed fits of the routed file (a `/tmp` script, not committed), the new step times
agree with a dense evaluation refined to 4e-11 time constants within 1.9e-15. The old grid was off from
them by up to 8.5e-4 in a step time and 1.4e-5 in a slew, its own interpolation error. So 565 of the
2220 printed slews change in their last digits, and the worst MPR-AWE slew difference stays at 5.96e-11.
On 5661 moment rows (the routed file, the count8 excerpt and every `tests/cases` net), the new fit gives
the same order, failure flag and note as the old. Its poles are within 3.0e-11 and its residues within
7.2e-10 of the old ones. Against 50-digit arithmetic on the same moments, its worst pole is off by
1.9e-11 (old 1.4e-11) and its worst residue by 7.8e-10 (old 6.4e-11). That worst residue is at a
pole-zero pair that nearly cancels, with m0 m2 - m1^2 = 4.5e-4 m1^2.

The files in the repository have few pins, so they gain little (median of three,
`taskset -c 0,1 python3 -m belowrail reduce FILE [--awe]`, same commit and trees, 21:26 to 21:28 UTC):

| file | before plain / --awe s | after plain / --awe s |
|---|---|---|
| `tests/cases/net_chain.spef` (10^4 sections) | 1.58 / 1.92 | 1.57 / 1.90 |
| `tests/cases/net_coupled_lines_1000.spef` | 1.01 / 1.16 | 0.97 / 1.07 |
| `tests/fixtures/routed/count8_excerpt.spef` | 0.66 / 0.87 | 0.75 / 0.76 |

The chain and line cases of the tables above were not run again.
