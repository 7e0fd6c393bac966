# Crossings: each block's shortest bench beyond the sign-off corners

The specification (section Sign-off) asks, before the corners count as closed,
for each block's shortest bench to run once, outside CI, at the crossings that
its ranges (supply 1.62-1.98 V, -20 to 85 C) allow: slow and cold; fast and hot
at low supply; passives against transistors. This page holds those runs, at
both clock ratios where a bench has rows at both.

## What was run

- `make netlist layout`, then `make crossings CROSSINGS_JOBS=3` at commit
  0e8ada1d53e00b1515103156c9279f4ffaa6e69e (branch `f1-reruns`; the code run
  is that commit's, with no uncommitted change to a tracked file, as the
  record's commit line says). Times, from `/usr/bin/time -v` around each make
  target: `make netlist layout` 9.1 s wall, 9.0 CPU-s; `make crossings` 293 s
  wall (the script's own wall print 283 s; the rest is its netlist and layout
  prerequisites), 833 CPU-s (815.4 user, 17.9 system), 3 runs at a time.
- `make crossings` runs `scripts/crossings.tcl`: for each crossing and block,
  `signoff sim crossings/volbiq-crossings.toml BENCH --corner C --samples 0 -j 1`
  in its own folder under build/crossings/runs/; `integ` and `ringing` once a
  ratio (`--at ratio=0`, `--at ratio=1`), `ringing` with `--at fclk=1e6`
  only; `bias`, `mode` and `clkgen` have no ratio. 28 runs. The script checks
  that every run printed its figures and a met or missed verdict for each of
  its rows at its ratio, and fails if not; the limits are judged by signoff
  alone.
- crossings/volbiq-crossings.toml includes signoff/volbiq.toml whole (cells,
  layouts, [spice], benches, and the locked limits through it) and adds only
  the four [[corner]] entries below. It stays outside signoff/, so CI does not
  run it.
- Netlists: every leaf **extracted** (capacitance only), as signoff/volbiq.toml
  gives them: sccore, tgate, clkgen, bias and modedet as signoff extracts them,
  the op-amp as Magic extracts it with its parallel fingers merged
  (scripts/extract.tcl). No run's verdict line says "on the schematic", and
  signoff sim's last line names no leaf run on its schematic. The wires
  between the blocks are still the floorplan's estimated loads
  (spice/wires.spice): the macro is not drawn.
- The tables below are written from that run's record,
  build/crossings/record.txt (build output, not committed): 28 runs, 28 with
  their figures, 0 failed, 0 rows missed. A run's wall time: `ringing` 69-99 s
  at ratio low (250 cycles), 37-50 s at ratio high (128 cycles); `integ`
  24-30 s; `clkgen` 20-24 s; `bias` 4-5 s; `mode` 2 s.

| crossing | process | supply | temperature | res, cap |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -20 C | high (as ss_cold) |
| ff_hot_lv | ff | 1.62 V | 85 C | low (as ff_hot) |
| ss_cold_reslow | ss | 1.62 V | -20 C | low |
| ff_hot_reshigh | ff | 1.98 V | 85 C | high |

## Figures at the crossings

Every value below met its row; no block stopped working. Each cell holds the
bench's figures in the order it prints them. Ratio low's rows are judged on
the `--at ratio=0` run, ratio high's (`_r2`) on the `--at ratio=1` run.

| block (bench) | ratio | row, limit | figures | ss_cold_hv | ff_hot_lv | ss_cold_reslow | ff_hot_reshigh |
|---|---|---|---|---|---|---|---|
| opamp (integ) | low | settling, <= 350 ns | A / B | 329.9 / 307.0 met | 177.7 / 139.3 met | 170.4 / 162.3 met | 278.6 / 267.5 met |
| opamp (integ) | high | settling_r2, <= 350 ns | A / B | 315.1 / 243.1 met | 156.7 / 145.3 met | 177.6 / 119.4 met | 292.0 / 250.7 met |
| opamp (integ) | low | phase_margin, >= 60 deg | A transfer / A hold / B transfer / B hold | 75.18 / 76.56 / 76.78 / 74.60 met | 64.94 / 65.10 / 66.30 / 63.10 met | 71.53 / 71.34 / 72.83 / 69.68 met | 69.88 / 70.94 / 71.49 / 68.82 met |
| opamp (integ) | high | phase_margin_r2, >= 60 deg | A transfer / A hold / B transfer / B hold | 78.02 / 79.93 / 80.49 / 76.32 met | 68.96 / 68.48 / 71.18 / 64.88 met | 76.63 / 74.51 / 78.71 / 72.08 met | 72.94 / 74.43 / 75.51 / 70.49 met |
| bias (bias) | none | startup, <= 20 us | supply ramp / pd release | 8.370 / 0.469 met | 9.070 / 0.443 met | 9.330 / 0.440 met | 8.010 / 0.466 met |
| modedet (mode) | none | mode_low, 10-40 % of vdd | up / down | 26.47 / 26.02 met | 23.65 / 23.03 met | 28.77 / 27.50 met | 22.01 / 21.69 met |
| modedet (mode) | none | mode_high, 60-90 % of vdd | up / down | 68.26 / 68.10 met | 83.36 / 83.20 met | 64.64 / 64.25 met | 84.43 / 84.35 met |
| clkgen, tgate (clkgen) | none | clock_nonoverlap (project row), >= 2.6 ns | p1 off to p2 on / p2 off to p1 on | 9.815 / 9.816 met | 14.043 / 14.043 met | 18.449 / 18.449 met | 9.166 / 9.167 met |
| clkgen, tgate (clkgen) | none | clock_lead (project row), >= 2.6 ns | phase 1 / phase 2 | 4.958 / 4.958 met | 7.073 / 7.072 met | 8.830 / 8.828 met | 4.666 / 4.665 met |
| whole filter (ringing, fclk 1 MHz) | low | f0, +-1 % | f0 error | -0.6388 % met | -0.5705 % met | -0.5679 % met | -0.6413 % met |
| whole filter (ringing, fclk 1 MHz) | high | f0_r2, +-1 % | f0 error | -0.2900 % met | -0.2364 % met | -0.2342 % met | -0.2917 % met |
| whole filter (ringing, fclk 1 MHz) | low | ringing_fit (project row), <= 1 uV | fit residual (rows set aside) | 0.0328 (0) met | 0.1574 (0) met | 0.1398 (0) met | 0.0266 (0) met |
| whole filter (ringing, fclk 1 MHz) | high | ringing_fit_r2 (project row), <= 1 uV | fit residual (rows set aside) | 0.0314 (0) met | 0.1929 (0) met | 0.1041 (0) met | 0.0255 (0) met |
| whole filter (ringing, fclk 1 MHz) | low / high | none (pole Q, printed) | pole Q | 4.576 / 4.555 | 5.190 / 5.151 | 5.196 / 5.154 | 4.574 / 4.553 |

## Against the sign-off corners, same commit

For comparison only (not part of `make crossings`): the same benches at tt,
ss_cold and ff_hot on the same commit, tree and netlists, one run at a time:
`signoff sim crossings/volbiq-crossings.toml bias mode clkgen --corner
tt,ss_cold,ff_hot --samples 0 -j 1` (70 s wall, 70 CPU-s), `integ` with
`--at ratio=0,1` (142 s, 142 CPU-s) and `ringing` with `--at fclk=1e6 --at
ratio=0,1` (351 s, 350 CPU-s); outputs under build/compare/ (not committed).
The tt figures of f0 at 1 MHz equal those of the README's clean-clone CI run
(-0.6020 %).

| figure | ratio | tt | ss_cold | ff_hot | nearest a limit at a crossing |
|---|---|---|---|---|---|
| settling A / B (ns) | low | 218.1 / 207.7 | 340.0 / 317.2 | 170.8 / 134.1 | 329.9 (ss_cold_hv, A) |
| settling A / B (ns) | high | 227.7 / 199.2 | 326.6 / 272.4 | 149.9 / 138.9 | 315.1 (ss_cold_hv, A) |
| phase margin, least (deg) | low | 68.58 | 74.13 | 63.25 | 63.10 (ff_hot_lv, B hold) |
| phase margin, least (deg) | high | 70.34 | 76.34 | 64.93 | 64.88 (ff_hot_lv, B hold) |
| startup ramp / release (us) | none | 8.430 / 0.466 | 8.970 / 0.522 | 8.270 / 0.405 | 9.330 (ss_cold_reslow, ramp) |
| mode_low up / down (%) | none | 25.32 / 24.79 | 28.77 / 27.50 | 22.01 / 21.69 | 28.77 (ss_cold_reslow, up), 21.69 (ff_hot_reshigh, down) |
| mode_high up / down (%) | none | 74.63 / 74.46 | 64.64 / 64.25 | 84.43 / 84.35 | 64.25 (ss_cold_reslow, down), 84.43 (ff_hot_reshigh, up) |
| clock_nonoverlap, least (ns) | none | 11.981 | 18.449 | 9.166 | 9.166 (ff_hot_reshigh) |
| clock_lead, least (ns) | none | 6.046 | 8.828 | 4.665 | 4.665 (ff_hot_reshigh) |
| f0 at 1 MHz (%) | low | -0.6020 | -0.6401 | -0.5694 | -0.6413 (ff_hot_reshigh) |
| f0 at 1 MHz (%) | high | -0.2612 | -0.2905 | -0.2358 | -0.2917 (ff_hot_reshigh) |
| ringing_fit (uV) | low | 0.0284 | 0.1066 | 0.0309 | 0.1574 (ff_hot_lv) |
| ringing_fit (uV) | high | 0.0194 | 0.0715 | 0.0287 | 0.1929 (ff_hot_lv) |
| pole Q at 1 MHz (no row) | low / high | 4.870 / 4.840 | 4.575 / 4.554 | 5.192 / 5.153 | 4.553 (ff_hot_reshigh, high) to 5.196 (ss_cold_reslow, low) |

What the crossings show:
- Beyond the sign-off corners' worst, a crossing moves four figures, each
  slightly and each far from its limit: startup 9.330 us at ss_cold_reslow
  (and 9.070 us at ff_hot_lv) against 8.970 us at ss_cold (limit 20 us); the
  least phase margin 63.10 deg at ff_hot_lv against 63.25 deg at ff_hot at
  ratio low, 64.88 against 64.93 deg at ratio high (limit 60); f0 -0.6413 %
  and -0.2917 % at ff_hot_reshigh against -0.6401 % and -0.2905 % at ss_cold
  (limit -1 %); the ringing fit's residual 0.157 and 0.193 uV at ff_hot_lv
  against at most 0.107 uV at a sign-off corner (limit 1 uV). Every other
  figure's worst stays at a sign-off corner: settling's worst is ss_cold
  (340.0 ns at ratio low, 10.0 ns of margin), and ss_cold_hv, its nearest
  crossing, reads 329.9 ns.
- f0 and the pole Q follow the capacitor corner, not the transistors, at
  both ratios (cap high -0.639 / -0.641 % and Q 4.57 at ratio low, cap low
  -0.568 / -0.571 % and Q 5.19-5.20), as settling does (ss_cold_reslow
  170.4 ns, faster than tt; ff_hot_reshigh 278.6 ns, slower than tt).
- clkgen and modedet hold no resistor or capacitor of the kit (their
  extracted capacitance does not move with the passives corner), so at the
  two passives crossings they read the figures of ss_cold and ff_hot to the
  last digit; those two crossings test them nothing new. The bias, whose
  current is set by R1, does move (ss_cold_reslow 9.330 us, ss_cold 8.970).
- Nearest a limit at a crossing: the phase margin at ff_hot_lv, 3.1 deg
  above 60 deg, and settling at ss_cold_hv, 20 ns below 350 ns (ss_cold
  itself keeps 10.0 ns); the clock rows keep at least 2.07 ns (lead 4.665 ns
  against 2.6 ns).

### The ringing fit at ff_hot_lv

The earlier run on the schematic leaves (commit 331e7b5, below) missed
ringing_fit at ff_hot_lv: 1.179 uV rms against <= 1 uV, spread over the
whole record. On the final circuit (every leaf extracted, the trapezoidal
rule with xmu 0.3 and a step ceiling of a fiftieth of a clock, as signoff's
[spice] gives since then), the same row reads 0.1574 uV at ratio low and
0.1929 uV at ratio high, no sample set aside (fit_dropped 0) in either: met
at both ratios, with f0 -0.5705 % and -0.2364 %. The residuals at ff_hot_lv
and ss_cold_reslow (passives low) are the largest of all the runs here
(0.10-0.19 uV), against 0.02-0.11 uV elsewhere; why the passives-low
crossings leave more was not looked into. The pending row
`crossing_ringing_fit_ff_hot_lv` was removed on this run.

## The clkgen bench's time step

The clkgen deck now times its edges in a run of 1.3 clock periods at a 50 ps
step ceiling (design review E2; the deck's header holds its half-ceiling
check), where the earlier runs below used the 1 ns ceiling of its currents'
run. Their lead figures (2.795 ns at ff_hot and ff_hot_reshigh, pessimistic
at that ceiling, as the note of the first run found with a 0.1 ns ceiling)
are not comparable with the 4.665 ns above, which also carries the clock
generator's extracted wiring.

## Earlier runs (superseded)

Two earlier `make crossings` runs, one ratio only, sccore extracted and the
other leaves on their schematics, gear integration for the whole filter:
commit 16a96ae (20 runs, none missed) and commit 331e7b5 (after the op-amp's
power-down header and the project rows ringing_fit: 35 of 36 verdicts met,
ringing_fit 1.179 uV at ff_hot_lv missed). Their figures are in this page's
history; the worst of them were settling 314.9 ns (ss_cold_hv), phase margin
63.17 deg (ff_hot_lv), startup 9.37 us (ss_cold_reslow), clock_lead 2.795 ns
(ff_hot_reshigh, 1 ns ceiling) and f0 -0.639 % (ff_hot_reshigh). Since
then (the second ratio's branches and switches, every leaf drawn and
extracted, the whole filter's new integration rule) settling at ss_cold_hv
moved from 314.9 to 329.9 ns at ratio low; at each crossing f0 moved by at
most 0.006 % and the least phase margin by at most 0.4 deg.
