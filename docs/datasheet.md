# Volbiq datasheet

Clock-tracking switched-capacitor band-pass biquad, SKY130 (sky130A), 1.62-1.98 V,
-20 to 85 C, for the receive channel of a wearable bioimpedance chip.

- Centre frequency f0 = fclk/50.27 (fclk/16π): 1 to 20 kHz for fclk 50 kHz to 1 MHz;
  with the `ratio` pin high, f0 = fclk/25.13 (fclk/8π): 2 to 40 kHz over the
  same clock range, with the same trim code. It rests on ratios of identical
  MIM units, so it tracks the clock at every corner (no tuning).
- Q = 5 +-5 % after a 4-bit production trim of the damping capacitor, read by
  the tester through the output pin in test mode.
- Two-integrator (LDI) loop of stray-insensitive four-switch branches:
  band-pass output bp (integrator A, delay-free) and low-pass lp (integrator B,
  delayed); two-stage Miller op-amps with an lvt input pair and a class-AB sink; non-overlapping
  clocks with early phases (bottom-plate sampling); beta-multiplier bias; a
  three-level mode pin.

Where each figure comes from is said beside it: **extracted** (every leaf
drawn and extracted from its flattened cell, capacitance only: the
switched-capacitor array, both op-amps, the clock generator, the bias, the
mode detector and the output mux's two gates, simulated together in the
whole filter, with the wires between them as drawn in the macro, each
lumped to vss: spice/wires.spice; the macro's own row simulates the
extracted macro with its drawn couplings), **schematic**, or **model** (the
real-number discrete-time model, model/volbiq.sv, with parameters from block
simulations at the same corner). The row tables name their clean-clone CI
run; the wake-up and ratio-change figures (sections Wake-up, Ratio high) are
of commit 98df18a, the op-amp with its class-AB sink.

## Pins

| pin | dir | level | what |
|---|---|---|---|
| vdd, vss | supply | 1.62-1.98 V | one analog supply; the trim register's cells sit on the same vdd |
| agnd | in | vdd/2 | analog ground from the system's reference (a 50 Ohm source in the benches); decoupled on chip by 5 pF of MIM |
| in | in | agnd +-0.5 V | signal, from a 1 kOhm source; sampled at the end of p1 |
| out | out | 0.3 to vdd-0.3 V | bp in operate, lp in test; drives 1 pF; high-impedance in power-down |
| clk | in | CMOS 0/vdd | 50 kHz to 1 MHz, 50 % duty, edges of 2 ns through 100 Ohm; high = p1 (integrator A transfers), low = p2 |
| mode | in | three levels | high (>= 90 % vdd) operate, mid (40-60 %) test, low (<= 10 %) power-down; through up to 10 kOhm |
| rst_n | in | CMOS | trim register reset, asynchronous, active low: code 8 |
| trim_in[3:0], trim_we | in | CMOS | trim write: code and strobe, asynchronous to clk (timing below) |
| trim0..trim3 | internal | CMOS 0/vdd | the register's trim[3:0] to sccore's trim switches (below) |
| ratio | in | CMOS 0/vdd | low: f0 = fclk/50.27; high: f0 = fclk/25.13 (the branch capacitors doubled, the same trim code); may change in operation (section "Ratio high") |

**The trim pins.** The analog top cell `volbiq` has four static trim pins,
trim0..trim3 (damping = 18 + code sixteenth units). In the product they are
driven by the trim register `volbiq_trim` (rtl/volbiq_trim.sv, sky130_fd_sc_hd
cells on the filter's vdd): full CMOS levels, 0 and vdd, that change only on
the falling edge of clk, the start of p2, in which the damping branch's plates
both sit at agnd; each new code has the half period of p2 to settle before the
damping branch transfers again in p1. Between writes they are static. In the
whole-filter simulations the trim pins are static sources (a register clocked
inside every transient would cost each run: architecture section 8); the
register is judged by its own bench around the model and by the stock
OpenROAD flow.

**Modes.**

| mode pin | decoded | clock generator | bias, op-amps | out |
|---|---|---|---|---|
| high | operate | running | on | bp |
| mid | test | running | on | lp |
| low | power-down | stopped, both phases low | off, gates at their rails | high-Z |

**Trim register timing** (docs/trim-register.md).

| parameter | value |
|---|---|
| reset code | 8 |
| trim_we high, trim_in steady | >= 3 clk periods (3 us at 1 MHz, 60 us at 50 kHz) |
| trim_we low between strobes, and after rst_n rises | >= 3 clk periods |
| load | once a strobe, 1.5 to 2.5 clk periods after trim_we rises, on a falling clk edge |
| strobe during reset, or held through its release | ignored (no load) |
| flow (stock ORFS, sky130hd, routed; slow ss_n40C_1v60 and fast ff_n40C_1v95 libraries, the kit's nearest to the filter's 1.62-1.98 V; 5 % derate; 100 ns clock, ten times the fastest) | 0 violations; worst slack +0.072 ns (fast, hold); setup 26.1 ns (slow) (CI run of ea80eba) |

## Specification

Every figure in this table comes from one run: the clean-clone `.ci/run` of
commit c5c3d21 (`signoff run` on signoff/volbiq.toml, on each drawn leaf's
configuration and on the macro's: SIGNOFF PASS on all eight; README, "CI
time", for its time). Transistor rows are **extracted**, at ratio low (the `ratio` pin
low, f0 = fclk/50.27; ratio high's rows are in section "Ratio high").
Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and
capacitors high), ff_hot (ff, 1.98 V, 85 C, low); mismatch rows over the
specification's fixed-seed samples at tt.

| row (bench) | limit | tt | worst (where) |
|---|---|---|---|
| f0 (ringing), 50 kHz / 1 MHz; f0 is the natural frequency of the pole pair fitted to the ringing, fclk |ln p| / 2π (the band-pass centre), not the ringing's own frequency, which is lower by the damping. | +-1.0 % of fclk/50.27 | -0.6045 / -0.6018 % | -0.643 % (ss_cold, 50 kHz) |
| f0_mismatch (6 samples) | +-1.0 % | | -0.619 % (sample 6, 50 kHz) |
| q_trimmed (trim), 50 kHz / 1 MHz | 4.75-5.25 | 5.032 / 5.033 (code 7) | 4.923 (ss_cold, code 6); ff_hot 4.971 (code 9) |
| q_trimmed_mismatch (6 samples) | 4.75-5.25 |  | 5.028-5.034 |
| q_untrimmed (code 8, reported) | none | 4.841 | 4.548 (ss_cold) to 5.163 (ff_hot) |
| trim_code_nominal | 6-10 | 7 | tt only |
| settling (integ: a 0.5 V step centred on agnd, falling and rising, both op-amps on the extracted array), A / B, the slower step of each | <= 350 ns | 192.3 / 176.1 ns | 290.4 ns (ss_cold, B rising) |
| phase_margin (integ), four loops in operate and in test | >= 60 deg | 71.2-74.8 deg | 65.5 deg (ff_hot) |
| thd (thd, 1.62 V, 0.85 Vpp), 50 kHz / 1 MHz | <= -46 dB | -98.9 / -96.8 dB | -88.5 dB (ff_hot, 1 MHz) |
| thd_swing | >= 0.8 Vpp | 0.853 Vpp | 0.853 Vpp (ss_cold) |
| noise (85 C; an estimate from .noise plus kT/C) | <= 150 uV rms | 120.5 uV | 131.7 uV (ff_hot) |
| mode_low, up / down | 10-40 % of vdd | 25.3 / 24.8 % | 21.7 % (ff_hot) to 28.8 % (ss_cold) |
| mode_high, up / down | 60-90 % of vdd | 74.6 / 74.5 % | 64.3 % (ss_cold) to 84.4 % (ff_hot) |
| mode_low / mode_high mismatch (30 samples) | as above | | 24.6-25.7 % / 74.1-74.9 % |
| supply_current (1.8 V, 27 C, 1 MHz) | <= 450 uA | 403.4 uA | tt only |
| powerdown_current (85 C, stretch) | < 100 nA | 13.1 nA | 82.3 nA (ff_hot) |
| function_tt (bandpass: gain at fclk/50, code 8, from power-down) | 1.0-2.6 dB | 1.594 dB | tt only |
| function (bandpass: rejection at 4 fclk/50) | >= 20 dB | 25.06 dB | 24.54 dB (ss_cold) |
| startup (bias), supply ramp / power-down release | <= 20 us | 8.43 / 0.47 us | 8.97 us (ss_cold, ramp) |
| model_q (model against transistors, code 8, 1 MHz) | <= 3 % | 0.685 % | 0.824 % (ff_hot) |
| model_thd (model, full swing, stretch) | <= -60 dB | -95.1 dB | -88.0 dB (ff_hot) |
| logic_bench, logic_reset (Icarus) | 0 / 0 | 0 / 0 | no corner |
| flow_violations (routed) | 0 | 0 | slow and fast libraries |
| flow_slack (5 % derate) | >= 0 ns | 0.072 ns worst (fast, hold) | slow and fast libraries |
| ratios (signoff/sccore.toml, Cl1/CI2, Cl2/CI1, Cin/CI1) | <= 0.2 % | 0.027 % | 0.031 % (ff_hot) |

A step from agnd to agnd - 0.5 V, the end of the output range at 1.62 V,
settles within 350 ns as well: at ss_cold 243.6 ns (A) and 262.6 ns (B) at
ratio low, 277.7 and 307.5 ns at ratio high, and the step back to agnd and the
steps from agnd to agnd + 0.5 V and back at most 292.4 ns (328.2 ns at ratio
high; the `integ` deck with its steps moved, run by hand at tt, ss_cold and
ff_hot, **extracted**, commit 181aaad).

The project's own rows (clock non-overlap and early-phase lead, the fits'
residuals, the THD record's rest, the trim procedure on transistors, the
op-amp's phase margin and Rz) are in the README with the same run.

## Ratio high

With the `ratio` pin high, f0 = fclk/25.13 (fclk/8π): 2 to 40 kHz for fclk
50 kHz to 1 MHz. A second set of branch capacitors joins the first (Cin, Cl1,
Cl2 doubled, and a second damping array of 19 + code sixteenth units on the
same trim bits), the integrating capacitors stay at 64 units, so Q and the
gain Cin/Cd are ratio low's and **the code chosen at ratio low serves ratio
high**: the tester trims once, at ratio low (section "Trim procedure"). The
added loop capacitors carry two sixteenth units each, which put the ideal
loop 0.14-0.28 % below fclk/25.13 over codes 6-9 (the README, "The second
clock ratio", for the arithmetic). At ratio high each op-amp's output stage
switches in a 20 uA sink leg (faster falling slew in the doubled branches'
load), so the supply current rises to 440 uA.

Rows at ratio high, with the specification's limits (project rows of
signoff/volbiq.toml; the same clean-clone run of c5c3d21, **extracted**):

| row (bench) | limit | tt | worst (where) |
|---|---|---|---|
| f0_r2 (ringing, 128 cycles), 50 kHz / 1 MHz | +-1.0 % of fclk/25.13 | -0.2672 / -0.2614 % | -0.2985 % (ss_cold, 50 kHz) |
| f0_r2_mismatch (6 samples, both clocks) | +-1.0 % |  | -0.284 % (sample 5, 50 kHz) |
| q_trimmed_r2 (the code chosen at ratio low, held), 50 kHz / 1 MHz | 4.75-5.25 | 5.039 / 5.045 (code 7) | 4.940 (ss_cold, code 6); ff_hot 4.974 / 4.979 (code 9) |
| q_trimmed_r2_mismatch (6 samples) | 4.75-5.25 |  | 5.034-5.051 |
| settling_r2 (integ: a 0.5 V step centred on agnd, falling and rising, both op-amps on the extracted array), A / B, the slower step of each | <= 350 ns | 208.8 / 202.4 ns | 326.0 ns (ss_cold, B rising) |
| phase_margin_r2 (integ), four loops in operate and in test | >= 60 deg | 72.6-77.9 deg | 67.4 deg (ff_hot) |
| thd_r2 (thd, 1.62 V, 0.85 Vpp at fclk/25), 50 kHz / 1 MHz | <= -46 dB | -97.1 / -96.9 dB | -88.3 dB (ff_hot, 1 MHz) |
| thd_swing_r2 | >= 0.8 Vpp | 0.853 / 0.854 Vpp | 0.852 Vpp (ss_cold) |
| noise_r2 (85 C, the same estimate) | <= 150 uV rms | 128.5 uV | 140.5 uV (ff_hot) |
| supply_current_r2 (1.8 V, 27 C, 1 MHz) | <= 450 uA | 440.4 uA | tt only |
| model_q_r2 (model against transistors, code 8, 1 MHz) | <= 3 % | 0.755 % | 0.847 % (ff_hot) |
| ratios_r2 (signoff/sccore.toml) | <= 0.2 % | | 0.102 % (ss_cold) |

**Changing the pin in operation.** The pin may change while the filter
runs. Its output's tone is within 1 % of its new steady amplitude (and stays
there) after the new ratio's own envelope has settled, about 4.6 of its time
constants (40 cycles at ratio high, 80 at ratio low): `make ratiochange`
(outside CI; commit 98df18a, **extracted**, 1 MHz, code 8, a 0.1 V tone at
the new centre, the pin's 2 ns edge at the start of a p1):

| corner | to ratio high | to ratio low |
|---|---|---|
| tt | 188 cycles (188 us) | 362 cycles (362 us) |
| ss_cold | 177 cycles (177 us) | 340 cycles (340 us) |
| ff_hot | 194 cycles (194 us) | 373 cycles (373 us) |

Allow 200 clock cycles after a change to ratio high and 400 after a change
to ratio low. The runs are at 1 MHz only: the loop settles in clock cycles,
so the same counts are expected at 50 kHz (4 ms and 8 ms), which was not
run; nor was a change at another point of the clock than the start of p1. The trim code
needs no rewrite after a change.

## Trim procedure (production test)

The tester trims at 1.8 V, 27 C, fclk 1 MHz, and the code is then held over
supply and temperature (specification). It reads the tester's Q through the
output pin: Q = (lp gain at fclk/50.27) / (lp DC gain).

1. Power up with rst_n low, mode pin low; release rst_n (code 8) and raise the
   mode pin to mid-supply (test mode: out carries lp).
2. **Wait for the wake-up** (below): at least 600 clock cycles after the
   mode pin leaves power-down (600 us at 1 MHz).
3. Reading A: drive in with agnd - 0.1 V plus a 0.2 V tone at fclk/50.27;
   wait 10 clock cycles, record out once a clock (just before clk falls) for
   70 cycles. Reading B: the same on agnd + 0.1 V. Fit each record with the
   tone and a free decaying pole pair beside it plus an offset
   (measure::tonefit): the free pole pair absorbs whatever transient the
   change of level or code left, so a reading needs no wait for the loop's
   80-cycle envelope. Q8 = (tone amplitude / 0.2 V, the mean of A and B) over
   the DC gain |offset B - offset A| / 0.2 V.
4. Predict the code: round(26 Q8 / 5 - 18), clipped to 0..15 (Q ~ 1/(18 + code)).
5. Write that code (trim_we high for 3 clk periods, with trim_in steady;
   the load comes 1.5-2.5 periods after the strobe rises) and make a reading
   on agnd - 0.1 V: the DC gain does not depend on the code, so reading B's
   offset slope is reused. Then the nearer neighbour (a higher code if the Q
   read is above 5, lower if below), and keep whichever of the two is nearer 5.
6. Write the chosen code and hold it (the product's fuse or register load is
   the system's).

Time at fclk 1 MHz: the 600-cycle wake-up wait, four readings of 80 cycles
and three register writes of 6 cycles (3 high, 3 low), 938 cycles = 0.94 ms.
At 50 kHz the same cycles would take 18.8 ms (the specification trims at 1 MHz).

What was run: the `trim` bench runs steps 3-5 on transistors at every corner
(the readings start from the z-domain steady state of the corner's
capacitors and the code, with 10 cycles dropped). On the model at tt (its
parameters from `make model` at commit 3c19ce2, the model of commit 4f33146),
the same reading started from the filter at agnd (no steady state) and read
from cycle 10, 30, 100 or 200 gave Q 4.7827-4.7828, equal to the reading from
cycle 1,500 (runs by hand with model/volbiq_tb.sv, fit by measure::tester_q).
A reading started on transistors from an arbitrary state, or right after
power-down, was not run: the wake-up wait covers the latter.

## Wake-up

Power-down leaves the op-amps' outputs where their leakage puts them, and on
release the loop rings out from there with its envelope time constant of about
80 cycles (40 at ratio high). Wake-up time, from the mode pin's release
(power-down to operate) to the band-pass output's tone (fclk/50 at ratio
low, fclk/25 at ratio high) staying within 1 % of its final amplitude, after
a long power-down (`make wakeup` at commit 98df18a; **extracted**, every
leaf; the wires between blocks as drawn in the macro, spice/wires.spice; no
mismatch; "Wake-up time after power-down"):

| corner | ratio | fclk 1 MHz | fclk 50 kHz |
|---|---|---|---|
| tt | low | 406 us (406 cycles) | 6.82 ms (341 cycles) |
| ss_cold | low | 404 us (404 cycles) | 5.80 ms (290 cycles) |
| ff_hot | low | 441 us (441 cycles) | 8.34 ms (417 cycles) |
| tt | high | 218 us (218 cycles) | 3.44 ms (172 cycles) |
| ss_cold | high | 208 us (208 cycles) | 2.92 ms (146 cycles) |
| ff_hot | high | 208 us (208 cycles) | 4.22 ms (211 cycles) |

It is a count of clock cycles, about half as many at ratio high. The start
state is the simulator's power-down operating point, which at tt and
ss_cold its gmin sets rather than the leakage; releases by hand at tt,
1 MHz, from the leakage's own state (near vss) and from agnd read 392 and
384 cycles at ratio low, 156 and 191 at ratio high, inside the range above.
The tone was switched on with the release, so these figures also hold the
filter's own response to a tone's start. Allow **600 cycles** after release
(600 us at 1 MHz, 12 ms at 50 kHz) at either ratio; the trim procedure waits
that long.

## Model

docs/model.md holds the model's long runs: the frequency response of bp and lp
at both clocks, THD against amplitude, and the tester's search over every code
at each corner, each at both ratios. Its agreement with the transistors (bench `model`, rows
`model_q` and `model_q_r2`), at code 8, fclk 1 MHz, each corner's supply and
temperature (clean-clone CI run of c5c3d21, every leaf extracted; the
model's parameters from the same bench run's block simulations; each
settling time constant is the slower of the integrator's two steps on the
extracted array, over 6.9):

| corner | ratio | op-amp A0 | settling tau A / B | tester's Q, transistors (extracted) | tester's Q, model | difference |
|---|---|---|---|---|---|---|
| tt | low | 76.91 dB | 27.8 / 25.5 ns | 4.8410 | 4.8078 | -0.685 % |
| ss_cold | low | 76.17 dB | 41.3 / 42.0 ns | 4.5472 | 4.5206 | -0.587 % |
| ff_hot | low | 75.73 dB | 19.6 / 18.4 ns | 5.1625 | 5.1200 | -0.824 % |
| tt | high | 76.85 dB | 30.2 / 29.3 ns | 4.8612 | 4.8245 | -0.755 % |
| ss_cold | high | 76.10 dB | 44.8 / 47.2 ns | 4.5764 | 4.5423 | -0.746 % |
| ff_hot | high | 75.92 dB | 21.6 / 18.1 ns | 5.1742 | 5.1304 | -0.847 % |

The model reads Q 0.59-0.85 % low at every corner and both ratios: it leaves out the switches'
charge injection and resistance and the op-amps' input capacitance.

THD at the `thd` row's conditions (1.62 V, each corner's temperature, bp
0.85 Vpp at fclk/50, ratio high at fclk/25, code 8; design review E1): the
transistors' from the `thd` bench (four periods from the steady state, the
tone, harmonics 2-9 and the loop's free response fitted; clean-clone CI run
of b771ea7, every leaf extracted), the model's from `make model-thdrow`
(2,000 cycles, then 20 periods, harmonics 2-9; ratio high 1,000 cycles;
commit b771ea7, its parameters from the `model` bench at 1.62 V on the same
extracted leaves):

| corner | clock | ratio low: transistors | model | difference | ratio high: transistors | model | difference |
|---|---|---|---|---|---|---|---|
| tt | 50 kHz | -98.9 dB | -100.2 dB | +1.3 dB | -97.1 dB | -99.8 dB | +2.7 dB |
| tt | 1 MHz | -96.8 dB | -100.2 dB | +3.4 dB | -98.7 dB | -99.8 dB | +1.0 dB |
| ss_cold | 50 kHz | -103.0 dB | -104.2 dB | +1.2 dB | -102.4 dB | -103.8 dB | +1.4 dB |
| ss_cold | 1 MHz | -103.3 dB | -104.2 dB | +0.9 dB | -99.2 dB | -103.8 dB | +4.6 dB |
| ff_hot | 50 kHz | -91.4 dB | -92.8 dB | +1.4 dB | -89.3 dB | -92.4 dB | +3.1 dB |
| ff_hot | 1 MHz | -87.6 dB | -92.8 dB | +5.2 dB | -89.3 dB | -92.4 dB | +3.1 dB |

The model's only nonlinearity is the op-amps' DC transfer, and it reads the
same at both clocks; the transistors read 0.9 to 5.2 dB more distortion at
every corner, clock and ratio, so that the op-amps' DC transfer is the
larger part of it; the rest (what the model leaves out: the switches, the
op-amps' dynamics) was not separated. The transistors' records hold, beside
the tone and its harmonics, at most -111.0 dB of the fundamental at ratio
low and -122.5 dB at ratio high (project rows `thd_rest`, `thd_rest_r2`), so
their THD is the harmonics' own. (The plain transform of the same four
periods reads -65.4 to -75.1 dB: the loop's start transient, review E1.)

The curves below are the model's at both ratios (`make model`, `make
datasheet` at commit b771ea7; docs/model.md holds their tables):

![bp and lp against frequency, model, tt, both ratios and clocks](response.png)
![tester's Q against trim code, model, three corners, both ratios](q-code.png)
![THD against swing, model, three corners, both ratios](thd-amplitude.png)

## Area, supply

- sccore, the drawn array (capacitors, switches, trim, both ratios'
  branches and switches): 383.0 x 197.7 um, 75,719 um^2 (`sccore.area_um2`,
  signoff/sccore.toml, clean-clone CI run of c5c3d21: DRC clean in KLayout
  and Magic, LVS match, ratios rows met at both ratios).
- The trim register: a 60 x 60 um block (40 x 40 um core) from the stock
  flow, at 40 % placement density.
- The drawn leaves, each signed off alone (signoff/CELL.toml: DRC clean in
  KLayout and Magic, LVS match, its row met): op-amp 196.9 x 121.6 um,
  23,942 um^2 (two of them); clock generator 58.1 x 23.75 um, 1,380 um^2;
  bias 70.2 x 35.8 um, 2,514 um^2; mode detector 37.1 x 33.4 um, 1,240 um^2;
  the output mux's gate 3.2 x 15.55 um, 49.76 um^2 (two of them).
- The macro, `volbiq` (layout/volbiq.tcl; section "The macro" below):
  581.0 x 344.2 um, 0.200 mm^2 (`volbiq.area_um2` 199,980,
  signoff/volbiq_macro.toml, clean-clone CI run of c5c3d21: DRC clean in KLayout and Magic,
  LVS of the whole match, LEF check passed, f0 on the extracted macro met at
  the three corners), without the trim register.
- Supply current 403 uA at ratio low and 440 uA at ratio high, tt, 1.8 V,
  27 C, 1 MHz (limit 450 uA); power-down current 13.1 nA at tt, 3.3 nA at
  ss_cold, 82.3 nA at ff_hot (all at 85 C, the specification's temperature
  for that row; limit 100 nA). Clean-clone CI run of c5c3d21.

## The macro

The whole filter as one hard block, `volbiq` (LEF build/layout/volbiq.lef,
CLASS BLOCK, 581.0 x 344.2 um, origin at the lower left corner; the
layout's own frame has that corner at x -158, y -167). **No routing over
the macro**: the LEF obstructs metal1 to metal5 over the whole outline (the
virtual grounds run on metal4 and metal5 over the array and down to the
op-amps; a digital net over them would couple its edges into the
integrators). Connect the pins only where the LEF gives them:

| pin | side | metal | position in the LEF's frame (um) | use |
|---|---|---|---|---|
| vdd | left | metal5, 3 um | y 0..3 | power |
| vss | left | metal5, 3 um | y 5..8 | ground |
| agnd | left | metal3, 0.6 um | y 202.9 | analog |
| in | left | metal3, 0.6 um | y 201.7 | analog |
| trim0..trim3 | left | metal3, 0.4 um | y 154.8, 153.0, 151.2, 149.4 | signal |
| ratio | left | metal3, 0.4 um | y 147.6 | signal |
| clk | bottom | metal4, 0.4 um | x 278.0 | signal |
| mode | bottom | metal4, 0.4 um | x 323.5 | signal |
| out | bottom | metal4, 0.4 um | x 363.6 | analog |

The trim pins come from the trim register (a separate block). vdd and vss
run on metal4 up both sides and metal5 along the bottom inside the macro;
agnd is decoupled inside by the four MIMs (5 pF).

![volbiq, the macro](volbiq-layout.png)
![sccore, the drawn array](sccore-layout.png)
![opamp](opamp-layout.png)
![clkgen](clkgen-layout.png)
![bias](bias-layout.png)
![modedet](modedet-layout.png)
