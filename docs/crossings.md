# Crossings: each block's shortest bench beyond the sign-off corners

The specification (section Sign-off) asks, before the corners count as closed,
for each block's shortest bench to run once, outside CI, at the crossings that
its ranges (supply 1.62-1.98 V, -20 to 85 C) allow: slow and cold; fast and hot
at low supply; passives against transistors. This page holds those runs.

## What was run

- `make netlist layout`, then `make crossings` at commit
  16a96ae9c97cfab91bd54b96955605ad9b76f40d (branch `crossings`; the code run is
  that commit's, with no uncommitted change to a tracked file).
- `make crossings` runs `scripts/crossings.tcl`: for each crossing and block,
  `signoff sim crossings/volbiq-crossings.toml BENCH --corner C --samples 0 -j 1`
  in its own folder under build/crossings/runs/, at most 2 at a time; `ringing`
  with `--at fclk=1e6` only. The script checks that every run printed its
  figures and a met or missed verdict for each of its rows, and fails if not;
  the limits are judged by signoff alone.
- crossings/volbiq-crossings.toml includes signoff/volbiq.toml whole (cells,
  layouts, [spice], benches, and the locked limits through it) and adds only
  the four [[corner]] entries below. signoff accepted the including
  configuration (`signoff validate` and every `signoff sim` read it). It stays
  outside signoff/, so CI does not run it.
- Netlists: sccore extracted from build/layout/sccore.gds (capacitance only, as
  in sign-off); opamp, tgate, clkgen, bias and modedet schematic (signoff's
  verdict lines say "on the schematic" for that reason).
- The tables below are written from that run's record,
  build/crossings/record.txt (build output, not committed): 20 runs, 20 with
  their figures, 0 rows missed, 383 s of wall time with 2 runs at a time
  (`ringing` 124-153 s a run, `integ` 19-31 s, `clkgen` 16-20 s, `bias` and
  `mode` 3-4 s).

| crossing | process | supply | temperature | res, cap |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -20 C | high (as ss_cold) |
| ff_hot_lv | ff | 1.62 V | 85 C | low (as ff_hot) |
| ss_cold_reslow | ss | 1.62 V | -20 C | low |
| ff_hot_reshigh | ff | 1.98 V | 85 C | high |

## Figures at the crossings

Every value below met its row; no block stopped working. Each cell holds the
bench's figures in the order it prints them.

| block (bench) | row, limit | figures | ss_cold_hv | ff_hot_lv | ss_cold_reslow | ff_hot_reshigh |
|---|---|---|---|---|---|---|
| opamp (integ) | settling, <= 350 ns | A / B | 314.1 / 292.9 met | 169.4 / 147.9 met | 161.7 / 154.1 met | 265.7 / 255.6 met |
| opamp (integ) | phase_margin, >= 60 deg | A transfer / A hold / B transfer / B hold | 75.27 / 76.79 / 76.92 / 74.76 met | 65.03 / 65.38 / 66.48 / 63.34 met | 72.08 / 72.01 / 73.41 / 70.32 met | 69.53 / 70.72 / 71.21 / 68.54 met |
| bias (bias) | startup, <= 20 us | supply ramp / pd release | 8.610 / 0.436 met | 9.130 / 0.401 met | 9.370 / 0.421 met | 8.250 / 0.438 met |
| modedet (mode) | mode_low, 10-40 % of vdd | up / down | 26.35 / 26.13 met | 23.50 / 23.15 met | 28.50 / 27.75 met | 21.92 / 21.75 met |
| modedet (mode) | mode_high, 60-90 % of vdd | up / down | 68.26 / 68.14 met | 83.37 / 83.23 met | 64.61 / 64.31 met | 84.44 / 84.37 met |
| clkgen, tgate (clkgen) | clock_nonoverlap (project row), >= 2.6 ns | p1 off to p2 on / p2 off to p1 on | 6.796 / 6.796 met | 10.172 / 9.973 met | 12.399 / 12.447 met | 6.764 / 6.764 met |
| clkgen, tgate (clkgen) | clock_lead (project row), >= 2.6 ns | phase 1 / phase 2 | 3.855 / 3.855 met | 4.737 / 4.732 met | 6.742 / 6.387 met | 2.796 / 2.795 met |
| whole filter (ringing, fclk 1 MHz) | f0, +-1 % | f0 error | -0.6351 % met | -0.5723 % met | -0.5618 % met | -0.6390 % met |
| whole filter (ringing, fclk 1 MHz) | none (pole Q, printed) | pole Q | 4.552 | 5.139 | 5.154 | 4.549 |

## Against the sign-off corners, same commit

For comparison only (not part of `make crossings`): the same benches at tt,
ss_cold and ff_hot on the same commit and netlists, run with
`signoff sim crossings/volbiq-crossings.toml integ bias mode --corner
tt,ss_cold,ff_hot --samples 0 -j 2`, the same for `clkgen`, and `ringing`
with `--at fclk=1e6`.

| figure | tt | ss_cold | ff_hot | nearest a limit at a crossing |
|---|---|---|---|---|
| settling A / B (ns) | 207.8 / 197.8 | 324.3 / 302.9 | 163.6 / 144.3 | 314.1 (ss_cold_hv, A) |
| phase margin, least (deg) | 68.67 | 74.57 | 63.25 | 63.34 (ff_hot_lv, B hold) |
| startup ramp / release (us) | 8.590 / 0.441 | 9.030 / 0.481 | 8.410 / 0.358 | 9.370 (ss_cold_reslow, ramp) |
| mode_low up / down (%) | 25.20 / 24.90 | 28.50 / 27.75 | 21.92 / 21.75 | 28.50 (ss_cold_reslow, up), 21.75 (ff_hot_reshigh, down) |
| mode_high up / down (%) | 74.63 / 74.50 | 64.61 / 64.31 | 84.44 / 84.37 | 64.31 (ss_cold_reslow, down), 84.44 (ff_hot_reshigh, up) |
| clock_nonoverlap, least (ns) | 8.666 | 12.399 | 6.764 | 6.764 (ff_hot_reshigh) |
| clock_lead, least (ns) | 4.575 | 6.387 | 2.795 | 2.795 (ff_hot_reshigh) |
| f0 at 1 MHz (%) | -0.5989 | -0.6348 | -0.5630 | -0.6390 (ff_hot_reshigh) |
| pole Q at 1 MHz (no row) | 4.839 | 4.551 | 5.152 | 4.549 (ff_hot_reshigh) to 5.154 (ss_cold_reslow) |

What the crossings show:
- Beyond the sign-off corners' worst, a crossing moves two figures, both
  slightly: startup 9.370 us at ss_cold_reslow against 9.030 us at ss_cold
  (limit 20 us), and f0 -0.6390 % at ff_hot_reshigh against -0.6348 % at
  ss_cold (limit -1 %). Every other figure's worst stays at a sign-off
  corner. The widest moves: f0 follows the capacitor corner, not the
  transistors (cap high -0.635 / -0.639 %, cap low -0.562 / -0.572 %), and the
  pole Q with it (4.55 at cap high, 5.14-5.15 at cap low: the sixteenth unit's
  ratio to the 8 x 8 um unit, absorbed by the trim; untrimmed, no row).
  Settling follows the capacitors too (ss_cold_reslow 161.7 ns, faster than tt;
  ff_hot_reshigh 265.7 ns, slower than tt).
- clkgen and modedet hold no resistor or capacitor of the kit, so at the two
  passives crossings they read the figures of ss_cold and ff_hot to the last
  digit; those two crossings test them nothing new.
- The thinnest margin anywhere is clock_lead, 2.795 ns against 2.6 ns, at
  ff_hot and at ff_hot_reshigh alike (see the time-step note below: with a
  finer step the same deck reads 3.39 ns there).

## Notes on the clkgen bench (no row missed; for the lead)

The clkgen deck's timing figures depend on the transient's step ceiling.
Copies of the run decks of the comparison runs above (build/, not committed)
were rerun in plain ngspice with only the `tran` line changed:
- 50 kHz figures (printed, judged by no row): at tt, `lead1_50k_ns` /
  `lead2_50k_ns` read -0.15 / -0.15 ns with the deck's 50 ns ceiling, -0.15 /
  -0.15 ns with 5 ns, and 4.50 / 4.22 ns with 0.5 ns (print step 0.1 ns;
  322 CPU-s); `nov12_50k_ns` 9.69, 9.51 and 8.72 ns. The deck's comment that
  the 50 ns ceiling reads as 5 ns does is true, but both are too coarse: the
  negative leads that the record shows at tt, ss_cold, ff_hot and the two
  passives crossings (-0.14 to -0.17 ns) are a time-step artefact, not a
  bottom-plate sampling fault.
- 1 MHz figures (rows clock_nonoverlap, clock_lead): at ff_hot, the deck's
  1 ns ceiling reads lead 2.796 / 2.795 ns, nov 6.764 / 6.764 ns and edges
  1.64 ns rise / 1.41 ns fall; a 0.1 ns ceiling (print step 0.01 ns; 98 CPU-s)
  reads lead 3.389 / 3.386 ns, nov 6.735 / 6.725 ns and edges 0.76 / 0.57 ns.
  The lead row's figure is pessimistic at the 1 ns ceiling; the non-overlap
  figure moves by under 0.5 %. The 2.6 ns limits were derived from edges
  measured at the 1 ns ceiling (1.29 ns at ss_cold), which the finer step
  reads about half as long.
No bench or circuit was changed here.

## Rerun after the op-amp's power-down header (commit 331e7b5)

`make crossings` (2 runs at a time, 313 s wall) at commit 331e7b5, after the
op-amp gained its power-down header and a wider output device (docs/failures.md,
"powerdown attempt 1"), and after the project rows `ringing_fit` (the ringing
record's fit residual, <= 1 uV) were added, which the first run above did not
have. sccore extracted, other cells schematic; record build/crossings/record.txt
(not committed). 35 of 36 row verdicts met; **one listed miss**:

| block (bench) | row | ss_cold_hv | ff_hot_lv | ss_cold_reslow | ff_hot_reshigh |
|---|---|---|---|---|---|
| opamp (integ) | settling (worst), <= 350 ns | 314.9 | 169.1 | 161.2 | 266.3 |
| opamp (integ) | phase_margin (worst), >= 60 deg | 74.99 | 63.17 | 70.07 | 68.85 |
| bias (bias) | startup (worst), <= 20 us | 8.61 | 9.13 | 9.37 | 8.25 |
| modedet (mode) | mode_low / mode_high (% of vdd) | 26.35 / 68.14 | 23.15 / 83.37 | 28.50 / 64.31 | 21.75 / 84.44 |
| clkgen (clkgen) | clock_nonoverlap / clock_lead (ns) | 6.796 / 3.855 | 9.973 / 4.732 | 12.399 / 6.387 | 6.764 / 2.795 |
| whole filter (ringing, 1 MHz) | f0, +-1 % | -0.635 % | -0.573 % | -0.562 % | -0.639 % |
| whole filter (ringing, 1 MHz) | ringing_fit, <= 1 uV | 0.0079 | **1.179: missed** | 0.0134 | 0.035 |

**The miss, ringing_fit at ff_hot_lv (ff, 1.62 V, 85 C, passives low): listed,
not mended.** The record's fit residual is 1.18 uV rms with no row set aside
(fit_dropped 0): not a lone charge glitch but residuals of up to 5.4 uV spread
over the whole record (cycles 23 to 112), while the other crossings and every
sign-off corner leave 0.002-0.04 uV. f0 from the same record, -0.573 %, equals
the first run's -0.572 %. Two runs by hand of the same deck (kit init, one
thread): repeated as it is, the same 1.179 uV (deterministic); with reltol
2e-4 added to the sign-off's options, 0.44 uV after the fit set aside a
1.1 mV jump at cycle 51. So the residual follows the simulator's tolerances
at this crossing, which points at time-step error rather than the circuit;
that was not proven, and the cause was not looked into further. The
sign-off's options and the row's limit are unchanged; the crossing stays
outside CI.
