# Benchmark: `agbench corners uwb_lna` on the full grid

Written by `tests/benchmark.tcl` on 2026-12-16 05:21.
Machine: Intel(R) Xeon(R) Processor, 2 cores visible to the run (2 jobs), load average after the run 24.98 24.20 28.60; ngspice-45; `taskset -c 0,1 tclsh tests/benchmark.tcl uwb_lna 2 docs/benchmark.md`, new iip3.cir (see below).

Grid: 5 corners x 3 temperatures = 15 PVT points x 5 benches (noise,sp,stab,fbb,iip3), full form: 75 runs, 0 crashed; spec result FAIL.

| Measure | Time |
|---|---|
| agbench corners, wall | 859.6 s (14.33 min) |
| ngspice time per deck inside that run (deck written -> log written), summed | 1679 s (over 2 jobs 839.5 s) |
| agbench overhead over that sum/jobs (same load) | 2.4 % |
| same decks, plain ngspice on 2 slots, wall | 577.0 s |
| same decks, sum of the ngspice times | 1095.0 s (ideal on 2 jobs 547.5 s) |
| agbench overhead over the plain replay (replay ran under a lower load, see notes) | 49.0 % |
| agbench overhead over sum/jobs | 57.0 % |

| Bench | Runs | Sum of ngspice times | Slowest run |
|---|---|---|---|
| noise | 15 | 34.1 s | 13.8 s |
| sp | 15 | 73.5 s | 27.6 s |
| stab | 15 | 30.2 s | 13.8 s |
| fbb | 15 | 137.8 s | 31.5 s |
| iip3 | 15 | 819.5 s | 70.9 s |

The two rows about the time inside the run were worked out after the run from the run folders' file times, using the formula
that tests/benchmark.tcl now prints. That time counts agbench's own copying into each run folder as ngspice time, so 2.4 % understates the overhead.
The load fell from about 42 to 25 while the decks were replayed, which is why the replay is shorter and the 49 % compares
two different loads. The per-bench times are from the replay.

Run folders and the agbench log: /work/main/build/benchmark/20261216-045718

Target (5 min on 2 cores, overhead under 5 %): **not shown on this machine.** The grid took 14.3 min under load, and iip3 is
75 % of the ngspice time.

## Notes on this run
- The machine was shared: other sign-off and CI runs kept the load average at 20-45 on 8 cores during the
  run, and `taskset -c 0,1` pins this benchmark to two cores that those runs also used. Wall times are therefore an
  upper bound; rerun on an idle machine before judging the 5-minute target.
- ngspice 45 runs 2 OpenMP threads per process unless the deck says `set num_threads=1` (the environment variable
  OMP_NUM_THREADS is overridden). With 2 decks on 2 cores that is 4 spinning threads: the same fbb deck took
  209 s at tt/-40 next to an iip3 run and 11 s at tt/85. iip3.cir now sets one thread; sp, noise, stab and fbb do not
  (a one-line `set num_threads=1` in the .spiceinit agbench copies would cover every bench).

## iip3.cir: settings checked at tt/27 (4 input powers -40..-25 dBm, fitted IIP3 with ideal slopes 1 and 3)
Single-threaded decks, run side by side on the loaded machine: CPU times are for comparison only.

| Window | Max step | Method | IIP3 (dBm) | slope1 | slope3 | CPU |
|---|---|---|---|---|---|---|
| 500 ns Hann (old deck) | 5 ps | trap | -9.551 | 0.955 | 2.979 | 202 s |
| 200 ns Hann | 5 ps | trap | -9.546 | 0.956 | 2.982 | 84 s |
| 500 ns rectangular (coherent, GCD 2 MHz) | 10 ps | trap | -9.464 | 0.944 | 2.993 | 108 s |
| **200 ns Hann (new deck)** | **10 ps** | **trap** | **-9.463** | 0.945 | 2.990 | **44 s** |
| 200 ns Hann | 10 ps | gear | -8.457 | 0.960 | 3.048 | 45 s |
| 200 ns Hann | 20 ps | trap | -9.298 | 0.962 | 2.736 | 30 s |

The 200 ns Hann window gives the 500 ns result within 0.01 dB: the tones and IM3 are 2 and 4 bins (5 MHz) apart, where
the Hann response is zero. The 10 ps step costs 0.09 dB; gear damps the tones (1 dB off), 20 ps breaks the 3:1 slope.

Old deck (500 ns Hann, 5 ps) against the new one, full form:

| Point | IIP3 old (dBm) | IIP3 new (dBm) | Change |
|---|---|---|---|
| tt/27 | -9.551 | -9.463 | +0.09 dB |
| ff/-40 | -10.592 | -10.525 | +0.07 dB |
| ss/85 | -8.315 | -8.198 | +0.12 dB |

## Post-layout two-tone transient
The run on the extracted netlist aborts with "Timestep too small; initial timepoint: trouble with node p1", and the
deck is not the cause. With the extracted lna_bias swapped for the schematic one, the transient runs. Keeping the
extracted lna_bias but deleting `rfmode=1` from its NMOS lines also lets it run. The schematic lna_bias has no
rfmode on any device, but extraction gives every NMOS in the bias block (l up to 20 um) rfmode=1, which selects the NQS RF model. The DC point is
the same either way (VG1 0.677 V). None of these deck options got past the first timepoint: itl4=100, method=gear, klu,
rshunt=1e12, abstol=1e-10 with chgtol=1e-13, gminsteps=0, source stepping, a .nodeset on VG1. With rfmode kept
only where the schematic has it, the new deck runs the full form on the extracted netlist at tt/27:
IIP3 -1.21 dBm, slopes 0.997 and 2.965 (the extracted LNA has about 0 dB gain, see signoff.md), 514 s CPU.
