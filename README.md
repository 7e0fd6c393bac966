# Volbiq

Volbiq is a clock-tracking switched-capacitor band-pass biquad on SKY130, for
the receive channel of a wearable bioimpedance chip. Its centre frequency is
f0 = fclk/50.27 (fclk/16π), so it follows the injected carrier from 1 to 20 kHz
as the clock runs from 50 kHz to 1 MHz, and with the `ratio` pin high
f0 = fclk/25.13 (fclk/8π), 2 to 40 kHz over the same clock; its Q of 5 is set by a 4-bit trim of
the damping capacitor, and the tester reads it through the output pin in test
mode. Supply 1.62-1.98 V, -20 to 85 C.

The filter is a two-integrator (LDI) loop of stray-insensitive four-switch
branches: integrator A (band-pass, bp) is delay-free and inverting on every
branch (input, loop feedback from lp, damping from bp); integrator B
(low-pass, lp) is delayed and non-inverting. f0 rests on ratios of identical
MIM units (CI = 64, Cl = 8, Cin = 2 units of 8 x 8 um), Q = Cl/Cd on sixteenth
units (18 fixed + trim code). At ratio high a second set of branch
capacitors (Cin2, Cl1b, Cl2b, Cd2) joins in parallel with the first, so k =
Cl/CI doubles with CI unchanged (section "The second clock ratio").

```
                +----------------------- sccore ------------------------+
 in --Cin 2u-->(vg1)--[opamp A]--> bp --Cl1 8u-->(vg2)--[opamp B]--> lp   |
      Cl2 8u from lp, Cd (18+code)/16 u from bp; CI1, CI2 64u each        |
                +--------------------------------------------------------+
 bp, lp --> output mux (2 tgates) --> out (1 pF next stage; high-Z in power-down)
 clk  --> clkgen  --> p1 p2, early p1e p2e, complements --> sccore switches
 mode --> modedet --> pd, bpsel, lpsel  (high: operate, mid: test = lp out, low: power-down)
 ratio --> sccore (Cin2, Cl1b, Cl2b, Cd2 joined, or held at agnd) and each op-amp's sink leg
 bias (beta multiplier, res_high_po, start-up) --> ib1, ib2 --> op-amps
```

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit
c5c3d21 with shared/ beside it, as CI runs it (CI=true, an empty HOME):
`signoff run` on each configuration: signoff/volbiq.toml, every bench at tt,
ss_cold (ss, 1.62 V, -20 C, res/cap high) and ff_hot (ff, 1.98 V, 85 C,
res/cap low), with the mismatch samples the specification names, at both
clock ratios where a row names one; each drawn leaf's own configuration; and
the macro's (section "The macro"). Every leaf is **extracted** from its
flattened cell (capacitance only): sccore, clkgen, bias, modedet and the
output mux's gates as signoff extracts them, the op-amp as Magic extracts it
with its parallel fingers merged (scripts/extract.tcl); the wires between
blocks are the drawn macro's, each lumped to vss (spice/wires.spice). The
model's figures are the **model**'s, with parameters from that run's block
simulations. Verdicts: **SIGNOFF PASS** on all eight configurations:
signoff/volbiq.toml (48 of 48 items, 3 of 3 planted faults caught),
volbiq_macro.toml, sccore.toml, opamp.toml, tgate.toml, clkgen.toml,
bias.toml and modedet.toml. The last column gives the worst figure of the
previous run with recorded figures, the clean-clone run of 3b1c82a (the
op-amp without its class-AB sink; `integ` on kit MIMs and switches standing
in for the array), so that what issue 22's changes moved can be read. The datasheet
(docs/datasheet.md) gives the same figures with the pins, modes and the
trim procedure.

| row (bench) | limit | tt | worst over corners (where) | worst at 3b1c82a |
|---|---|---|---|---|
| f0 (ringing), 50 kHz / 1 MHz; f0 is the natural frequency of the pole pair fitted to the ringing, fclk |ln p| / 2π (the band-pass centre), not the ringing's own frequency, which is lower by the damping. | +-1.0 % | -0.6045 / -0.6018 % | -0.643 % (ss_cold, 50 kHz) | -0.643 % |
| f0_mismatch (ringing, 6 samples, both clocks) | +-1.0 % |  | -0.619 % (sample 6, 50 kHz); spread -0.619 to -0.592 % | -0.619 % |
| q_trimmed (trim), 50 kHz / 1 MHz | 4.75-5.25 | 5.032 / 5.033 (code 7) | 4.923 (ss_cold, code 6); ff_hot 4.971 (code 9) | 4.923 |
| q_trimmed_mismatch (trim, 6 samples) | 4.75-5.25 |  | 5.028-5.034 | 5.028-5.034 |
| q_untrimmed (trim, code 8, stretch, reported) | none | 4.841 | 4.548 (ss_cold) to 5.163 (ff_hot) | 4.547 to 5.163 |
| trim_code_nominal (trim) | 6-10 | 7 | tt only | 7 |
| settling (integ: a 0.5 V step centred on agnd, falling and rising, both op-amps on the extracted array), A / B, the slower step of each | <= 350 ns | 192.3 / 176.1 ns | 290.4 ns (ss_cold, B rising) | 340.2 ns |
| phase_margin (integ), four loops in operate and in test | >= 60 deg | 71.16-74.80 deg | 65.55 deg (ff_hot) | 63.17 deg |
| thd (thd, 1.62 V, 0.85 Vpp), 50 kHz / 1 MHz | <= -46 dB | -98.9 / -96.8 dB | -88.5 dB (ff_hot, 1 MHz) | -87.3 dB |
| thd_swing (thd, 1.62 V), 50 kHz / 1 MHz | >= 0.8 Vpp | 0.8535 / 0.8536 Vpp | 0.8526 Vpp (ss_cold, 50 kHz) | 0.8526 Vpp |
| noise (noise, 85 C, estimate) | <= 150 uV rms | 120.5 uV | 131.7 uV (ff_hot) | 134.2 uV |
| mode_low (mode), up / down | 10-40 % | 25.3 / 24.8 % | 21.7 % (ff_hot) to 28.8 % (ss_cold) | 21.7 to 28.8 % |
| mode_high (mode), up / down | 60-90 % | 74.6 / 74.5 % | 64.3 % (ss_cold) to 84.4 % (ff_hot) | 64.3 to 84.4 % |
| mode_low / mode_high mismatch (30 samples) | as above |  | 24.6-25.7 % / 74.1-74.9 % | 24.6-25.7 % / 74.1-74.9 % |
| supply_current (supply, tt only) | <= 450 uA | 403.4 uA | tt only | 403.2 uA |
| powerdown_current (powerdown, 85 C, stretch) | < 100 nA | 13.1 nA | 82.3 nA (ff_hot) | 82.3 nA |
| function_tt (bandpass, gain at fclk/50, from power-down) | 1.0-2.6 dB | 1.594 dB | tt only | 1.592 dB |
| function (bandpass, rejection at 4 fclk/50) | >= 20 dB | 25.06 dB | 24.54 dB (ss_cold) | 24.53 dB |
| startup (bias), ramp / pd release | <= 20 us | 8.43 / 0.47 us | 8.97 us (ss_cold, ramp) | 8.97 us |
| model_q (model: tester's Q against the transistors', code 8, 1 MHz) | <= 3 % | 0.685 % | 0.824 % (ff_hot) | 0.814 % |
| model_thd (model, full swing, stretch) | <= -60 dB | -95.1 dB | -88.0 dB (ff_hot) | -88.0 dB |
| logic_bench, logic_reset (logic, Icarus) | 0 / 0 | 0 / 0 | no corner | 0 / 0 |
| flow_violations (flow, trim register, routed) | 0 | 0 | slow and fast libraries | 0 |
| flow_slack (flow, 5 % derate) | >= 0 ns | 0.072 ns worst (fast, hold) | slow and fast libraries | 0.072 ns |
| clock_nonoverlap (clkgen, project row) | >= 2.6 ns | 11.98 ns | 9.17 ns (ff_hot) | 9.17 ns |
| clock_lead (clkgen, project row) | >= 2.6 ns | 6.05 ns | 4.67 ns (ff_hot) | 4.67 ns |
| ringing_fit, ringing_fit_mismatch (project rows) | <= 1 uV rms | 0.007 / 0.027 uV (50 kHz / 1 MHz) | 0.040 uV (ff_hot, 50 kHz) | 0.044 uV |
| trim_fit, trim_fit_mismatch (project rows) | <= 10 uV rms | 0.084 uV | 0.748 uV (ff_hot) | 0.751 uV |
| thd_rest (project row) | <= -90 dB | -131.4 / -128.2 dB | -104.8 dB (ff_hot, 1 MHz) | -104.6 dB |
| trim_procedure, trim_procedure_fit (project rows, tt) | <= 0.2 % / <= 10 uV | 0.0022 %, 0.084 uV | tt only | 0.0015 % |
| ratios (sccore.toml, ratio low) | <= 0.2 % | 0.027 % | 0.031 % (ff_hot) | 0.031 % |
| opamp_pm (opamp.toml: A's transfer loop on the extracted core, ratio low) | >= 60 deg | 71.61 deg | 66.19 deg (ff_hot) | 63.80 deg |
| opamp_rz (opamp.toml: extracted Rz against one strip) | +-3 % | 0 % | 0 % at every corner | 0 % |

A step from agnd to agnd - 0.5 V, the end of the output range at 1.62 V,
settles within 350 ns as well: at ss_cold 243.6 ns (A) and 262.6 ns (B) at
ratio low, 277.7 and 307.5 ns at ratio high, and the step back to agnd and the
steps from agnd to agnd + 0.5 V and back at most 292.4 ns (328.2 ns at ratio
high; the `integ` deck with its steps moved, run by hand at tt, ss_cold and
ff_hot, **extracted**, commit 181aaad).

What moved against 3b1c82a (issue 22): `integ` now runs both op-amps on
sccore's extracted netlist as `biquad` wires it, with the drawn wire loads
and the output mux on the 1 pF pin, and steps each integrator both ways;
the op-amp gained a class-AB sink (Cb, one MIM unit from n1 to M7's gate
g7; Rb, res_high_po W 0.35 L 300, from the sink's bias line to g7; Rz L 3
from 4), quiescent currents unchanged. On the extracted array the op-amp
without the sink read 355.3 ns at ss_cold, over the limit
(docs/failures.md, "Integrator A's settling on the extracted array"); with
it the slowest step reads 290.4 ns (ratio high 326.0 ns) and the least
phase margin 65.55 deg (63.17 before). THD at ff_hot, 1 MHz reads -88.5
against -87.3 dB, the noise at ff_hot 131.7 against 134.2 uV (140.5
against 142.9 at ratio high), the THD record's rest at ratio high, ff_hot,
1 MHz -127.0 against -97.7 dB; trim_fit_r2_mismatch rose to 1.286 uV
(0.601 before, limit 10 uV; docs/failures.md, the same section). f0, Q,
the mode, bias, startup, supply and clock rows moved by less than their
last printed digit or a few of them.

What the drawn top moved (the run of 3b1c82a against b0c2353): the drawn wires load bp with
28.5 fF (19.8 estimated before), lp 30.6 (29.6), the virtual grounds 11.3 and
10.4 (6.4, 5.9), the clock lines 4.4-6.4 fF each (0.4-0.9), and the op-amp's
flat extraction adds 5.8 % to its wiring (docs/failures.md, "The macro
drawn"). Settling at ss_cold lost 1.4 ns (338.8 to 340.2 ns, 9.8 ns of margin
left), the least phase margin 0.12 deg (63.29 to 63.17 deg at ff_hot), THD
at ff_hot, 1 MHz 0.3 dB (-87.6 to -87.3 dB), and the THD record's rest at
ff_hot, 1 MHz reads -104.6 dB against -111.0 (-97.7 against -122.5 dB at
ratio high), still under its -90 dB bar; which wire moved it was not
separated. f0, Q, the mode, bias, startup, supply and clock rows moved by
less than their last printed digit or a few of them. The tester's readings
now run with a 10 ns step ceiling at 1 MHz (bench::tran_control): the
clean-clone run of c97d1a3, with the drawn wires and the 20 ns ceiling,
read trim_fit 127.4 uV at ss_cold from a state jump at a clock edge in the
code-5 reading (docs/failures.md, "A trim reading's state jump"); with the
10 ns ceiling the same bench at tt costs 211 CPU-s against 188 (`signoff sim
... trim --corner tt`, both on this tree). The records on the drawn leaves
need these settings: the [spice] comment of signoff/volbiq.toml and
bench::tran_control (the trapezoidal rule damped by xmu 0.3, reltol 3e-4, a
step ceiling of a fiftieth of a clock, 20 ns at 1 MHz and 10 ns for the
tester's readings, reltol 1e-3 below 100 kHz, and guard breakpoints before
each clock edge; docs/failures.md, "The second clock ratio"); since c5c3d21
ngspice's KLU solver runs them (section "CI time").

Rows at ratio high (`ratio` pin high, f0 = fclk/25.13; project rows of
signoff/volbiq.toml with the specification's limits, section "The second
clock ratio"), same run:

| row (bench) | limit | tt | worst over corners (where) | worst at 3b1c82a |
|---|---|---|---|---|
| f0_r2 (ringing, 128 cycles), 50 kHz / 1 MHz | +-1.0 % of fclk/25.13 | -0.2672 / -0.2614 % | -0.2985 % (ss_cold, 50 kHz); ff_hot -0.240 / -0.237 % | -0.2985 % |
| f0_r2_mismatch (ringing, 6 samples, both clocks) | +-1.0 % |  | -0.284 % (sample 5, 50 kHz) | -0.284 % |
| q_trimmed_r2 (trim: the code chosen at ratio low, held), 50 kHz / 1 MHz | 4.75-5.25 | 5.039 / 5.045 (code 7) | 4.940 (ss_cold, 50 kHz, code 6); ff_hot 4.974 / 4.979 (code 9) | 4.940 |
| q_trimmed_r2_mismatch (trim, 6 samples) | 4.75-5.25 |  | 5.034-5.051 | 5.034-5.046 |
| settling_r2 (integ: a 0.5 V step centred on agnd, falling and rising, in ratio high's transfer feedback, both op-amps on the extracted array), A / B, the slower step of each | <= 350 ns | 208.8 / 202.4 ns | 326.0 ns (ss_cold, B rising) | 326.8 ns |
| phase_margin_r2 (integ), four loops in operate and in test | >= 60 deg | 72.63-77.92 deg | 67.40 deg (ff_hot) | 64.85 deg |
| thd_r2 (thd, 1.62 V, 0.85 Vpp, fclk/25, four periods), 50 kHz / 1 MHz | <= -46 dB | -97.1 / -96.9 dB | -88.3 dB (ff_hot, 1 MHz) | -88.6 dB |
| thd_swing_r2 (thd, 1.62 V) | >= 0.8 Vpp | 0.853 / 0.854 Vpp | 0.852 Vpp (ss_cold, 50 kHz) | 0.852 Vpp |
| thd_rest_r2 (project row, the record's health) | <= -90 dB | -131.2 / -138.7 dB | -122.1 dB (ss_cold, 50 kHz) | -97.7 dB |
| noise_r2 (noise, 85 C, estimate) | <= 150 uV rms | 128.5 uV | 140.5 uV (ff_hot) | 142.9 uV |
| supply_current_r2 (supply, 1.8 V, 27 C, 1 MHz) | <= 450 uA | 440.4 uA | tt only | 440.4 uA |
| model_q_r2 (model against transistors, code 8, 1 MHz) | <= 3 % | 0.755 % | 0.847 % (ff_hot) | 0.819 % |
| ringing_fit_r2, ringing_fit_r2_mismatch (project rows) | <= 1 uV rms | 0.016 / 0.017 uV (50 kHz / 1 MHz) | 0.087 uV (ss_cold, 1 MHz) | 0.070 uV |
| trim_fit_r2, trim_fit_r2_mismatch (project rows) | <= 10 uV rms | 0.124 uV | 1.286 uV (sample 2); at the corners 0.610 uV (ss_cold) | 0.601 uV |
| ratios_r2 (sccore.toml: the ratios at ratio high) | <= 0.2 % | 0.063 % | 0.102 % (ss_cold) | 0.102 % |
| opamp_pm_high (opamp.toml: A's transfer loop at ratio high on the extracted core) | >= 60 deg | 73.60 deg | 68.47 deg (ff_hot) | 66.91 deg |

The extracted array (`ratios` bench): the extraction adds plate wiring to
each unit, so that the tester's Q at code 8 reads 4.84 at tt and the trim
picks code 7; ratios_r2 (Cl1+Cl1b over CI2, Cl2+Cl2b and Cin+Cin2 over CI1,
against the design's 16.125/64 and 4/64) 0.063-0.102 %.

The noise figure is an estimate (ngspice has no periodic noise analysis): at
85 C it is kT/C through the loop, the op-amps' noise frozen on the branch
capacitors through the loop, and op-amp A's direct output noise, summed in
power; at ff_hot 88.8, 59.8 and 76.7 uV at ratio low, 88.4, 76.4 and
78.0 uV at ratio high (the same run; A's direct noise is the larger of its
transfer and hold figures).

### CI time

The latest clean-clone run, of f0e8b89 (c5c3d21's circuits, benches and
settings; the commits between change documents and comments only), took
**1,940 s wall and 10,848 CPU-s**, over the budget of 30 minutes and
10,000 CPU-s, with SIGNOFF PASS on all eight configurations, unit tests
203 of 203, and every figure as in the run of c5c3d21 to its last digit.
The same decks ran 20-30 % longer (the ringing run at tt, 1 MHz 111 s
against 91; trim at tt 348 against 266 s; model at tt 177 against 134 s),
and one fixed deck run alone on the idle machine (the ringing deck at tt,
1 MHz, cut to 50 us, KLU) took 17.9 CPU-s before the run of c5c3d21 and
21.8, 26.2 and 23.5 CPU-s after the run of f0e8b89: the host ran that much
slower; no cause inside the project was found. The budget is listed as
missed in signoff/pending (`ci_budget`). On 2 cores the 10,848 CPU-s are
about 90 minutes, within CI's 120-minute stop.

The run before it, of c5c3d21 (the figures above), took **1,681 s
wall and 8,935 CPU-s** on this 8-core machine, SIGNOFF PASS on all eight
configurations, unit tests 203 of 203, within the budget of 30 minutes and
10,000 CPU-s: the leaves' configurations 105 s, signoff/volbiq.toml's spec
1,127 s and its faults 290 s, the macro's configuration 157 s. The run
before it, of 5b452d1 (the same circuits and benches with ngspice's default
solver, Sparse 1.3), took **1,991 s wall and 10,529 CPU-s**, over the
budget, every configuration passed with the same figures to their last
digit or two. ngspice's KLU solver (signoff/volbiq.toml [spice]; the noise
bench keeps Sparse, since ngspice runs no .noise with KLU) takes the same
time points and iterations in about 20 % less CPU time: the benches' runs,
each summed from its run folder's first to last file, took 2,518 s (trim,
9 runs), 2,451 s (ringing, 36), 812 s (thd, 12), 668 s (model, 6),
515 s (bandpass, 3), 383 s (trimproc, 1) and 151 s (integ, 6) against
2,972, 3,011, 849, 817, 574, 503 and 163 s with Sparse; the model_q fault's
runs 421 against 548 s. Since the run of b90634e (below, 8,778 CPU-s) the
tree gained the class-AB sink, `integ` on the extracted array (about 28 s a
run under load with Sparse, 24 runs with the model's and the fault's) and
the ringing bench's 20 us wait; the run of bd8915a, with behaviour as
b90634e's, read 9,469 CPU-s, so part of the 1,751 CPU-s between b90634e
and 5b452d1 is the machine's spread, not separated. On 2 cores the 8,935 CPU-s
are about 75-80 minutes, within CI's 120-minute stop.

The run of bd8915a (the layout helpers shared, the
tester's ceiling named once; behaviour unchanged), took **1,710 s wall and
9,469 CPU-s**, SIGNOFF PASS on all eight configurations, unit tests 203 of
203, within the budget. The run before it, of b90634e (the tree of 3b1c82a with this
README's and the datasheet's tables), took **1,595 s wall and 8,778 CPU-s**
on this 8-core machine, inside the budget of 30 minutes and 10,000 CPU-s,
SIGNOFF PASS on all eight configurations, every row figure as in the run of
3b1c82a (function and function_tt within 1e-8 dB); signoff/volbiq.toml's
spec took 1,167 s and its faults 234 s, the macro's configuration 153 s. On
2 cores its 8,778 CPU-s are about 75 minutes, within CI's 120-minute stop.

The clean-clone run of 3b1c82a (the figures of the tables' last column; issue 15: the drawn
macro and its configuration, the drawn wires in every whole-filter row, the
op-amp extracted flat, the tester's 10 ns ceiling) took **3,015 s wall and
15,704 CPU-s**, over the budget of 30 minutes and 10,000 CPU-s, with every
configuration passed. The same decks cost far more CPU time in it than
before: the `ringing` bench, which none of those changes touched but the
wire loads, summed 6,353 s of runs against 2,894 s in the clean-clone run of
c97d1a3 forty minutes earlier (the drawn wires and flat op-amp too, the
20 ns ceiling for the tester), `bandpass` 973 against 506, `thd` 1,421 against
776; the macro's own row, three runs at a time, 109 against 92 s; and a
ringing run alone of the macro at tt, 1 MHz took 92 CPU-s after it against
75 CPU-s two hours before. The machine ran slower during that run, by
about twice where all eight cores were busy; the cause was not found. The
run of c97d1a3 took **1,453 s wall and 8,522 CPU-s** (one row failed there,
trim_fit at ss_cold, which the 10 ns ceiling mended; docs/failures.md), and
the ceiling adds 12 % to the trim bench (211 against 188 CPU-s at tt, run
alone), about 300 CPU-s in all, so that the tree of 3b1c82a costs about
8,850 CPU-s and 25 minutes on the machine of that run, as the run of
b90634e then read (8,778 CPU-s, 26.6 minutes). The macro's configuration (signoff/volbiq_macro.toml:
DRC 20-26 s, LVS 6-8 s, extraction 6-8 s, LEF 2 s, the f0 rows 92-109 s for
three corners, the planted fault 7-8 s) adds about 140 s wall and 400 CPU-s.

| configuration | checks | wall in the run of c97d1a3 / 3b1c82a |
|---|---|---|
| signoff/volbiq.toml | spec (every row), faults | 1,066 + 193 s / 2,473 + 309 s |
| signoff/volbiq_macro.toml | drc, lvs, pex, lef, spec (f0_macro at three corners), faults | 134 / 160 s |
| signoff/sccore.toml, opamp.toml, clkgen.toml, bias.toml, modedet.toml, tgate.toml | drc, lvs, pex, spec, faults | 101 / 126 s together |

The run before it, of b0c2353 (the same circuit, benches and
settings as b771ea7, the benches' ngspice runs one after another instead of
at once), took **1,241 s wall and 7,737 CPU-s** (user + sys of its
children, printed by `.ci/run`) on this 8-core machine, against the budget
of 30 minutes and 10,000 CPU-s, with SIGNOFF PASS on all six and every item
as in the run of b771ea7 above but trim_fit at ff_hot (0.0484 against
0.0483 uV). On 2 cores the 7,737 CPU-s are about 65 minutes (less: a run
costs 1.57 times its CPU time alone with all 8 cores busy), within CI's
120-minute stop. The runs before it:

| clean-clone run | wall | CPU-s | what |
|---|---|---|---|
| e5f95a4 | 2,771 s | 18,960 | 4 ns ceiling at 1 MHz, xmu 0.45; four rows failed on numerical jumps |
| b771ea7 | 1,307 s | 9,378 | xmu 0.3, a fiftieth-of-a-clock ceiling, guard breakpoints, reltol 1e-3 below 100 kHz; the figures before issue 15 |
| f68b076 | 1,484 s | 10,660 | the same benches after the review's clean-up (no figure changed): over the budget |
| b0c2353 | 1,241 s | 7,737 | each bench's ngspice runs one after another |
| 6251cd5 (previous landing, one ratio) | 1,171 s | 6,174 | |

The run of f68b076 went over because benches started their ngspice runs at
once (trim up to 7, the model bench 5) beside signoff's own 8 at a time: the
load average stood at 17-19 on 8 cores, and a run costs far more CPU time
on a crowded machine (a 76-cycle copy of the ringing deck at tt, 1 MHz,
mismatch sample 4, extracted, with b771ea7's settings: 19.1 CPU-s alone, 22
with 4 at once, 26 with 6, 29-32 with 8, 46 with 16). Since b0c2353
bench::ngspice_runs runs a bench's decks one after another.

Whole-filter cycles and the summed wall time of each bench's runs in the run
of b0c2353 (each run's own start and end; one ngspice at a time in each, so
about its CPU time):

| bench | runs | whole-filter cycles | summed wall (s) |
|---|---|---|---|
| ringing | 36 (3 corners and 6 samples, 2 clocks, 2 ratios) | 7,020 (256 a run at ratio low, 134 at high) | 2,570 |
| trim | 9 (3 corners, 6 samples), 5-7 readings of 81 cycles and 4 of 42 at ratio high each | 5,481 | 2,284 |
| thd | 12 (3 corners, 2 clocks, 2 ratios) | 2,250 (250 and 125) | 784 |
| model | 6 (3 corners, 2 ratios) | 738, and 12 integ runs | 498 |
| bandpass | 3 | 1,800 | 475 |
| trimproc | 1 (tt) | 762 (and two 81-cycle readings) | 346 |
| integ, clkgen, flow, supply, mode, powerdown, logic, noise, bias | 58 | 2 supply runs | 380 |

The budget of review B4 against this: ratio high's rows added 2,412
ringing cycles, 1,512 trim cycles, 750 THD cycles and 252 model cycles
(4,926 of about 18,050), sized by its 40-cycle envelope. What paid for them:
the trapezoidal rule damped by xmu 0.3 with a ceiling of a fiftieth of a
clock and guard breakpoints (0.25 CPU-s a cycle alone at 1 MHz, tt, against
about 0.8 at 4 ns and xmu 0.45), reltol 1e-3 below 100 kHz (29 % less a
50 kHz cycle), and no more ngspice runs at once than cores. No row, sample
count, specified cycle count or limit was changed.

Design notes against the plan's budgets: the op-amps carry a 60 uA tail and a
125 uA output stage, with a 6 pF output shunt, to meet the noise row (the
plan's 30/100 uA missed it); the filter draws 403 uA at tt against the 450 uA
limit (the plan's budget was 300 uA), 440 uA at ratio high (each op-amp's
20 uA sink leg, section "The second clock ratio"). The high inverter of the
mode detector uses an lvt PMOS (a regular one could not trip above 50% of
vdd). The core's switches are 5/10 um lvt pairs (1.6 kOhm at ss_cold,
mid-supply). Power-down leaves the op-amp outputs where their leakage puts
them (near vss at tt and ff_hot; at ss_cold the leakage is too small to fix
a level), so the filter rings out after release: the wake-up to 1 % of the
final tone is 404-441 cycles at 1 MHz and 290-417 at 50 kHz at ratio low,
208-218 and 146-211 at ratio high (`make wakeup` at 98df18a, every leaf
extracted, the wires between blocks as drawn in the macro, from the
simulator's power-down state; "Wake-up time after power-down"; review L5);
the trim procedure waits 600 cycles and the `bandpass` bench 550.

## The second clock ratio

The pin `ratio` (on `volbiq`, `biquad` and `sccore`; CMOS, set like the trim
pins, and it may change in operation: below) chooses f0 = fclk/50.27 (low) or fclk/25.13 (high), so the same
50 kHz-1 MHz clock covers carriers from 1 to 20 kHz or from 2 to 40 kHz
(architecture section 10). At ratio high, k = Cl/CI doubles: a second set of
branch capacitors is joined in parallel with Cin, Cl2, Cl1 and Cd (Cin2 2 Cu,
Cl2b and Cl1b 8 Cu + 2/16 Cu, Cd2 19 + code sixteenth units on the same trim
bits), and CI stays 64 units, so the loop's kT/C noise does not double
(review B1). Each added capacitor joins its branch's plate nodes through two
static series switches; at ratio low two small switches hold both its plates
at agnd, so no idle capacitor hangs on an op-amp output or a virtual ground
(review B2). The added capacitors share their branch's four clocked switches:
the clock lines' load and the phasing are ratio low's. Q = Cl/Cd and the gain
Cin/Cd are the same at both ratios, so the code chosen at ratio low serves
ratio high: there is no second trim.

**Centring** (scripts/gen_sccore.tcl's header; the loop
(1 + kd) z^2 - (2 + kd - k^2) z + 1, f0 = fclk |ln p| / 2 pi). The sampled-data
offset doubles with k: at k = 1/4 the ideal loop sits 0.89 % (code 6) to
1.03 % (code 9) below fclk/25.13, against 0.52-0.59 % below fclk/50.27 at
k = 1/8. Two sixteenth units on each added loop capacitor (k = 16.125/64,
+0.78 %) and one more fixed unit in the added damping array (so that Q does
not rise with k) put it 0.14 % (code 6) to 0.28 % (code 9) below, 0.229 % at
code 8. Measured at code 8 (`ringing`, the clean-clone CI run of b771ea7,
extracted): -0.267 % at 50 kHz and -0.261 % at 1 MHz at tt,
-0.236 to -0.299 % over the corners and -0.250 to -0.288 % over the mismatch
samples: at tt 0.03-0.04 % below the ideal loop's -0.229 %, at the
corners 0.01-0.07 % below. The same
arithmetic reads -0.562 % at ratio low against -0.602 / -0.605 % measured at
tt: at both ratios the filter sits about 0.04 % below its ideal loop at tt,
the rest is the
circuit's (parasitics and finite gain, not separated).

**Settling at ratio high** (review B3). The transfer feedback factor falls
from about 0.85 to 0.73 and Cl1b and Cd2 load bp. The first cut settled in
377.4 ns at ss_cold (integrator A, extracted op-amp, `integ` at commit
c401f23; limit 350 ns): a slower
falling slew (3.63 against 4.26 V/us) and a 48 mV overshoot at its end that
took 193 ns to recover at the lower loop bandwidth (3.9 against 4.4 MHz). The
time was won on slew, not by a static bandwidth rise: the ratio pin switches
a sink leg into each op-amp's output stage (M15, 4 units of the mirror,
20 uA at tt, behind the switch M16), which is off at ratio low, so the leg costs ratio
low nothing (ratio low moved only by the added branches' hold switches,
below). The budget at ss_cold,
integrator A (`integ` at ratio 0 and 1, the clean-clone CI run of b771ea7: the extracted op-amp, the branches as
the deck's own MIMs and switches; slew until the virtual
ground is first within 60 mV of agnd, linear from there to the last exit
from the 0.1 % band):

| integrator A, ss_cold | ratio low | ratio high, first cut (no sink leg, c401f23) | ratio high |
|---|---|---|---|
| settling to 0.1 % of a 0.5 V step centred on agnd | 338.8 ns | 377.4 ns | 325.7 ns |
| slew part | 178.7 ns | falling slew 3.63 V/us (4.26 at ratio low) | 160.0 ns |
| linear part | 160.1 ns | 193 ns to recover a 48 mV overshoot at 3.9 MHz loop bandwidth | 165.7 ns |

Integrator B at ss_cold: 316.8 ns at ratio low, 272.2 ns at ratio high.
The sink legs cost 37 uA of supply at ratio high (440.3 uA at tt, 1.8 V,
1 MHz, against 403.1 at ratio low; limit 450 uA). Ratio low's settling moved
from 337.1 to 338.8 ns with the added branches' hold switches on its
nodes, and its phase margin at ff_hot from 63.32 to 63.29 deg.

Those figures are of the deck's stand-in branches and the class-A sink.
Since issue 22 `integ` runs both op-amps on the extracted array and each
op-amp has its class-AB sink (section "Results"): A's falling step at
ss_cold reads 247.9 ns at ratio low (146.9 ns slew, 101.0 ns linear) and
279.2 ns at ratio high (144.3, 134.9 ns); the slowest step is B's rising
one, 290.4 and 326.0 ns (the clean-clone CI run of c5c3d21).

**Rows at ratio high.** Project rows in signoff/volbiq.toml with the
specification's limits (the locked rows stay at ratio low); each bench takes
the ratio from the row's `at` (SIGNOFF_RATIO for the command benches,
`.param ratio` for the decks). Ratio high's records are sized by its
envelope's time constant, 40 cycles, half of ratio low's (review B4):
ringing 128 cycles, trim readings 41 (5 dropped), THD four periods of
fclk/25 after one settling period. Their figures are in section "Results"
(the second table).

**Changing the ratio in operation** (`make ratiochange`, outside CI,
benches/ratiochange.tcl at commit 98df18a, every leaf extracted, 1 MHz, code 8, a 0.1 V tone at the
new centre, the pin's 2 ns edge at the start of a p1): the time until bp's
tone stays within 1 % of its new steady amplitude.

| corner | to ratio high | to ratio low |
|---|---|---|
| tt | 188 cycles (188 us) | 362 cycles (362 us) |
| ss_cold | 177 cycles | 340 cycles |
| ff_hot | 194 cycles | 373 cycles |

These are 4.6 of the new ratio's envelope time constants (40 and 80 cycles):
the loop's own settling, with nothing slower behind it (the last 50 or 100
cycles of each record moved by 0.02-0.06 %). The pin may change in
operation; allow 200 cycles after a change to ratio high and 400 after a
change to ratio low. A change at another point of the clock than the start
of p1 was not run.

## The drawn leaves

Every leaf is drawn by a short Magic Tcl script in `layout/` (`make layout`,
or `make layout LAYOUT_CELLS=CELL`), with the kit's device generators and the
script's own straight wires, and signed off alone by `signoff/CELL.toml`
(kind analog, the three corners: DRC in KLayout's deck and Magic's, LVS
against the xschem netlist, capacitance extraction, one row on the block,
one planted layout fault). In `signoff/volbiq.toml` each leaf has its
`layout` key, so every whole-filter bench simulates the extracted leaves
(capacitance only); the schematics' estimated wire loads are gone, and the
wires between blocks are the drawn macro's (section "The macro"). The pictures
are generated from the built GDS by `$PYTHON_EXE scripts/layout_png.py GDS
PNG` and committed with their generator.

| leaf | drawn as | size (um) | area (um^2) | row on the block alone | planted fault (caught by) |
|---|---|---|---|---|---|
| sccore | two common-centroid groups (A: CI1 64, Cl2 8, Cin 2, and for ratio high Cin2 2, Cl2b 8 units; B: CI2 64, Cl1 8, Cl1b 8) split by agnd dummies; the sixteenth units in one ringed array: the first damping array (18 + trim), the two loop capacitors' two sixteenths each, the second damping array (19 + trim) as its mirror image; the clocked switches, the ratio's series and hold switches and the trim inverters in one row below | 383.0 x 197.7 | 75,719 | `ratios`, `ratios_r2` (<= 0.2 %) | one CI2 unit's top plate onto vg1 (LVS) |
| opamp | rows of generator fingers: input pair and PMOS mirror each interdigitated about one centre (ABBA) with dummies and a guard ring, the NMOS mirror devices from one unit on one row with dummies, M7's gates (the class-AB sink's g7) on their own track; Rz one straight res_high_po strip W 1.41 L 3 between dummy strips; Rf folded (ten L 20 pieces) with a dummy strip each side; Cc, Co, Cf as MIM units beside the devices, not over the input pair; above Cf the sink's Cb (one unit) and Rb (fifteen W 0.35 L 20 pieces, folded), joined to g7 and n1 by two metal4 risers | 196.9 x 121.6 | 23,942 | `opamp_pm` (A's loop in its transfer feedback on the extracted core, >= 60 deg), `opamp_rz` (extracted Rz against one schematic strip, +-3 %) | Rz folded in three pieces (`opamp_rz`: LVS matches, Rz +57.7 %) |
| clkgen | two mirrored gate rows in one nwell, the eight phase lines leaving on one side, matched | 58.1 x 23.75 | 1,380 | `clock_nonoverlap` (>= 2.6 ns) | p and pb lines given each other's driver (LVS) |
| bias | PMOS mirror interdigitated A B C D D C B A, NMOS mirror with MN1 at the centre, dummies at the row ends; R1 one straight res_high_po strip between dummy strips; start-up and pd devices beside | 70.2 x 35.8 | 2,514 | `startup` (<= 20 us) | MP3's finger on ib2 (LVS) |
| modedet | PMOS row over NMOS row, one metal3 bus a net; mode in on the left, pd and the four selects out on the right | 37.1 x 33.4 | 1,240 | `mode_low`, `mode_high` (10-40 %, 60-90 % of vdd) | MNL2's source on the node between MNL1 and MNL2 (LVS) |
| tgate | the output mux's gate: NMOS W 5 / L 0.15 over PMOS W 10 / L 0.35 (two fingers of 5), the rails the whole width so that two abut, the second mirrored | 3.2 x 15.55 | 49.76 | `tgate_ron` (<= 2000 Ohm at mid-supply) | en and enb exchanged (LVS) |

Extracted against schematic, the resistors above all: the op-amp's Rz
(one strip, L 3) reads 0 % from one schematic strip at every corner
(`opamp_rz`, the clean-clone CI run of c5c3d21); the class-AB sink's Rb,
folded in fifteen pieces, reads 313 kOhm extracted against 299 kOhm on the
schematic at tt (+4.5 %, the pieces' heads; an operating-point run by hand
on the tree of 181aaad): it carries no DC current and sets only g7's
recovery, about 2.1 us; the bias current, set by the bias's R1 (one strip),
reads 5.114 / 3.640 / 7.676 uA extracted against 5.119 / 3.643 / 7.686 uA
on the schematic at tt / ss_cold / ff_hot (`signoff sim signoff/bias.toml
bias_alone --corner C` with and without `--schematic`, tree of c9739d4).
The op-amp's Rf, folded in ten pieces, carries no DC current (it filters
the mirror's gate with Cf); its head resistances (about 4 %, design review
B5) were not checked by a run. The areas above are signoff's `area_um2`
figures of the clean-clone CI run of c5c3d21. The drawing helpers that every script uses
(boxes, contacts, via1, port labels) are in `scripts/magic_draw.tcl`.

![sccore, the drawn array](docs/sccore-layout.png)
![opamp](docs/opamp-layout.png)
![clkgen](docs/clkgen-layout.png)
![bias](docs/bias-layout.png)
![modedet](docs/modedet-layout.png)
![tgate](docs/tgate-layout.png)

## The macro

`layout/volbiq.tcl` draws the whole filter as one macro (architecture section
13): the six drawn leaves placed as subcells, the output mux's two gates
abutted, the four agnd MIMs (25 x 25 um, one metal3 bottom plate), and every
wire between blocks as a line of the script, straight metal along the
channels (no router, no generator library). `make layout` runs it after the
leaves and writes build/layout/volbiq.mag, .gds and .lef. The placement and
each route are in docs/macro-plan.md.

![volbiq, the macro](docs/volbiq-layout.png)

**Outline 581.0 x 344.2 um, 0.200 mm2** (signoff's `volbiq.area_um2`
199,980), x -158..423, y -167..177.2 in sccore's frame; the LEF's origin is
the lower left corner (ORIGIN 158 167). sccore fills the top; under it, in
one row, opamp A (turned 180, its inn under vg1's strap), the clock generator
(turned 90, its phase stubs up under the core's clock lines), the mode
detector, the bias, the output mux and opamp B (mirrored top to bottom, its
inn under vg2's strap); the MIMs left of A. vdd and vss reach every block on
metal4 straps up the left and right sides and metal5 straps along the
bottom.

Pins, each labelled on metal at the boundary (in the macro's frame; add
158, 167 for the LEF's):

| pin | side | metal | position (um) | LEF use, direction |
|---|---|---|---|---|
| vdd | left | metal5 strap, 3 um | y -167..-164 | power, inout |
| vss | left | metal5 strap, 3 um | y -162..-159 | ground, inout |
| agnd | left | metal3, 0.6 um | y 35.9 | analog, inout |
| in | left | metal3, 0.6 um | y 34.7 | analog, input |
| trim0, trim1, trim2, trim3 | left | metal3, 0.4 um | y -12.2, -14.0, -15.8, -17.6 | signal, input |
| ratio | left | metal3, 0.4 um | y -19.4 | signal, input |
| clk | bottom | metal4, 0.4 um | x 120.0 | signal, input |
| mode | bottom | metal4, 0.4 um | x 165.5 | signal, input |
| out | bottom | metal4, 0.4 um | x 205.6 | analog, output |

The LEF (Magic's `lef write -hide`) obstructs the whole outline on metal1
to metal5 and cuts out only the pins (design review M4): **no routing over
the macro**, whose metal4 and metal5 carry the virtual grounds over the
array and down to the op-amps.

`signoff/volbiq_macro.toml` signs the macro off alone: DRC in KLayout's deck
and Magic's, LVS of the whole against build/netlist/volbiq.spice (written by
scripts/netlist.tcl: the leaves' netlists, spice/biquad.spice and
spice/volbiq.spice without their CW_* wire loads, which are no devices),
capacitance extraction (the project's own, scripts/extract.tcl: the cell
flattened, parallel fingers merged), the LEF check, and rows on the
extracted macro alone: f0 from the ringing at 1 MHz, ratio low, through
every drawn wire (the `ringing` bench with the argument `macro`: its decks
include only the corner's header and the macro's netlist, with the initial
state on nets labelled in the top cell; the [spice] options of
signoff/volbiq.toml, design review M1), and its fit's residual. The planted
fault `ib2_on_ib1` (tests/faults/macro_ib2_on_ib1.patch: ib2's drop lands on
the bias's ib1 line) is caught by LVS. The clean-clone CI run of c5c3d21
(`signoff run signoff/volbiq_macro.toml`, 157 s wall of the run's 1,681):
SIGNOFF PASS;

| row (bench) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f0_macro (ringing on the extracted macro, 1 MHz) | +-1.0 % | -0.6050 % | -0.6435 % | -0.5737 % |
| f0_macro_fit (its pole fit's rms residual) | <= 1 uV | 0.200 uV | 0.115 uV | 0.0252 uV |

### The wires between blocks as drawn

Each net between blocks, its capacitance in the macro's extraction less
what the leaves' own extractions hold on the pins it joins, beside the
estimate from its route in the floorplan redrawn from the final leaves
(length by layer, to substrate only, Magic's sky130A figures: design review
M5). Written by scripts/wires.tcl from `make layout`'s extractions into
docs/wires.md and spice/wires.spice (`make wires`; `make test` fails if
either is not current), so every row of signoff/volbiq.toml runs on the
drawn loads, each lumped to vss (the macro's own row simulates the
couplings as they are). Tree of c5c3d21 (the drawing of 181aaad):

| net | estimate (fF) | drawn (fF) | | net | estimate (fF) | drawn (fF) |
|---|---|---|---|---|---|---|
| vg1 | 8.33 | 11.30 | | ib1 | 6.94 | 11.10 |
| vg2 | 7.63 | 10.37 | | ib2 | 9.60 | 15.53 |
| bp | 18.43 | 28.46 | | pd | 17.08 | 25.64 |
| lp | 26.07 | 30.61 | | bpsel | 3.68 | 7.02 |
| p1 | 2.23 | 6.38 | | bpselb | 2.40 | 5.69 |
| p1b | 2.16 | 4.64 | | lpsel | 4.01 | 6.12 |
| p2 | 2.09 | 6.26 | | lpselb | 3.46 | 6.82 |
| p2b | 2.03 | 4.42 | | out | 5.48 | 5.86 |
| p1e | 1.96 | 4.70 | | clk | 7.77 | 9.48 |
| p1eb | 1.89 | 5.56 | | mode | 9.02 | 14.15 |
| p2e | 1.82 | 4.50 | | ratio | 21.10 | 26.95 |
| p2eb | 1.75 | 5.36 | | | | |

The drawn figures exceed the estimates mostly by coupling, which the
estimates leave out: the eight clock risers run 0.9 um apart (each 2-3 times
its estimate), bp couples 11.1 fF to in along sccore's lower channel (the in
track between bp and agnd, which the in pin's wire extends), lp 6.5 fF to
ratio where their channel tracks run side by side. The virtual grounds'
couplings (docs/wires.md, every net listed): the wiring adds 1.63 fF from
vg1 and 2.15 fF from vg2 to nets that swing (vg1's largest 0.24 fF, to in;
vg2's 0.78 fF, to one of sccore's unlabelled nets, and 0.38 fF to
lp; each clock line under 0.1 fF), against 774 and 649 fF that
the leaves hold themselves; the rest of the drawn 11.3 and 10.4 fF goes to
vss, agnd and vdd (9.7 and 8.2 fF). The estimates made before the second
ratio (spice/wires.spice up to 0e8ada1: vg1 6.4, bp 19.8, lp 29.6 fF, ...)
described a placement that no longer exists and are not compared.

## Commands

On a fresh clone, one command runs the main job and one the tests: each
builds what it simulates (the leaves' netlists from xschem and their layouts
in Magic, about 12 s) before it runs.

    make demo           # netlist, layout, then the whole filter's band-pass run at tt,
                        # from power-down, tones at fclk/50 and 4 fclk/50, fclk 1 MHz,
                        # reset code 8: prints gain_db and reject_db
    make test           # netlist, layout, then the tests below

The build steps alone:

    make netlist        # xschem leaves -> build/netlist/CELL.spice
    make layout         # layout/CELL.tcl in Magic -> build/layout/CELL.gds, every leaf and
                        # the macro (volbiq.gds, volbiq.lef); then scripts/extract.tcl ->
                        # build/layout/CELL.merged.spice for each
    make wires          # the drawn wires' loads -> spice/wires.spice, docs/wires.md

Tests (unit tests of the project's measurements, then `signoff run` on each
configuration in signoff/, then the pending list):

    make test

The trim register (docs/trim-register.md): its bench and reset test in
Icarus around the model, and the stock OpenROAD flow on sky130hd with its
timing at the slow and fast libraries (about 2.5 minutes wall, 175 CPU-s,
NUM_CORES 2):

    make logic          # build/logic: failures, x_after_reset
    make flow           # build/flow: violations, slack_ns and their parts

The discrete-time model's long runs, outside CI (the `model` bench at each
corner and both ratios through `signoff sim` for the parameters, then the
frequency sweep of bp and lp at both clocks, THD against amplitude and the
tester's trim search over every code, each at both ratios; figures in
docs/model.md), and the datasheet's curves from them (gnuplot, docs/*.png):

    make model          # after make netlist layout
    make model-thdrow   # the model's THD at the thd row's conditions (1.62 V, 0.85 Vpp,
                        # both clocks, each corner) -> build/model/thdrow.dat
    make datasheet

The wake-up time after a long power-down, outside CI (figures in "Wake-up
time after power-down"; 12 runs, 1,774 s wall and 3,511 CPU-s with
CROSSINGS_JOBS=2 at 98df18a):

    make wakeup

The ratio pin changed in operation, outside CI (at 1 MHz, each corner, to
ratio high and to ratio low; figures in the datasheet, section "Ratio high",
record in build/ratiochange/record.txt; 6 runs, 658 s wall and 1,237 CPU-s
with CROSSINGS_JOBS=2 at 98df18a):

    make ratiochange    # after make netlist layout; at most 2 runs at a time

The crossings, outside CI (each block's shortest bench at the four crossings
of supply, temperature and passives beyond the sign-off corners; figures in
docs/crossings.md, record in build/crossings/record.txt; 28 runs, 417 s wall
and 1,179 CPU-s with CROSSINGS_JOBS=3 at 98df18a, beside `make wakeup`):

    make crossings      # builds netlist and layout first; at most 2 runs at a time

One bench at one corner while designing: `make sim BENCH=ringing CORNER=tt`
(or `signoff sim signoff/volbiq.toml BENCH --corner tt`).

## Tools

The project needs, on the machine: ngspice, xschem, the sky130A kit under
`PDK_ROOT`, Magic (the drawn array), Icarus Verilog (the model and the trim
register's bench), Yosys and OpenROAD with OpenROAD-flow-scripts under
`FLOW_HOME` (the register's flow), Tcl (tclsh, tcltest), make, patch, gnuplot
(only for `make datasheet`), and `signoff`, the sign-off command
that judges the benches' figures against the locked specification
(`signoff help`). `signoff run`'s last line is its verdict: only SIGNOFF PASS
is signed off; SIGNOFF OPEN means every failure is on `signoff/pending`.
`.ci/run` installs the Debian packages it uses and fails if a tool is missing.

## Layout of the project

- `xschem/` the leaf cells (opamp, tgate, sccore, clkgen, bias, modedet),
  schematic and symbol each; `sccore.sch` and `clkgen.sch` are generated by
  `scripts/gen_sccore.tcl` and `scripts/gen_clkgen.py` (CI checks that
  sccore's is current).
- `spice/` the hand-written levels above: `biquad.spice`, `volbiq.spice`, and
  `wires.spice`, the drawn loads of the wires between blocks (generated by
  `scripts/wires.tcl` from the macro's extraction).
- `benches/` plain ngspice decks (integ, clkgen, mode, bias, bandpass,
  supply, powerdown, bias_alone, opamp_pm, opamp_rz) and Tcl command
  benches (ringing, trim, thd, noise, model, trimproc, logic, flow, ratios on
  sccore alone; and outside CI wakeup and ratiochange). Each takes the clock ratio from its row's `at`.
- `scripts/` Tcl: netlisting, the measurements (`measure.tcl`: pole fit,
  forced-tone fit, both setting aside the two rows at a lone jump of the
  state, z-domain steady state, loop noise, harmonics, ratio errors), the
  command benches' library (`bench.tcl`: among it the array's capacitances
  simulated from the netlist signoff gives), the make targets, the crossings.
- `model/` the real-number discrete-time model `volbiq.sv` (the loop's
  charge balance in each phase, the op-amps' DC transfer, settling, cross
  couplings, the modes), its run bench `volbiq_tb.sv`, and `nominal.params`
  (design values, for the logic bench and the tests); the `model` command
  bench (benches/model.tcl) makes its parameters from block simulations at
  each corner.
- `rtl/` the trim register `volbiq_trim.sv`; `flow/` its ORFS configuration,
  constraints and the timing script (`sta.tcl`) that `benches/flow.tcl` runs.
- `layout/` one Magic Tcl script a drawn leaf (`sccore.tcl`, `opamp.tcl`,
  `clkgen.tcl`, `bias.tcl`, `modedet.tcl`, `tgate.tcl`) and the macro's
  (`volbiq.tcl`: the leaves placed, the mux, the agnd MIMs, the wires, the
  pins and the LEF); `make layout` writes build/layout/CELL.mag and .gds;
  `scripts/extract.tcl` writes each cell's flattened extraction with parallel
  fingers merged (the op-amp's and the macro's are their `extracted`
  netlists; `scripts/wires.tcl` reads them all); `docs/CELL-layout.png` are generated from the GDS by
  `scripts/layout_png.py` (run with `$PYTHON_EXE`, which has KLayout's
  module).
- `tests/` unit tests (tcltest) of the measurements, the bench library and
  the IP's netlists (no ideal element, no m= on the project's own cells);
  `tests/faults/` the planted faults: the bias start-up kick wired to the
  wrong gate (caught by the `startup` row), one CI2 unit drawn onto vg1
  (caught by LVS in signoff/sccore.toml), the output mux's selects swapped
  (caught by `model_q`: the model's parameters do not pass through the mux),
  the trim register loading on every clock while the strobe is high
  (caught by `logic_bench`), and one layout slip a drawn leaf: Rz folded in
  three pieces (caught by `opamp_rz`), the clock generator's p and pb lines
  given each other's driver, a bias mirror finger on ib2 and a mode-detector
  source on the wrong strip, the mux gate's en and enb exchanged, and in the
  macro ib2's drop on the bias's ib1 line (caught by LVS); `tests/cases/model/` two deliberate bugs of the
  model that its unit tests must refuse.
- `signoff/` the configurations (volbiq.toml, the whole filter on its
  extracted leaves; sccore.toml, opamp.toml, clkgen.toml, bias.toml,
  modedet.toml, tgate.toml, each drawn leaf's DRC, LVS, extraction, its row
  and its planted layout fault; volbiq_macro.toml, the drawn macro's), the
  locked limits' equal copy, `pending`.
- `crossings/` the crossings' configuration (includes signoff/volbiq.toml,
  adds four corners; outside signoff/ so that CI does not run it).
- `docs/` the review table (`review.md`), design failures (`failures.md`), the
  trim register's description (`trim-register.md`), the crossings' figures
  (`crossings.md`), the datasheet (`datasheet.md`), the model's long runs
  (`model.md`, generated by scripts/model_report.tcl), the wake-up runs
  (`wakeup.md`).
