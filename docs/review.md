# Review table

Each finding of the design review of the plan, and each case of the second
review, with the test or run that covers it in this project. A finding whose
part is not built yet stands as pending, with that part, on `signoff/pending`.

## Design review of the plan (R1-R7)

| finding | what it says | covered by | state |
|---|---|---|---|
| R1 | the damping branch can only be delay-free: integrator A delay-free inverting on every branch, B delayed non-inverting; natural frequency fclk/50.55 (-0.55%) | sccore's phasing (scripts/gen_sccore.tcl, header); `ringing` bench on transistors (row `f0`, `f0_mismatch`) against the plan's -0.55%; unit tests `steady-1`, `steady-2` of the loop equation ; the model (model/volbiq.sv) written from the same charge balance, tested against (1 + kd) z^2 - (2 + kd - k^2) z + 1 (tests/model.test: model-1, model-3 at codes 0, 8 and 15; model-5 refuses the damping's sign swapped) | covered |
| R2 | f0 from a pole fit, not from crossings | `measure::polefit`, used by `ringing`; unit tests `polefit-1` (f0 to 0.01% of a synthetic damped sine with an offset; catches a factor of 2) and `polefit-2` (the damped frequency, 0.5% low, is not what it returns), `polefit-3..5` (too few samples, no ringing, a growing pole fail) | covered |
| R3 | `thd` starts in operate from the z-domain steady state of the corner's capacitors, drive set for 0.85 Vpp at bp | `benches/thd.tcl` (capacitors simulated from the netlist at the corner, `.ic` on bp, lp, vg1, vg2, one settling period, four measured), prints `swing_vpp`; unit test `steady-1` (steady state against a 6000-cycle run of the loop) | covered |
| R4 | both op-amps' noise through the loop, with the netlist's capacitors | `benches/noise.tcl` (.noise of each op-amp in its transfer feedback, kT/C of each branch, `measure::loopnoise`, plus A's direct output noise); unit tests `noise-1` (single leaky integrator, known answer), `noise-2` (every capacitor doubled halves the variance; kT/C at tt within 60-110 uV), `noise-3`, `noise-4` | covered |
| R5 | short trim readings from the steady state | `benches/trim.tcl`: every reading two runs of 200 cycles from the steady state of the code in use; DC gain from the slope between two DC levels; read 8, predict, confirm it and its nearer neighbour; CI time of the `trim` bench recorded in the README | covered |
| R6 | Q sensitivity to op-amp gain -12/A0, not 8 times that | the SV model with each integrator's leak sigma/A0 and gain error (1 + sigma)/A0 from its charge balance; tests/model.test model-2 (A0 = 1000 against the polynomial with leak and gain error, and Q moved by -1.0 to -1.4 % as -12/A0 says; measured -1.19 %); row `model_q` (bench `model`: the model with the op-amps' gain from their DC transfer at each corner against the transistors' Q) | covered |
| R7 | Magic's MIM generator cannot draw the sixteenth unit | layout/sccore.tcl paints the 33 sixteenth units (1.89 um); LVS of the drawn array (signoff/sccore.toml, sizes within 1 %) and `trim_code_nominal` on the extracted netlist | covered |

## Second review of the plan (cases found by reading; nothing was simulated there)

| case | what it says | held for the plan? | covered by | state |
|---|---|---|---|---|
| S1 | a trim reading that starts at the expected Q and ends before the start error has died away reads a wrong Q (a tone fit over cycles 100-200 keeps about 15% of the start error), and the same biased reading picks the code | yes: a plain tone fit over a 200-cycle record, as the plan's reading reads | `measure::tonefit` fits the forced tone beside a free decaying pole pair and an offset and uses only the forced tone; unit test `tonefit-1` reads the true tone to 1e-6 from a start calculated for a damping 10% off, `tonefit-2` shows a plain fit of the same record off by more than 1%, `tonefit-5` a start with no error left | fixed |
| S2 | a trim write that works at 1 MHz can be lost at 50 kHz: the strobe's timing against clk is not defined | yes: "a write strobe synchronised to clk" is ambiguous | the rule is in the trim register's description (docs/trim-register.md): trim_we is asynchronous; the host holds trim_we and trim_in for at least three clk periods (and trim_we low as long between strobes); one load a strobe, at most 2.5 periods after it rises (rtl/volbiq_trim.sv: synchroniser on the rising edge, load on the falling one). The `logic` bench (row `logic_bench`) applies that minimum strobe at 1 MHz and 50 kHz, the first four just after and before each clock edge and the rest at random phases, back to back too, and fails on a load outside the strobe, a second load or none; the planted fault `trim_load_every_clock` (a level load) is caught by it | covered: `logic` bench with the model (`make logic` at commit 5fd79d5: failures 0, x_after_reset 0) |

## Review of the first landing (L1-L6)

Rows are added here as each finding is covered.

| finding | what it says | covered by | state |
|---|---|---|---|
| L1 | CI cost about 3 CPU-hours; a 2-core machine would not land it | `.ci/run` prints its wall seconds and the CPU seconds (user + sys) of its children; the README records both: clean-clone run of commit 2db1d0d, 815 s wall and 5,340 CPU-s on 8 cores, with the extracted array in every bench, the sccore configuration and both faults. Per-cycle cost: ngspice's chgtol 1e-12 (1.81 -> 0.47 CPU-s a whole-filter cycle at tt, 1 MHz, extracted sccore; the default's records held charge glitches, docs/failures.md), rows `ringing_fit` and `trim_fit` hold each record's fit residual. Cycles: `ringing` starts in operate from the DC steady state (256 cycles a run, was 303); `trim` reads the DC gain once a condition and runs 81 cycles (was 121; at tt, 1 MHz the reading moved 0.01 % against a 200-cycle record), held readings at once; no row, sample count, specified cycle count or limit changed | covered: README, "CI time" |
| L2 | the leaf schematics had no wires | see the section "Finding L2" below: opamp, bias, modedet, tgate redrawn with wires; netgen on the old and new netlists | covered |
| L3 | the `integ` bench's switches were 1 kOhm / 1 TOhm resistors | `benches/integ.sp` (since commit a38298b) runs both integrators on sccore's extracted netlist (its branch switches drawn in the array) and the output mux's two drawn gates on one pin, phased on static clock lines set by `alter` (A transfer p1, A hold p2, B transfer p2, B hold p1); the 0.5 V step is a replica branch's short-circuit current into the virtual ground. Before a38298b the deck drew every branch's four switches as `tgate` cells around equal-area MIMs: rows `settling`, `phase_margin`, `signoff sim ... integ` at tt, ss_cold, ff_hot, commit 630b4bf: settle A/B 207.8/197.8 ns tt, 324.3/302.9 ss_cold, 163.6/144.3 ff_hot (resistor bench: 205.8/197.7, 320.1/300.7, 161.7/128.2); margins 68.7-71.4 deg tt, 74.6-77.2 ss_cold, 63.2-66.3 ff_hot (resistor bench 69.0-72.1, 74.6-77.1, 63.7-67.3) | covered, met at the three corners |
| L4 | the clock generator was judged outside sign-off with 4 tgates of 2/4 um a line | bench `clkgen` (`benches/clkgen.sp`) in signoff/volbiq.toml: each line loaded by the core's 4 switch gates (5/10 um) and 50 fF; project rows `clock_nonoverlap` (`clkgen.nov_ns`, each direction) and `clock_lead` (`clkgen.lead_ns`, each phase), both >= 2.6 ns, twice the slowest 10-90 % edge at ss_cold (1.29 ns); every measure checked (a copy with one threshold out of range printed no figure and failed both rows). `signoff sim ... clkgen` at tt, ss_cold, ff_hot, commit f2a375e: nov >= 8.63 / 12.81 / 6.77 ns, lead >= 4.39 / 6.30 / 3.54 ns; worst edge rise/fall 0.89/0.53, 1.29/0.80, 0.77/0.59 ns | covered, met at the three corners |
| L5 | wake-up from power-down is slow and unstated | `make wakeup` (scripts/wakeup.tcl, bench benches/wakeup.tcl through wakeup/volbiq-wakeup.toml, outside CI): from the state of a long power-down (an operating point in power-down, then `.ic` on bp, lp, vg1, vg2), the time to 1 % of the final tone amplitude at fclk/50, `measure::wakeup` with unit tests `wakeup-1..11` (known answers for tau 80 and 40, rising and falling envelopes, 2 %; short, garbled, tone-less records fail). First run at commit 6c52ae3 (sccore extracted, other cells schematic): 341-440 cycles; rerun at 98df18a on the final circuit (every leaf extracted, the op-amp's class-AB sink; Wake-up time after power-down): 289.9-440.9 cycles at ratio low, 145.9-217.9 at ratio high; the trim procedure waits 600 cycles after release | covered by a recorded run, stated in the datasheet (section Wake-up) with the trim procedure's 600-cycle wait |
| L6 | an empty `errors.txt` at the root | removed; tests/all.tcl now puts tcltest's temporary folder and its error file under build/tests | covered |

## Review of the layout plan (P1-P5)

| finding | what it says | covered by | state |
|---|---|---|---|
| P1 | the sixteenth unit cannot hold a 0.2 % ratio to the unit | the `ratios` row (signoff/sccore.toml) holds only the equal-unit ratios Cl1/CI2, Cl2/CI1, Cin/CI1 within 0.2 %; `benches/ratios.tcl` prints Cd at each code; the trim absorbs the sixteenth unit's ratio, judged by `q_trimmed` and `trim_code_nominal` on the extracted array | covered |
| P2 | the command benches would stop on the extracted netlist | `bench::core_caps`: the branch capacitances come from an AC simulation of sccore with static clock levels and the virtual grounds held by 0 V sources, no netlist parsed; `trim`, `thd`, `noise` and `ratios` take them from it. Unit tests `caps-1`, `caps-2` on tests/cases/sccore_extracted.spice (l before w, a shorted dummy, C lines, known answers from stand-in models), `caps-3` a garbled line fails, `caps-4`, `caps-5` a missing netlist fails | covered |
| P3 | the CI budget does not close without cutting the per-cycle cost | as L1; CPU-s a cycle measured on the extracted netlist at both clocks (ringing at tt: 0.47 CPU-s a cycle at 1 MHz with chgtol 1e-12; 50 kHz and 1 MHz records of the signoff run in the README); the layout fault is aimed at signoff/sccore.toml (LVS, seconds) | covered |
| P4 | an op-amp fault cannot move `model_q` | the model takes A0 and settling from the op-amp's own block runs, so the planted circuit fault lies outside that path: `outmux_selects_swapped` (tests/faults/outmux_selects_swapped.patch, the output mux's selects swapped), [[fault]] with fails = spec:model_q; by hand at tt on a patched copy: q_transistors 26190 against q_model 4.7827, q_err_pct 99.98 (limit 3) | covered |
| P5 | interleaving CI1 with CI2 couples each integrator into the other | layout/sccore.tcl draws two common-centroid groups (A: CI1, Cl2, Cin; B: CI2, Cl1) split by agnd dummies, each vg strap over its own group; `ratios` prints the cross couplings lp -> vg1 and bp -> vg2 (figures in the README) | covered |

## Review of the drawn array, the model and the register (E1-E4)

| finding | what it says | covered by | state |
|---|---|---|---|
| E1 | the THD record holds the loop's start transient, not distortion | `benches/thd.tcl` fits the four periods with the tone, harmonics 2-9, an offset and the loop's free pole pair (`measure::harmonicfit`, in the output's own terms; the pole searched from the corner's z-domain pole, `measure::loop_pole`); THD from the fitted harmonics; the bench also prints what the fit leaves (`rest_db`), the free response's size (`free_db`) and the plain transform's THD (`thd_dft_db`). Project row `thd_rest` (`thd.rest_db` <= -90 dB of the fundamental's power) at every corner and both clocks. Unit tests `hfit-1` (a THD of -90.0 dB beside a free response at -40.5 dB: the fit returns it within 0.05 dB, the plain transform misses by more than 10 dB), `hfit-2` (a second harmonic 6 dB up reads 6 dB up), `hfit-3` (a 1 mV step, which no tone or free response explains, shows in `rest_db`), `hfit-4..6` (a garbled sample, too few samples, a pole that does not decay fail), `lpole-1..2`. First runs, `signoff sim signoff/volbiq.toml thd --corner C` at commit 26e5924 (extracted sccore, other cells schematic), 50 kHz / 1 MHz: tt THD -99.32 / -99.82 dB, rest -134.8 / -111.8 dB, plain transform -69.11 / -69.05 dB; ss_cold -104.09 / -103.71, rest -124.0 / -127.5; ff_hot -90.17 / -90.76, rest -111.4 / -112.3 (the review read -98.7 dB at tt and -90.8 dB at ff_hot, 50 kHz, after 550 settling cycles). The datasheet gives the transistors' THD beside the model's | covered |
| E2 | the clock generator's timing rows read unresolved edges | the `clkgen` deck (benches/clkgen.sp) times the 1 MHz edges in their own transient, 0 to 1.3/fclk at a 50 ps step ceiling (a tenth of the fastest 10-90 % edge), and prints the worst rise and fall beside `nov_ns` and `lead_ns`; the currents keep a 9 us run at 1 ns. Half-ceiling record, `signoff sim signoff/volbiq.toml clkgen --corner C` on a copy of the deck at 25 ps (commit f081c02, schematic clkgen): nov 8.6370 / 8.6360, 12.8010 / 12.8015, 6.7190 / 6.7160 ns and lead 4.3210 / 4.3217, 6.1760 / 6.1778, 3.3760 / 3.3750 ns at tt, ss_cold, ff_hot (50 / 25 ps): at most 0.05 %; the edges move by at most 1.5 %. At the old 1 ns ceiling ff_hot read lead 2.80 ns; at 50 ps 3.376 ns. The 2.6 ns limits stay. The record is kept in the deck's header | covered |
| E3 | the trim procedure was never run on transistors as the datasheet gives it | bench `trimproc` (`benches/trimproc.tcl`): the state of a long power-down (an operating point with the mode pin low), the release to test mode, 600 cycles, readings A and B at code 8, 1 MHz, in one transient, against the steady-state reading at code 8 made in the same bench; project rows `trim_procedure` (`trimproc.q_err_pct` <= 0.2 %) and `trim_procedure_fit` (<= 10 uV) at tt. First run, `signoff sim signoff/volbiq.toml trimproc --corner tt` at commit b96614f (extracted sccore, other cells schematic): power-down levels bp 0.428, lp 0.286, vg1 and vg2 0.898 V; q_proc 4.8102 against q_steady 4.8098, 0.0073 %; fit residual 0.63 uV; 320 s wall, 390 CPU-s. The procedure's later steps (the code written and read again) are the `trim` bench's readings from the steady state, and the register's writes are the `logic` bench's, on the model | covered |
| E4 | three copies of one job runner | `scripts/jobs.tcl` (at most N commands at a time, results in the order given, a command that can't start is a failed run), used by scripts/crossings.tcl, scripts/wakeup.tcl and scripts/model_runs.tcl; unit tests `jobs-*` (order and exit codes, at most N at once counted from the runs' own start and end lines, N = 1 one by one, a missing program fails, a bad N fails). Runs at commit bbff151 (extracted sccore, other cells schematic): `tclsh scripts/model_runs.tcl params tt` and `trim tt`: q_transistors 4.8098, q_model 4.7827 and the trim table (codes 0-15, code 7 chosen at 4.9969) equal to docs/model.md; `tclsh scripts/wakeup.tcl -j 1 tt`: 412.9 and 439.9 cycles (413 us, 8.80 ms), equal to docs/wakeup.md; `make crossings` (all four crossings, 425 s wall): every figure equal to docs/crossings.md's table of 331e7b5, with the same listed miss (ringing_fit 1.179 uV at ff_hot_lv). That run also showed that the crossings script counted the ringing run as failed where only ringing_fit missed; its ringing entry now lists that row (commit a9c14cb) | covered |

## Review of the plan beyond the specification (B1-B5)

| finding | what it says | covered by | state |
|---|---|---|---|
| B1 | halving the integrating capacitors cannot meet the noise row at ratio high | sccore's second set of branch capacitors (Cin2, Cl1b, Cl2b, Cd2) joined in parallel at ratio high, CI kept at 64 units (scripts/gen_sccore.tcl, xschem/sccore.sch; drawn by layout/sccore.tcl, LVS in signoff/sccore.toml); project row `noise_r2` (the `noise` bench at ratio high, 85 C, the same estimate: loop kT/C, the op-amps' noise frozen through the loop, A's direct noise). Clean-clone CI run of b771ea7: 130.8 uV at tt, 120.2 at ss_cold, 143.0 at ff_hot (limit 150; kT/C 88.4 uV at ff_hot against 88.8 at ratio low, so the kT/C sum held as the finding said) | covered, met |
| B2 | an idle capacitor left on an op-amp output eats phase margin and settling | every added capacitor joins its branch through two static series switches and has both plates held at agnd by two small switches at ratio low (xschem/sccore.sch, drawn and LVS-checked in signoff/sccore.toml); the `integ` deck carries the added branches with their switches at both ratios. Ratio low's rows run on that circuit and stay met (clean-clone CI run of b771ea7): settling at ss_cold 338.8 ns (337.1 at 6251cd5, before the second ratio), phase margin at ff_hot 63.29 deg (63.32), `opamp_pm` 63.81 deg (63.76), supply 403.1 uA (402.9); at ratio high `settling_r2` 325.7 ns, `phase_margin_r2` 64.97 deg, `opamp_pm_high` 66.92 deg | covered, met |
| B3 | settling at ratio high misses on the feedback factor alone | project rows `settling_r2` and `phase_margin_r2` (the `integ` deck in ratio high's feedback, the extracted op-amp); the deck prints the settling's split into slew (until the virtual ground is first within 60 mV of agnd) and linear parts. First cut (commit c401f23): 377.4 ns at ss_cold (A: slower falling slew, 3.63 against 4.26 V/us, and a 48 mV overshoot recovered at 3.9 MHz); fix on slew: the ratio pin switches a 20 uA sink leg into each op-amp's output stage (M15 behind M16), off at ratio low. Clean-clone CI run of b771ea7, ss_cold, A: ratio high 325.7 ns (slew 160.0, linear 165.7), ratio low 338.8 ns (slew 178.7, linear 160.1); supply at ratio high 440.3 uA (limit 450; row `supply_current_r2`); README, "The second clock ratio" | covered, met |
| B4 | the ratio-high records would break the CI budget | ratio high's records sized by its 40-cycle envelope: ringing 128 cycles (134 a run), trim readings 41 with 5 dropped, THD four periods of fclk/25 after one; CPU time a cycle measured on the extracted leaves at both clocks before the rows landed (docs/failures.md, "The second clock ratio"). The first clean-clone run with the rows (e5f95a4) took 2,771 s and 18,960 CPU-s; the simulator's settings then changed (xmu 0.3, a ceiling of a fiftieth of a clock, guard breakpoints, reltol 1e-3 below 100 kHz), with no row, sample count or record length changed. Clean-clone CI run of b771ea7: 1,307 s wall and 9,378 CPU-s; of f68b076 (no figure changed) 1,484 s and 10,660 CPU-s, over the budget, with benches' own runs started at once beside signoff's 8 (load 17-19 on 8 cores); since b0c2353 each bench runs its decks one after another: 1,241 s wall and 7,737 CPU-s against 30 minutes and 10,000 CPU-s; budget table per bench in the README, "CI time" | covered, within the budget (clean-clone run of b0c2353) |
| B5 | folding the nulling resistor adds head resistance that LVS cannot see | layout/opamp.tcl draws Rz as one straight res_high_po strip W 1.41 L 3 (L 4 before commit 181aaad) between two dummy strips; Rf and Rb, whose values set no settling, are folded. Row `opamp_rz` in signoff/opamp.toml (benches/opamp_rz.sp: 10 uA forced through the extracted Rz between nz and n1, against one schematic strip at the same corner, +-3 %): 0 % at tt, ss_cold and ff_hot (`signoff run signoff/opamp.toml`, commit db5703d). Planted layout fault `rz_folded` (tests/faults/opamp_rz_folded.patch: Rz in three pieces, no dummies): DRC clean, LVS matches, extracted Rz +46.5 to +47.0 % with L 1.335 pieces (a copy by hand, then the fault run of the same configuration), +57.1 to +57.7 % with L 1.0 pieces since 181aaad (the fault run of `signoff run signoff/opamp.toml`), caught by `opamp_rz`. In the clean-clone CI run of 6251cd5 (every leaf extracted): opamp_rz 0 % at every corner, the fault caught, settling at ss_cold 337.1 ns (A) against 350 | covered |
| F1 | the figures outside CI still come from the schematic leaves | `make crossings` rerun on the final circuit at commit 98df18a (every leaf extracted from its flattened cell, the op-amp's class-AB sink, the integ bench on the extracted array, the wires between blocks as drawn in the macro, spice/wires.spice), both ratios: 28 runs, every row met at the four crossings (settling at most 303.2 ns, ss_cold_hv, ratio high; phase margin at least 65.41 deg, ff_hot_lv; ringing_fit at most 0.108 uV), so the pending row `crossing_ringing_fit_ff_hot_lv` stays removed; 417 s wall, 1,179 CPU-s; the sign-off corners beside them on the same commit. `make wakeup` at the same commit: 12 runs, none failed, worst 440.9 cycles at ratio low (ff_hot, 1 MHz) and 217.9 at ratio high (tt, 1 MHz), inside the 600-cycle wait; 1,774 s wall, 3,511 CPU-s; the recorded power-down state at tt is set by ngspice's gmin, not the leakage (Design failures, "The wake-up bench's power-down state is set by gmin at tt"), and releases by hand from the small-gmin state and from agnd read 383.9-391.9 cycles at ratio low. The crossings' and wake-up pages, the datasheet's wake-up table and the README's wake-up figures follow the 98df18a runs | covered, met |
| F2 | the IP has no drawn top | the output mux's gate drawn as a leaf (layout/tgate.tcl; signoff/tgate.toml: DRC in both decks, LVS, extraction, row `tgate_ron` at the three corners, worst 1614.6 Ohm at ss_cold against 2000, planted fault `en_enb_swapped` caught by LVS; commit fa4b0b7), and every whole-filter row simulates it extracted. The macro drawn: layout/volbiq.tcl (the six leaves placed, the mux, the four agnd MIMs, every wire a line of the script, the pins and the LEF; 581.0 x 344.2 um); signoff/volbiq_macro.toml: DRC in KLayout's deck and Magic's, LVS of the whole against build/netlist/volbiq.spice (no CW_* load), extraction, the LEF check, rows `f0_macro` and `f0_macro_fit` on the extracted macro alone at tt, ss_cold and ff_hot, planted fault `ib2_on_ib1` (a wire on the wrong pin, caught by LVS): SIGNOFF PASS, run of 82a3e0c (f0 -0.6052 / -0.6454 / -0.5732 %). The wires between blocks in every row of signoff/volbiq.toml are the drawn loads (spice/wires.spice from scripts/wires.tcl; README, "The macro") | covered |
| F3 | ratio high starts from the extracted op-amp's 337 ns | settling at ss_cold on the extracted op-amp, clean-clone CI run of b771ea7: ratio low 338.8 ns (slew 178.7, linear 160.1) against 337.1 ns before the second ratio, ratio high 325.7 ns (slew 160.0, linear 165.7), limit 350. Ratio low lost 1.7 ns of margin (12.9 to 11.2 ns): the ratio's series switches and hold switches load each branch node (review B2), and the 20 uA sink leg sits off but drawn on each op-amp's output | stated |
| F4 | `make demo` fails on a fresh clone | the demo target depends on netlist and layout (commit f43c24a); a fresh clone's `make demo` alone: bandpass tt gain_db 1.5921, reject_db 25.06, 145 s wall; README's commands say one command runs the main job, one the tests | covered |
| M2 | the drawn gate is 5 / 10, its schematic parameterised at 2 / 4 | tgate one fixed cell, W 5 / 10 in xschem/tgate.sch, no wn/wp on its symbol or any instance (commit 089c46a); integ's 10/20 ratio switches as two gates in parallel, its 1/2 hold switches as kit devices; integ and clkgen figures at tt equal before and after on the schematic gate (settle_ns 217.385 / 217.386 ns) | covered |
| M1 | the macro's row cannot run on the whole-filter benches | `tclsh benches/ringing.tcl macro` (bench::level): its decks include only the corner's header and the macro's netlist; `.ic` on bp, lp, vg1, vg2 and `.nodeset` on pb, nb, all labelled in the macro's top cell; signoff/volbiq_macro.toml carries volbiq.toml's [spice] options. Rows `f0_macro`, `f0_macro_fit` at the three corners, 1 MHz: 121 s of spec in a 124 s run, 352 CPU-s for the whole configuration (run of 82a3e0c) | covered |
| M3 | the floorplan's metal5 drops break the spacing rule | bp and lp never on metal5 (metal4 drops, metal3 channel tracks); metal5 only as the vg drops (continuing the array's straps), pd and ib1/ib2 at 4.0 um pitch (1.6 um wide, 2.4 um apart), their ends 1.79 um from the vg drops, and the bottom supply straps; DRC of the macro clean in KLayout's deck and Magic's (signoff/volbiq_macro.toml) | covered |
| M4 | a default LEF lets the SoC route over the virtual grounds | `lef write -hide` in layout/volbiq.tcl: the outline obstructed on metal1 to metal5, the pins cut out; vdd and vss use power and ground, agnd, in and out analog (`port use`); signoff's lef check (size, pins on their net's metal, no metal outside a PIN or OBS) passes; README and datasheet: no routing over the macro | covered |
| M5 | the floorplan will be stale by the time the macro is drawn | the placement and routes worked out from the final leaves' GDS (docs/macro-plan.md, commit cd632c0) and drawn by layout/volbiq.tcl; each route's estimate from its pieces (scripts/wires.tcl, ROUTES) and the drawn loads compared only with those (docs/wires.md; README, "The macro"); the estimates of before the second ratio are not compared | covered |
| I22 | settling and phase margin were not judged on the drawn array | `integ` runs both op-amps on sccore's extracted netlist as biquad wires it, both step directions (rows settling, phase_margin and their ratio-high rows); the op-amp's class-AB sink met them | covered, met |

## Finding L2: the leaf schematics drawn with wires

`opamp`, `bias`, `modedet` and `tgate` (xschem/*.sch) were redrawn in their
topology (vdd at the top, vss at the bottom, signal left to right), joined by
wires; labels stand only on ports, on vdd/vss body ties, on pd/pdb at the
power-down gates and at the start-up kick's drain (pb); the sizing comments
stand beside their devices. Symbols (.sym) and pins are unchanged; `sccore`
and `clkgen` stay generated and were not touched.

Check run once: each cell netlisted by `tclsh scripts/netlist.tcl CELL` from
commit 3980a21 (old) and from commit 835e1bb (new), both netlists copied to a
folder outside the repository, then, for each cell,
`netgen -batch lvs "old_CELL.spice CELL" "new_CELL.spice CELL" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl CELL.out`
(Netgen 1.5.321).

| cell | devices | nets | netgen verdict | text comparison of the netlists | commit |
|---|---|---|---|---|---|
| opamp | 19 | 13 | Circuits match uniquely (no property errors) | identical, byte for byte | 835e1bb |
| bias | 23 (netgen: 20, after merging the four parallel MN2 units) | 13 | Circuits match uniquely (no property errors) | same devices in the same order with the same parameters; unnamed nets rs, sp1-sp3 now net1-net4 | 835e1bb |
| modedet | 30 | 19 | Circuits match uniquely (no property errors) | same devices in the same order with the same parameters; unnamed nets pl1-pl3, nl1, nh1-nh3, nn now net1-net8 | 835e1bb |
| tgate | 2 | 6 | Circuits match uniquely (no property errors) | identical, byte for byte | 835e1bb |

The .subckt and PININFO lines (port names and order) are identical in all
four. The nets that the benches probe (`v(xbias.pb)`, `v(xbias.nb)` in
`.nodeset`) and the nets the comments name keep their names. Netgen's reading
was checked on two altered copies of the new bias netlist: MN2a at W=5
gave "Property errors were found", and MNS3's drain moved from pb to nb gave
"Netlists do not match".

Benches at tt, `signoff sim signoff/volbiq.toml mode --corner tt` and
`signoff sim signoff/volbiq.toml bias --corner tt`, run on the old and on
the new netlists: every printed line equal (mode: trip_lo_pct 24.899..25.202,
trip_hi_pct 74.498..74.629, 30 mismatch samples 24.712..25.461 and
74.285..74.81; bias: ib1_ua 5.1191, ib2_ua 5.1191, start_us 0.4008..8.5898).
The planted fault `bias_kick_wrong_gate` was remade for the new bias
schematic (the label at MNS3's drain, pb to nb); applied with `patch -p1` to
an exported copy, its bias bench at tt printed no start_us (the bias does not
start: fin1 = 4.3 pA). Each schematic was rendered to PNG with xschem under
Xvfb and looked at for overlapping text and crossing devices (PNGs not
committed); the wires cross without joining in a few places (opamp: ibf
across M5's drain; bias: the MN2 gate line across the sources of MN2a-c;
modedet: mode, a and nhi between the two rows).
