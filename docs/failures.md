# Design failures

Each failure met while designing, with its cause and its fix. Every figure here
but those of the drawn array's section (which says where its own come from)
is from a schematic simulation, at tt unless a corner is named, made during the first session on intermediate cuts that were not
committed as such; the bench is named where it is one of the project's
(benches/*, or `benches/clkgen.sp`, the clock generator's check deck). The
op-amp's open-loop gain and swing figures, and the noise breakdowns by device,
come from the designers' private decks around the same cells, which were not
kept. The figures of the cells as committed are in the README's table (CI run
of commit d4fb2cb).

## Switched-capacitor core and switches
- **pfet_01v8_lvt at L = 0.15 um does not simulate** ('could not find a valid
  modelname', first ideal-op-amp run of sccore at tt). Cause: the kit's shortest
  model bin for that device is L = 0.35 um. Fix: every lvt PMOS switch at L = 0.35.
- **Switch Ron 5.2 kOhm at 0.81 V, ss_cold, with NMOS 2 um / PMOS 4 um**
  (clkgen check deck, DC Ron run, schematic), against the 2 kOhm budget. Cause:
  at mid-supply and -20 C both lvt devices have little overdrive, and the PMOS
  at L = 0.35 is weak. Fix: NMOS 5 um, PMOS 10 um (1.62 kOhm at ss_cold) in
  sccore and in the output mux.

## Drawn array (sccore, layout/sccore.tcl)
Figures from `signoff run signoff/sccore.toml` (DRC, LVS, extraction) on the
build of each cut, and ratio estimates from summing the extracted netlist's
capacitances between each transfer phase's driven and virtual-ground nets,
with the kit's typical MIM values (a hand check on the first cuts, outside the
project; the `ratios` row will judge on a simulation).
- **LVS refused the schematic: 'ideal elements, which can't be drawn'**
  (CW_vg1 ... CW_p2eb, the estimated wire loads). Fix: the generator no longer
  writes them; the extracted netlist carries the wiring.
- **24 + 104 via1 enclosure errors** (KLayout via.5a, m2.5; Magic met2.5,
  via.5a): via1 areas drawn flush with the metal1 and metal2 round them. Fix:
  both metals 0.05 um past every via1.
- **28 metal5 enclosure errors of via4** (KLayout m5.3, 0.31 um; Magic
  met5.3): straps ended 0.7 um past their bus' centre. Fix: 0.9 um.
- **Foreign couplings into the virtual-ground side** (first cut: vg1-cl2_l
  3.95 fF, cin_l to vg1 and cl2_r 2.25 fF, cl2_r-bp 5.1 fF, cl1_r-lp 4.5 fF;
  estimated Cin/CI1 +0.69%, Cl2/CI1 +0.24%, Cl1/CI2 +0.17%). Cause: each
  unit's metal4 tab for its via4 hung over the metal2 tracks in the gap above
  it, the tracks ran under and beside the metal5 straps, and every metal4
  virtual-ground bus crossed the left-plate tracks in the channel, where the
  right-plate risers also crossed the left-plate buses. Fix: metal4 top plate
  over the whole metal3 plate and strip (every 8 um unit 6.8-6.9 fF of
  plate-to-plate wiring), via4 on the strip, tracks between the straps, an
  agnd metal3 plane under the metal4 buses, right-plate gates outside the
  left-plate buses' spans. Estimates +0.03 to +0.04%; vg1-cl2_l 0.58 fF,
  vg2-cl1_l 0.49 fF, bp-vg2 0.01 fF. An agnd metal4 mesh in the gaps between
  units, tried before the plane, gained about 0.02% and was not kept.
- **Metal2 spacing errors (20 Magic, 3 KLayout) under group B**: Cl1's
  right-plate gates were placed 1.3 um right of a column centre, on that
  column's lp track, not in the gap. Fix: 3.3 and 7.3 um, in the gap.

## Op-amp
- **A0 76.9 dB at tt only, no headroom at 1.62 V cold** (open-loop bench, first
  cut with pfet_01v8 mirror and output stage). Cause: the regular PMOS needs a
  Vsg of 1.17 V at tt and 1.34 V at ss_cold, which left the input pair 0.3 V of
  Vds. Fix: lvt PMOS mirror and output stage.
- **A0 67.9 dB with lvt PMOS at L = 1 um.** Cause: output PMOS gds 13 uS. Fix:
  L = 2 um on every lvt device, L = 4 um on the NMOS mirrors.
- **Input noise 13.3-14.6 nV/rtHz at 27 C with a 30 uA tail**, which would not
  hold 15 nV/rtHz at 85 C. Cause: the kit's model gives about 9 nV/rtHz per
  pair device against about 6 by the 2kT/gm estimate. Fix: pair W = 120 um and a
  45 uA tail (the output sink 85 uA, so the op-amp stays in its 135 uA budget).
- **Phase margin 34-50 deg with Cc about 3 pF** once gm1 had grown (GBW 18
  MHz). Fix: Cc about 6.1 pF (55 x 55 um MIM) and Rz about 3.1 kOhm.
- **Gain 56.8 dB at out = vdd - 0.3 V, tt (51.1 dB at ff_hot)** with an
  output-PMOS W/L of 40. Fix: W/L = 110, the mirror scaled to match (no
  systematic offset).
- **A 50/80 uA tail/sink split**: ss_cold settling 307 ns and ff_hot margin
  63.8 deg (the sink less the tail leaves too little for the load). Fix: 45/85.

- **Whole-filter noise 210 uV against 150 uV at tt, 85 C** (noise bench,
  schematic, first-cut op-amp): op-amp A's noise at vg 118 uV rms, flat at
  13-19 nV/rtHz up to about 40 MHz with a bump near 30 MHz. Cause: above the
  loop crossover (about 11 MHz) the output stage's noise (M7, M6, Rz) and the
  bias diode's noise, mirrored x17 into the sink and x9 into the tail, reach vg
  through CI. Fix (second cut): an RC filter (res_high_po about 94 kOhm, MIM
  about 5 pF, 200 kHz) between the ib diode and the mirror gates, with its own
  pd pull-down; Cc 8.5 pF; Rz about 1.9 kOhm; output PMOS 165/1.5. Noise at vg
  85 uV, whole filter 161.6 uV at tt: still a miss, on the pending list.
- **A larger Rz raised the noise** (Rz L = 20: noise at vg 155 uV, margin 35
  deg at tt). Cause: the nulling zero near crossover pushed it from 11 to 22
  MHz, widening the noise band. Fix: a smaller Rz (L = 7).
- **Output PMOS at L = 1 um** lost loop gain (71.4-72.6 dB at 100 Hz, tt,
  under the 74 dB floor). Fix: L = 1.5 um (165/1.5).
- **A longer output sink (68/6, to lower its gm and noise)** broke settling
  (411.6 ns at ss_cold) and margin (58.6 deg at ff_hot). Fix: kept at 68/4.

- **The hold-phase output noise of op-amp A was 152 uV** (noise bench, tt,
  85 C, once the bench counted the worse of the transfer and hold phases;
  whole filter 195.65 uV). Cause: above the loop crossover Cc makes the
  output PMOS a diode, so out sees 1/gm6 up to gm6/CL, and with only the 1 pF
  pin as CL the output stage's own noise, about kT/CL (gamma6 + gamma7
  gm7/gm6 + gm6 Rz), came to about 130 uV, flat at 14 nV/rtHz to 60 MHz. Fix
  (third cut): Co, a 55 x 55 um MIM (about 6 pF) from out to vss; output
  stage 125 uA (M7 100/4, M6 240/1.5); tail 60 uA; Cc 75 x 75 um (about 11.3
  pF); Rz about 1.2 kOhm. Whole filter 126.9 uV at tt, 116.1 at ss_cold, 139.4
  at ff_hot.
- **Co of 4 pF with the currents unchanged**: settling 432 ns at ss_cold.
  Cause: the output stage slewed the extra load and crossover fell to 4.9 MHz.
  Fix: output stage 85 -> 125 uA, tail 45 -> 60 uA.
- **Larger currents with Cc still 8.5 pF**: crossover 9-11 MHz and vg noise
  71/80 uV (148.8 uV in all at tt). Cause: the higher gm1 widened the noise
  band at vg. Fix: Cc about 11.3 pF.
- **Cc 11.3 pF with Rz still about 1.9 kOhm**: margin 85-92 deg and settling
  368 ns at ss_cold (over-compensated, slow tail). Fix: Rz about 1.2 kOhm.

## Clock generator
- **Non-overlap 2.96 ns and early lead 2.1 ns at tt** with 4 + 4 delay
  inverters at L = 1 um (clkgen check deck), which would miss at ff. Fix: first
  chain at L = 2 um, second at L = 1.5 um (6.9 ns and 3.3 ns at ff_hot).
- **Power-down leakage 572 nA at ff_hot** with drivers at L = 0.15 um. Fix:
  L = 0.25 um on drivers and pre-drivers (43 nA at ff_hot, 6.4 nA at tt, 85 C).
- **p/pb turn-on skew 0.47 ns after that change.** Cause: p rises through the
  weaker PMOS driver. Fix: p-line driver PMOS W = 3 um (0.20 ns at tt).

## Bias
- **Bias current moved 10% over 1.62-1.98 V** with a PMOS mirror of W = 4,
  L = 4 um (bias bench, tt): pb sat 1.43 V below vdd and pushed the NMOS toward
  triode. Cause: pfet_01v8's |Vt| of 0.9-1 V and weak K' at long L. Fix: W = 20,
  L = 4 um PMOS and NMOS L = 4 um: 2.8% over the supply range.
- **Power-down leakage 37 nA in the bias at ff_hot** with L = 0.15 um logic.
  Fix: logic and power-down devices at L = 0.5 um (0.13 nA).

## Mode detector
- **High trip at 46-50% of vdd** with a pfet_01v8 pull-up in the high inverter
  (mode bench, tt; 8 decode errors, 8 uA crowbar at mid-supply). Cause:
  pfet_01v8's |Vt| of 0.9-1 V. Fix: pfet_01v8_lvt W = 12, L = 1 um: 74.5% at
  tt, 64% at ss_cold, 84% at ff_hot.
- **Simulation abort at ss_cold ('Timestep too small' near 63% of vdd).**
  Cause: BSIM4 stops ('Pclm is not positive') for nfet_01v8 W = 0.42, L = 20 um
  (the kit's 8-20.2 um bin) at ss, -20 C. Fix: each weak device is four
  W = 0.42, L = 5 um devices in series (also in the bias start-up).
- **228 nA at mode = 0, ff_hot** with L = 0.15 um logic. Fix: L = 0.5 um
  (0.057 nA).
- **Two labels on one point** (a weak stack's label on the NAND pull-up's
  drain): xschem exited 10 and the netlist script stopped. Fix: moved apart.

## Benches and measurements
- **The bias bench's pd-release run never entered its 2% band**: ib1 jumped
  between 4.6 and 5.6 uA from one time point to the next with every node
  steady. Cause: trapezoidal integration ringing on the stand-in diode's
  capacitive current. Fix: `option method=gear` in that bench.
- **A Tcl word boundary written `\b`** (a backspace in Tcl's regular
  expressions) let ngspice's 'Error on line' through the log screen (unit test
  bad-1). Fix: `\M`.
- **The first whole-filter THD run stopped on 'Dynamic gmin stepping failed'**
  although true gmin stepping then completed. Fix: the log screen voids a run
  on a failed source stepping or an operating point found only by a transient,
  not on a gmin stage that another stage completes; and the command benches
  put a `.nodeset` on the bias.
- **f0 read -1.79% (pole Q 5.64) at 50 kHz, tt** (ringing bench, schematic),
  against -0.58% at 1 MHz. Cause: the step came about 40 us after release,
  two cycles at 50 kHz, and the start-up ringing from the rails (power-down
  leaves the op-amp outputs at a rail; envelope time constant about 80 cycles)
  clipped at 0 V inside the fitted window. Fix: the step comes 50 cycles after
  release at every clock rate.
- **Trim readings moved by up to 4% and f0 by up to 0.3% between mismatch
  samples** (full `signoff run`, tt, 1 MHz: q_untrimmed 4.85-5.09 at code 8
  where the nominal read 4.91; f0 -0.32% in one sample, -0.49 to -0.61% in the
  others). Cause: ngspice's default trapezoidal rule at reltol 1e-3 left
  charge glitches of about 0.4 mV in lp at random clock edges, which rang the
  resonator; the two DC-level runs of a reading differed by a drifting 3-5%.
  Rerun with `method=gear` (or reltol 1e-4, 1.7 times slower) the same sample
  read 4.919 with no glitch. Fix: `method=gear` for every simulation
  (signoff/volbiq.toml, [spice]).
- **Every measure of the clkgen deck failed at first.** Cause: vectors defined
  with `let` before `tran` stay in the previous plot. Fix: define them after
  each `tran`; a failed measure now voids the run.
- **Flag vectors missing in the integ deck.** Cause: ngspice reads `>` and `&`
  inside `let` as redirection. Fix: `gt`, `lt`, `and`.
- **Operating point of the integ deck failed (gmin stepping)** with 1 TOhm
  DC-setting resistors. Fix: `.nodeset` on vg1, bp, vg2, lp at vdd/2.
- **integ bench with the tgate switches: bp and lp at the rail (1.967 V) at
  ff_hot**, every loop-gain measure failed (`signoff sim ... integ --corner
  ff_hot`, first cut of the switch bench). Cause: the switches' junction and
  off-channel leakage into vg1 and vg2, a few pA at 85 C, across the 1 TOhm
  DC-setting resistor of the resistor-switch bench. Fix: 1 GOhm (pole 19 Hz;
  outputs 10 mV off agnd at ff_hot).
- **clkgen bench: power-down complement level read 0 V instead of vdd**
  (ngspice run of the deck outside signoff, tt). Cause: the worst-of-four
  started from 1e30, and (1e30 + 1.8 - |1e30 - 1.8|)/2 rounds to 0. Fix: start
  from the first measured value.
- **clkgen bench: 'sig-abs(...): no such variable'** (same run). Cause: ngspice
  reads `$sig-abs` as one variable name (a '+' ends the name, a '-' does not).
  Fix: spaces around the operator after `$sig`.
- **The forced-tone fit was singular on a record that starts exactly in the
  steady state** (unit test testerq-1): with no transient left, the free pole
  pair's columns are a mix of the tone's. Fix: a ridge of 1e-13 (relative) on
  the normal equations, which returns the smallest-norm solution there and
  moves a well-posed fit by 1e-7 (tests tonefit-1 and tonefit-5).
- **Loop ratios were zero** (unit tests steady-*): Tcl's integer division of
  8/64 in the capacitor ratios. Fix: ratios taken in floating point.

## Simulation cost and charge glitches (review L1, P3)
Runs of the `ringing` bench by hand at tt, 1 MHz, with the signoff header of
that corner and, unless said, the kit's init (`set ngbehavior=hsa`), on the
extracted sccore of the drawn array's first cut (commit 93d0978), session of
issue 6; the options were changed in the header only.
- **A whole-filter cycle cost 1.81 CPU-s** (default options, 462 CPU-s for 256
  cycles), so that the specified runs alone (18 ringing runs of 250 cycles)
  would have taken about 8,300 CPU-s of the 10,000 budget. About 200 of the
  234 time points of a cycle fell in the 50 ns after each clock edge: the
  truncation-error test on the small gate and junction charges of the clock
  generator and the switches (chgtol 1e-14 C) cut the steps there. An ideal
  stand-in for the clock generator (a profiling run only) gave 160 points a
  cycle.
- **The same records held charge glitches**: with the default chgtol the
  pole-fit residual was 33 uV rms, with a 0.37 mV jump of bp at cycle 101
  (f0 -0.622 %, pole Q 4.765); with chgtol 1e-13 a 1.4 mV jump at cycle 72
  (f0 +0.637 %, Q 3.33). Runs at chgtol 1e-15 and trtol 3 (without the kit's
  init) left 7-8 uV rms (single residuals up to 30 uV) too. Fix: chgtol 1e-12 for every simulation
  (signoff/volbiq.toml [spice]): 0.47 CPU-s a cycle, residual 0.004 uV rms,
  f0 -0.599 % and Q 4.839 at both 50 kHz and 1 MHz. The fits now return their
  residual, and the rows `ringing_fit` (<= 1 uV) and `trim_fit` (<= 10 uV)
  hold it on every record, so a glitch fails instead of moving f0 or Q.
- **The first comparison of these options was made without the kit's init**
  (ngspice run by hand outside signoff): every nf > 1 device of the op-amp was
  nf times too wide, and its figures (1.3 CPU-s a cycle; f0 -0.52 % default
  against -0.57 % at chgtol 1e-12) were of another circuit. Cause: signoff
  writes `set ngbehavior=hsa` into the .spiceinit of its own runs only (kit
  notes). Fix: the comparison was run again as above, with SPICE_USERINIT_DIR
  pointing at a .spiceinit with that line.
- **A trim reading at ff_hot still held a charge glitch with chgtol 1e-12**
  (`signoff sim ... trim --corner ff_hot`, code 8 at 1.8 V, 27 C, the run on
  the lower DC level): lp jumped by about 1.2 mV at the rising clock edge of
  cycle 56, where the steps around the edge were some 4 ns long; tone-fit
  residual 184 uV rms (row `trim_fit` missed), the reading's lp gain 1.1 %
  low, its DC gain -0.2527 against -0.2500. The same deck with reltol 3e-4 or
  vntol 1e-7 showed no jump, with reltol 1e-4 several small ones: the jumps
  are numerical, at whichever edge the step control lands badly. Fix: the
  fits (measure::recursion_fit, used by polefit and tonefit) set aside the two
  rows at a lone jump of the state, since what follows the jump is the loop's
  own response; on that record the residual fell to 0.8 uV and the tone to
  within 0.06 % of the glitch-free reruns; unit tests resid-1, resid-1b. A
  record with many jumps (the default chgtol's) keeps its residual and fails
  the rows.
- **clkgen bench: the 50 kHz run's lead read -0.15 ns** (crossings runs at
  every corner, commit 16a96ae; a copy of the deck with only the `tran` line
  changed read 4.50 / 4.22 ns with a 0.5 ns ceiling). Cause: the 50 ns step
  ceiling of that run leaves the edges unresolved. Fix: the 50 kHz run no
  longer prints its non-overlap and lead (the 1 MHz run, 1 ns ceiling, gives
  the rows). Open: the 1 MHz figures move with the step too (lead at ff_hot
  2.795 ns at a 1 ns ceiling, 3.389 ns at 0.1 ns; with chgtol 1e-12 at tt the
  edges read 1.4-1.7 ns against 0.9 ns before and the lead 4.58 ns against
  4.40 ns, `signoff sim ... clkgen --corner tt` on the change of commit dd3f348, schematic clkgen): the coarser
  reading is the pessimistic one for both rows, which hold.

## Trim register and its benches (rtl/volbiq_trim.sv, benches/logic*, benches/flow.tcl)
Met on branch `logic` while building the register, its bench and its flow;
the bench runs were made with a stand-in of the model's interface (the ideal
loop), since the model was not yet on the branch.
- **A Q reading that was not a number passed the bench.** A first run whose
  model had read no parameters printed `Q -nan` and `failures = 0`: the check
  `q < 0 || err > tol || err < -tol` is false for NaN. Fix: the check is
  written as `!(q > 0 && err <= tol && err >= -tol)`, and the tone fit
  returns no fit when its solution is not a finite number.
- **Icarus 13 miscompiled the measurements written as classes**: arrays held
  in a class summed nothing (every fit singular), a `case` on a string
  stopped vvp with operand-width errors, and a string concatenation in a
  class method crashed the compiler. Fix: the measurements are modules with
  tasks (benches/logic_q.sv), string keys compared with `==`; `solve` and
  `sequence`, SystemVerilog keywords, were renamed.
- **OpenROAD 26Q2 crashed (signal 11 in CheckFanouts)** in
  `sta::max_fanout_violation_count` when that count came before any
  `report_check_types` in flow/sta.tcl. Fix: the script reports the
  violators of slew, capacitance and fanout first, then counts them.
- **The flow's `SYNTH_ARGS = -noabc` did not do what the kit notes suggest
  here**: in this ORFS it only changes Yosys's coarse `synth` pass, and the
  mapping still runs ABC. Taken out of flow/config.mk (TMPDIR=/tmp is set by
  benches/flow.tcl for ABC).
- **Mutants of the register that the bench cannot see**: a one-stage
  synchroniser (`load = we_s1 & ~we_s2`) passed the bench with failures = 0,
  since register-transfer simulation has no metastability and the load only
  comes sooner. A load on the rising edge (40 failures) and a level load (121
  failures) were caught; the level load is the planted fault.

## Discrete-time model (model/volbiq.sv, benches/model.tcl)
Figures from runs by hand of the model in Icarus 13 at commit 836cd59's
working tree, and from `signoff sim signoff/volbiq.toml model` at tt.
- **Icarus refused the first cut**: `solve` is a keyword of SystemVerilog's
  constraints, functions with output arguments are refused, string methods
  getc and chained calls are missing, and a `case` on a string compared it as
  a zero-width vector at run time (VVP ERROR %cmp/u). Fix: `balance`, the
  slope left in a module variable, `substr`, and `if` chains on strings.
- **The model with the op-amp's table cost 6 ms a clock cycle** (18 s for
  3,000 cycles; without the table 0.3 ms). Cause: automatic functions (a frame
  a call) searching the table linearly, three times a Newton step, three
  coupling passes. Fix: one static function that returns e and leaves its
  slope, a binary search, a table point every 25 mV (the op-amp's gain moves
  smoothly), Newton stopped at 0.1 nV, two coupling passes: about 0.8 ms a
  cycle. The model's figures did not move (Q 4.7827 at tt before and after).
- **Phase in the first sweep record** was the tone fit's, referred to each
  record's first sample, not to the input: meaningless between tones. Fix: the
  sweep records gains only.
- **The model does not predict the transistors' THD**: -94 dB at full swing at
  tt against the `thd` bench's -69 dB at 0.85 Vpp. Its only nonlinearity is the
  op-amp's DC transfer; the switches' signal-dependent resistance and charge
  are not in it. Stated in docs/model.md and the datasheet; the stretch row
  `model_thd` judges the model, as the specification says.

## Power-down current (stretch row powerdown_current, < 100 nA at 85 C)
Where the current went at ff_hot (1.98 V, 85 C), before any change: the
`powerdown` deck copied by hand into build/ from `signoff sim
signoff/volbiq.toml powerdown --corner ff_hot` at commit 0dec0e9 (sccore
extracted, other cells schematic), with a 0 V source in each block's vdd
branch and the devices' drain currents printed at 40 us: op-amp A 145.2 nA,
op-amp B 134.0 nA, clkgen 43.1 nA, sccore 37.0 nA (the trim inverters and the
switches' n-well junctions; its schematic is not to be changed here), bias
0.12 nA, mode detector 0.03 nA, output mux 0.002 nA: 359.4 nA in all. In each
op-amp two devices carried it: the output PMOS M6 (lvt, 240/1.5, gate at vdd)
92.8 nA in A and 81.6 nA in B, feeding out (at 1.91 V) and on through the
core's off switches to agnd; and the pd inverter's PMOS M8 (pfet_01v8 1/0.15,
gate at vdd) 52.2 nA in each.

- **powerdown attempt 1 (op-amp): met, 80.6 nA at ff_hot** (was 359.4 nA).
  Changed (xschem/opamp.sch): a power-down header M14, pfet_01v8 W=800 L=0.5
  nf=80 with its gate on pd, between vdd and M6's source; M8 and M9 at L=0.5
  (were 0.15); M6 264/1.5 nf=55 (was 240/1.5 nf=48). Why: in power-down M6's
  gate can go no higher than vdd, so its lvt subthreshold current can only be
  cut by an off device in series; with M14 off, M6's source falls until M6's
  gate-source voltage is negative and the pair leaks 0.18 nA; M8 at L=0.5 as
  the bias's and mode detector's logic (kit: short-channel leakage). Tried on
  the way (integ and powerdown at ff_hot each): M14 400/0.5 (B's hold margin
  61.83 deg against 63.25 without a header: its Ron degenerates M6), 800/0.5
  (62.54 deg), 4000/0.5 (63.11 deg), 400/0.35 (62.20 deg); M14 at L=0.15
  (400: 185.2 nA, 1000: 217.3 nA in all) and lvt (400/0.5: 241.5 nA, 400/1:
  206.2 nA) leak too much. The 10 % wider M6 gives back the gm that M14's Ron
  takes. Figures, before (commit 0dec0e9) -> after (the change as committed;
  `signoff sim signoff/volbiq.toml BENCH --corner C --samples 0`, sccore
  extracted, other cells schematic):

  | bench: figure | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | powerdown: idd_na | 49.45 -> 11.72 | 7.14 -> 2.20 | 359.37 -> 80.61 |
  | integ: settle_ns (worst of A, B) | 207.78 -> 207.87 | 324.33 -> 324.27 | 163.60 -> 162.56 |
  | integ: pm_deg (worst of four) | 68.67 -> 68.78 | 74.57 -> 74.55 | 63.25 -> 63.31 |
  | noise: out_uvrms | 124.54 -> 124.72 | 114.42 -> 114.57 | 136.23 -> 136.46 |
  | supply: idd_ua (row at tt only) | 404.83 -> 398.13 | 287.02 -> 286.86 | 597.96 -> 597.95 |
  | bias: start_us, ramp / pd release | 8.59 / 0.441 -> 8.59 / 0.447 | 9.03 / 0.481 -> 9.03 / 0.489 | 8.41 / 0.358 -> 8.41 / 0.410 |
  | bandpass: gain_db / reject_db | 1.520 / 24.97 -> 1.570 / 25.00 | not run | not run |
  | thd: thd_db 50 kHz / 1 MHz, swing_vpp | | not run | -66.4 (README) -> -66.11 / -66.15, 0.851 -> 0.8507 |

  Every row stays met. What moved against its limit: noise +0.2 uV (the
  header's channel noise through M6, about 0.15 %), the THD at ff_hot by
  0.3 dB (M14 at 800/0.5 with M6 at 240 read -66.43 / -66.50 dB: the wider M6
  costs it), settling at tt +0.09 ns, the pd release start-up +0.05 us at
  ff_hot, the margin at ss_cold -0.02 deg. The band-pass gain at tt moved by
  +0.05 dB: that bench reads 550 cycles after a release from power-down, and
  the outputs now rest elsewhere in power-down (at tt bp 0.43 V, lp 0.29 V
  instead of near vdd: M6 no longer pulls them up), so the wake-up ringing
  left in its window differs (docs/wakeup.md). Not rerun: `ringing`, `trim`
  (they start in operate from a calculated state; the op-amp's gain and
  settling move them, see the integ figures), `mode`, `clkgen` (blocks not
  changed).

## The drawn leaves and the whole filter on them (issue 11)
- **opamp_pm failed in the op-amp's own configuration: "tgate has no layout
  yet; met on the schematic"** (`signoff run signoff/opamp.toml`, commit
  e4d7491 merged with main). Cause: in a configuration of kind analog every
  cell that a row's bench instantiates must be drawn, and the phase-margin
  deck loaded bp with the output mux as a `tgate` instance (the mux is a
  level above the leaves and is not drawn; kind models, as volbiq.toml, only
  notes it). Fix: the deck writes the mux out as its two kit devices, the
  sizes of xschem/tgate.sch at wn=5 wp=10, and takes the drawn bias
  extracted; 63.79 deg at ff_hot, as on the schematic mux.
- **opamp_rz was refused: "the deck of bench rz never uses {vdd}"**. Cause:
  the Rz deck holds every op-amp pin at 0 V (Rz read at DC), so the corner's
  supply has no place in it. Fix: the row says so in its `reason`; the
  corner's res and temperature still reach the deck.
- **The IP screen refused the floorplan's wire loads** (tests/ip.test,
  `ip-biquad` and `ip-volbiq`, at commit 15fcfea, reported by the helper
  that ran the model's THD): the capacitors were named cwvg1, cwbp, ...,
  and the screen admits plain capacitors only as estimated wire loads named
  CW_*. Fix: renamed CW_vg1, CW_bp, ... (the screen unchanged).
- **CPU cost of the extracted op-amp**: a whole-filter cycle cost 0.71-0.73
  CPU-s at ff_hot (thd bench, 250 cycles, 1 MHz and 50 kHz: about 183 s
  each, against 0.47 and 0.28 CPU-s a cycle with the leaves on their
  schematics), which would have taken CI well past 10,000 CPU-s. Cause: the
  op-amp is drawn in fingers, and signoff's extraction writes each finger as
  its own device (265 transistors against the schematic's 38 with nf), whose
  model ngspice evaluates on every step. A 30-cycle run of the thd deck at
  ff_hot, 1 MHz, by hand with one leaf at a time on its schematic: all
  extracted 21.3 CPU-s; op-amp schematic 6.3; clock generator schematic
  31.8; all schematic 8.3; the op-amp's parallel fingers merged (same nets,
  W and L, M = count) 7.7 CPU-s, out within 0.1 uV of the unmerged run. Fix:
  scripts/extract.tcl, Magic's extraction as signoff runs it with `ext2spice
  merge conservative` (246 devices merged), named as the op-amp's
  `extracted` netlist in signoff/volbiq.toml; integ at ff_hot 100 s -> 21 s,
  phase margin 63.25 -> 63.32 deg and settling 169.46 -> 169.24 ns (the
  merged devices keep the first finger's diffusion areas).
- **Charge glitches on the drawn leaves**: the tester's reading at tt, 1.62 V
  (`signoff sim signoff/volbiq.toml model --corner tt --at vdd=1.62`, run for
  the model's THD beside the thd row, commit 15fcfea and again after the
  merged extraction) read Q 5.63-5.96 against the model's 4.78, fit residual
  393-426 uV; at 1.8 V 1.34 uV, and on every schematic at 1.62 V 1.14 uV; the
  thd bench at tt (1.62 V) read THD -57.1 dB and rest -49.3 dB. Cycle-end
  samples of bp in a 30-cycle copy of the tqa deck jumped from cycle to cycle
  by 2-5 mV (third difference 2.1-2.6 mV rms against the tone's own
  0.17 mV). Each leaf in turn on its schematic: the jumps went with the clock
  generator's, the core's (and, at ff_hot below, the op-amp's) schematic,
  stayed with the others. The phases at the core were clean and equal from
  cycle to cycle (lead 8.3 ns, non-overlap 16.5 ns), and finer steps remove
  the jumps, so they are numerical: with chgtol 1e-12 the charge test no
  longer limits the steps at the switches' edges. Runs by hand of copies of
  the decks, with the kit's init (signoff's .spiceinit), samples compared
  with a run at a fine step ceiling:
  - tt, 1.62 V, 1 MHz, 30 cycles (reference: 5 ns ceiling, reltol 3e-4): the
    options as they were 9.0 mV off (10.3 CPU-s); vntol 1e-7 9.2 mV off;
    reltol 3e-4 within 0.005 mV (13.4 CPU-s).
  - ff_hot, the held trim reading at 1 MHz (lower DC level, 81 cycles;
    reference: 2 ns ceiling, 87 CPU-s), all with reltol 3e-4 unless said: a
    1.55 mV jump at cycle 72 (27.2 CPU-s; the signoff run's trim_fit read
    228 uV); reltol 1e-4 a 1.0 mV jump, 2.3 mV off; chgtol 1e-13 0.9 mV off
    (58.9 CPU-s); the default chgtol 1e-14 1.0 mV off (69.3 CPU-s); 10 ns
    ceiling a 1.0 mV jump, 8.5 mV off; breakpoints every 5 ns for 60 ns after
    each clock edge a 1.7 mV jump; vntol 1e-7 at reltol 1e-3 0.045 mV off;
    **5 ns ceiling 0.08 mV off (49.5 CPU-s)**.
  - ff_hot, the held reading at 50 kHz, its 1 us ceiling against 100 ns:
    within 0.1 uV (32.8 against 53.7 CPU-s).
  First fix, reltol 3e-4 beside gear and a 5 ns ceiling at 1 MHz: thd at tt
  -99.5 / -100.8 dB (rest -133.8 / -122.8 dB), trim at ff_hot trim_fit
  0.206 uV, but the clean-clone CI run of 799eb03 (27 min 22 s wall, 7,659
  CPU-s) failed: ringing_fit 1.93 uV at tt, 1 MHz; mismatch sample 2 at
  1 MHz gave no ringing fit (real poles) and trim_fit 471 uV. That sample's
  record, run again by hand, held a jump of about 1 mV at the opening of a
  right-plate switch on vg2 (p2e) in one cycle of three: the switch's
  channel charge went to the virtual ground or not, as the steps fell (about
  4 ns steps over a 1-2 ns edge). reltol 1e-4 cleaned that sample but read
  pole Q 1.64 and 511 uV on the nominal tt ringing at 1 MHz; backward Euler
  (gear, maxord 1) jumped on two of the three decks. Gear's variable-step
  rule does not conserve charge; the trapezoidal rule does. With it, reltol
  3e-4 and the 5 ns ceiling, all three decks that had jumped (tt, 1.62 V
  tester; ff_hot trim reading; tt sample 2 ringing) were smooth and within
  0.01-0.15 mV of the best gear runs, at the cost of gear with the same
  ceiling. At 50 kHz (1 us ceiling) the trapezoidal rule read a ringing
  residual of 40 uV at tt (gear: 0.02 uV). Fix: the trapezoidal rule, reltol
  3e-4 and chgtol 1e-12 in signoff/volbiq.toml's [spice]; bench::tran_control
  sets a 5 ns ceiling at 1 MHz, and gear with a twentieth of a clock at
  50 kHz. The plain decks (bandpass, supply, powerdown, integ) keep their
  steps under the trapezoidal rule; their rows are a tone's gain, mean
  currents and a settling time. The rows ringing_fit, trim_fit and thd_rest
  hold every record's residual.
- **The undamped trapezoidal rule rang**: the clean-clone CI run of 8d4e38a
  (22 min 31 s wall, 7,038 CPU-s) passed every row but ringing_fit at
  ff_hot, 1 MHz: 9.86 uV, with its cycle-to-cycle steps smooth (no charge
  jump) and the fit's residual in bursts of a sample-to-sample alternation of
  +-20 uV, the trapezoidal rule's own ringing. Fix: xmu=0.45 (a little
  damping; the step still balances the charge). A copy of that deck by hand:
  xmu 0.49 1.29 uV, 0.45 0.31 uV, pole Q 5.151 (5.136 undamped; 50 kHz under
  gear 5.153); the three decks that had jumped stayed smooth, within 0.016,
  0.02 and 0.06 mV of their references.

## The second clock ratio (issue 12)
Figures from `signoff sim` and `signoff run signoff/sccore.toml` /
`signoff/opamp.toml` on the branches' intermediate commits (schematic leaves
where a run says `--schematic`, else every leaf extracted).
- **The plan's centring moved Q by 3.3 %.** Three sixteenth units on each
  added loop capacitor alone (architecture section 10's example) put the
  ideal loop's natural frequency 0.14-0.28 % above fclk/25.13 but raised the
  tester's Q at ratio high to 1.033 times ratio low's at the same code (the
  z-domain loop, codes 6-9: Cl/Cd up 1.17 % and a reading nearer the peak),
  which would have left 1 % of the Q window at tt. Fix: two sixteenths on
  each added loop capacitor and one more fixed unit in the added damping
  array (19 + code): f0 0.14-0.28 % below fclk/25.13, Q ratio 1.004-1.006
  (scripts/gen_sccore.tcl's header).
- **ratios_r2 0.207-0.230 % at the three corners** (first drawn cut of the
  ratio's branches, limit 0.2 %). Cause: right-plate (virtual-ground side)
  switches in gaps where their metal2 risers ran 1 um beside a column's
  left-plate track for 20-40 um: cl2b_l -> cin2_r 1.51 fF, cl2_l -> cin_r
  0.91 fF, cin2_l -> cl2b_r 0.53 fF, and about 0.09 fF more for each
  crossing of a long left-plate bus; at ratio high Cl2 read +4.6 fF and Cin
  +1.1 fF over design. Fix: right-plate gates only in gaps with no
  left-plate track near, or between the arrays; worst 0.102 %.
- **LVS short of cin2_r to agnd** (a riser landed on a column's agnd track)
  and **a metal3 sliver** between two holes of the agnd plane 1.6 um apart,
  and **a metal4 notch** at a dummy's tie beside a row strap. Fixes: the gate
  moved, the holes merged, the tie kept inside the unit's metal4; the layout
  script now stops without a GDS on a shared strap slot or track, a riser on
  an array track, or two holes that leave a sliver.
- **Settling at ratio high 377.4 ns** (integ, ss_cold, integrator A,
  extracted op-amp, limit 350 ns). Cause: the lower feedback factor (0.85 to
  0.73) and Cl1b and Cd2 on bp slowed the falling slew (3.63 against
  4.26 V/us), and the 48 mV overshoot at the slew's end took 193 ns to
  recover at the lower loop bandwidth (3.9 against 4.4 MHz). Fix: the ratio
  pin switches in a sink leg on each op-amp's output (M15, 4 units of the
  mirror, 20 uA at tt, behind M16 on `ratio`): 325.6 ns (slew 160.1, linear
  165.6 ns; overshoot 6 mV).
- **The integ deck would not load** ("device already exists"): the added
  Cin2 MIM named XCin2 met the Cin unit of that name. Fix: the added MIMs
  are named XR*.
- **DRC m1.2 at M16** (the op-amp's ratio switch): its gate's via1 sat
  between 0.5 um fingers, 0.075 um from the middle strip's metal1. Fix: moved
  0.45 um above the pads.
- **The model's unit test deleted model/.** Cause: tests/model.test put its
  temporary folder at tcltest's temporaryDirectory/model, which is the
  project root when the file is run on its own, and deleted it at the end.
  Fix: the folder is build/tests/model_test.
- **Every model parameter read as unknown** (Icarus 13): a `?:` returning a
  string gave "". Fix: if/else in model/volbiq.sv's parameter reader.
- **State jumps in the 50 kHz ringing record at ss_cold** (ringing_fit
  174 uV, limit 1 uV) once the ratio's switches were in the core: gear at
  50 kHz put equal -0.71 mV steps into the state at switch edges. Cause:
  gear's variable-step rule does not conserve charge (the same cause as in
  "Charge glitches on the drawn leaves"). Fix: the trapezoidal rule at 50 kHz
  as at 1 MHz, ceiling a hundredth of a clock: 100 ns read 0.097 uV at
  ss_cold and 0.505 uV at ff_hot, 200 ns 0.096 / 0.522 uV at 36 % less CPU
  (`signoff sim signoff/volbiq.toml ringing --corner CORNER`, fclk 50 kHz,
  by hand on the working tree before dd51c9c).
- **+1.87 uV state jumps in the 1 MHz ringing record at tt** with the 5 ns
  ceiling (ringing_fit 0.92 uV at tt; mismatch sample 5 0.996 uV against the
  1 uV limit). Fix: 4 ns ceiling: 0.55 uV (tt) and 0.14 uV (sample 5), f0
  within 0.005 % of the 5 ns run. Not explained: a 2.5 ns ceiling moved f0 to
  -0.509 % (from -0.60 %), which the 4 and 5 ns runs agree against; the
  rows run at 4 ns.
- **The clean-clone CI run of e5f95a4 was red** (2,771 s wall, 18,960 CPU-s
  against 30 minutes and 10,000 CPU-s; volbiq 44 of 48 rows): equal state
  jumps at clock edges in four records at 4 ns and xmu 0.45
  (ringing_fit_mismatch 1.045 uV at tt, 1 MHz, sample 2; thd_rest -56.5 dB
  and thd_rest_r2 -58.8 dB at tt, 1 MHz; ringing_fit_r2_mismatch 554 uV at
  50 kHz, sample 2: three equal 2.65 mV jumps, Q 3.64). Copies of the THD
  deck at tt, 110 cycles, counted the jumps (more than 0.4 mV in the settled
  tone's cycle-to-cycle change): 4 ns / xmu 0.45 jumped from cycle 31 on,
  each at the p1 edge; 5 ns, 10 ns, xmu 0.5 and gear did not, reltol 1e-4
  jumped 22 times, and the record with the ratio's series switches taken out
  still jumped. On a copy of the ringing deck of sample 4 (70 cycles), 10 ns
  left equal +-4.7 uV kicks (residual 2.94 uV); vntol 1e-9 and abstol 1e-15
  changed nothing, xmu 0.5 6.18 uV, reltol 1e-4 13.1 uV, chgtol 1e-14
  90.7 uV at twice the CPU time, 4 ns 0.23 uV, xmu 0.3 0.019 uV at 78 % of
  the 10 ns time. Cause, as far as these runs show: the slightly damped
  trapezoidal rule (xmu 0.45) rings on the stiff switch nodes after each
  edge, and the ringing's phase, not the circuit, decides small charge
  errors; any setting moved them, only stronger damping removed them. With
  xmu 0.3 and a ceiling of a fiftieth of a clock (20 ns at 1 MHz, 400 ns
  at 50 kHz), one record still jumped (thd at ss_cold, 1 MHz: 0.73 mV at
  cycle 202, rest -67.7 dB): the step before that clock edge was a 36 ps
  remainder (32 such remainders of 18-98 ps in that record, none in the
  ringing records). Fix: xmu 0.3, the fiftieth-of-a-clock ceiling, and a
  guard source in every whole-filter deck with a breakpoint one ceiling
  before each clock edge (bench::tran_control), so the step onto an edge is
  never a remainder: the same THD deck held no jump (5 remainders left, at
  the guard, in quiet time), at 10 % more CPU time.
- **The first guard lost the clock's rise at 50 kHz.** Its breakpoints were
  one ceiling before each edge and at the edge itself; at 50 kHz ngspice then
  stepped from the edge's start over the clock's 2 ns rise in one 6.1 ns
  step (the rise's end breakpoint was not kept) and the THD record at
  ss_cold, 50 kHz, held a lone 0.35 mV jump at cycle 111 (rest -75.7 dB);
  `signoff sim` of ringing, thd and trim over every row otherwise met every
  row (7,406 CPU-s). Fix: the guard's breakpoints one and half a ceiling
  before each edge, none on the clock's: every edge at both clocks is now
  approached by the same steps (at 50 kHz: -400, -380, -340, -260, -200,
  -184, -152, -88, 0, then 0.2, 0.6, 1.4, 2.0 ns across the rise).
- **A 50 kHz cycle cost 44 % more CPU time than a 1 MHz cycle** (0.36
  against 0.25 CPU-s alone) under reltol 3e-4, most of it Newton iterations
  in the long quiet steps. Fix: the deck sets reltol back to 1e-3 below
  100 kHz (bench::tran_control): 29 % less CPU time on a copy of the 50 kHz
  ringing deck of sample 4, Q 4.8732 against 4.8731. A 40 ns ceiling at
  1 MHz cost more, not less (23.0 against 20.3 CPU-s for 76 cycles: more
  Newton iterations a step), and reltol 1e-3 at 1 MHz saved nothing. With
  these settings the clean-clone CI run of b771ea7 met every row (ringing
  residuals 0.005-0.27 uV, THD records' rest -111 to -141 dB, trim fits
  0.02-0.6 uV, no row set aside by a fit) in 1,307 s and 9,378 CPU-s.
- **The clean-clone CI run of f68b076 went over the CPU budget** (10,660
  CPU-s against 10,000; 1,484 s wall), with the same benches and figures as
  b771ea7's 9,378. Cause: the trim, model, trimproc and noise benches started
  their ngspice runs at once (trim up to 7) beside signoff's 8 benches at a
  time, a load average of 17-19 on 8 cores; a 76-cycle deck at 1 MHz costs
  19.1 CPU-s alone, 29-32 with 8 at once and 46 with 16. Fix: each bench runs
  its decks one after another (bench::ngspice_runs): the clean-clone run of
  b0c2353 took 1,241 s and 7,737 CPU-s, every row as before (trim_fit at
  ff_hot 0.0484 against 0.0483 uV).

## The output mux's gate drawn (issue 15, layout/tgate.tcl)
- **The first script wrote no GDS.** A helper proc named `select` replaced
  Magic's own `select` command, so `select top cell` stopped the script with
  "wrong # args" (Magic exits 0; `make layout` caught the missing GDS). Fix:
  the helper renamed `selline`.
- **Magic's DRC found 30 errors in the first drawing**: metal1 and metal2
  notches 0.065-0.08 um wide where a 0.3 um wire met a 0.4 um via pad of the
  same net (met1.2, met2.2), and via2 drawn 0.4 um inside 0.3 um lines with
  no metal2 or metal3 margin (via2.4a, met3.4). Fix: the wires as tall as the
  pads they join, and each via2 in a 0.6 um pad of metal2 and metal3.
- **The p+ implant stood 0.125 um outside the cell.** With the ptap drawn
  over the whole width, Magic's generated psdm reached x -0.125..3.325 and
  y -0.125 (the GDS's box 3.45 x 15.53 um against a 3.2 um plan), where a
  neighbour's implant could meet it. Fix: the ptap 0.15 um inside the sides
  and the bottom, the rows above moved up 0.15 um: every layer inside
  x 0-3.2, y 0-15.55 (signoff's area 49.76 um2).

## make crossings failed on every integ and ringing run since the second ratio (issue 15)
- What failed: after issue 12, `signoff sim` without `--at ratio` ran integ and ringing at both rows' ratios and wrote two logs into one run folder; scripts/crossings.tcl expected exactly one log and counted each such run as producing none, so every integ and ringing run of `make crossings` failed (found in the smoke runs of issue 15; the target had not been run since).
- Cause: the script predates the ratio rows and did not pass the ratio.
- Fix: each ratio-dependent bench runs once a ratio (`--at ratio=0`, `--at ratio=1`, folders BENCH-C and BENCH-C-r2), each checked for its own rows' verdicts at that ratio (commit a4cd6a5; unit cases in tests/crossings.test).

## The macro drawn (issue 15, layout/volbiq.tcl)
- **clk did not reach clkgen.** LVS of the first drawing: "port clk lacks 1
  nfet_01v8 gate, 1 pfet_01v8 gate". Cause: clkgen's clk stub ends at its
  bottom edge, y -90.81 in the macro, and the extension was drawn from y
  -90.9, 0.09 um short (the edge taken from the cell's outline, -91.1, not
  its metal). Fix: the extension overlaps the stub (to y -90.5); LVS matched.
- **DRC of the first drawing (both decks): 9 kinds of error at two places.**
  The mux's vss stack beside the lp gate stood 0.3-0.4 um from opamp B's
  capacitor metal4 and within 1.34 um of its MIMs (met4.2, met4.5b, m3.3cd,
  capm.11); the agnd drops onto the op-amps' inp ended in bare via3 and via2
  contacts, 0.16 um2 of metal3 (met3.6). Fix: the mux's vss drop taken down
  under the lp gate, the inp drops given metal3 pads; both decks clean.
- **Hierarchical extraction of the macro lost wiring.** The first wire table
  gave lp 13.9 fF drawn against an estimate of 26.1 fF from its route, though
  its 186 um channel track alone holds 20.2 fF to substrate in the macro's
  .ext. Cause: Magic's hierarchical extraction corrects each merge of subcell
  nets by what it counted twice; the merge of sccore's lp with opamp B's out
  subtracted 19.3 fF and the area of the track, which lies over no subcell.
  Flat (the cell flattened first, as signoff extracts) the macro holds
  11.34 pF against 10.84 pF, lp 30.6 fF drawn, and the leaves are larger too
  (opamp 2.079 pF against 1.965, sccore 5.946 against 5.772). Fix:
  scripts/extract.tcl flattens every cell before extracting; the op-amp's
  netlist in every whole-filter row gained its 5.8 %.
- **What the flat extraction leaves wrong (not mended).** Flat, Magic gives a
  node's diffusion area outside the devices' own share to one device on the
  node; where that device is a dummy merged with its twin (`merge
  conservative`, M=2), ngspice counts the area twice: in the op-amp, 46.1 um2
  of NMOS junction too many on the input pair's tail and 147.3 um2 on vdd (a
  dummy with every terminal on vdd: no effect); no other node (the op-amp's
  merged netlist read device by device). The `integ` bench at ss_cold
  (`signoff sim`, the drawn wires in both) read settling 340.054 ns and the
  least phase margin 74.155 deg on the hierarchical netlist, 340.203 ns and
  74.062 deg on the flat one.

## The wake-up bench's power-down state is set by gmin at tt (issue 15, F1)
- What failed: `make wakeup` at 0e8ada1 (every leaf extracted) read the power-down state at tt as bp 1.230 V, lp 1.238 V, where the run of 6c52ae3 (leaves but sccore on their schematics) had read 0.428 / 0.286 V; the bench's note said its operating point stands for a long power-down.
- Cause: in power-down bp, lp, vg1 and vg2 see only off devices and open capacitors, and at tt ngspice's gmin (1e-12 S beside each junction) outweighs the leakage: by hand, the same deck reads 0.854 V at gmin 1e-13 S and 0.018 V from 1e-16 S down, where the extracted and schematic leaves agree (0.018, 0.019 V); at the default gmin the two netlists differ (1.230 against 0.349 V). At ss_cold no gmin fixes a level (0.51-1.10 V); at ff_hot the leakage sets it (0.031 V from 1e-14 S down).
- Fix: the bench is unchanged (no row judges it); the wake-up figures are stated as releases from the simulator's state, and releases by hand from the small-gmin state and from agnd at tt, 1 MHz (392.9 / 386.9 cycles at ratio low, 169.9 / 194.9 at ratio high) show the 600-cycle wait covers them (Wake-up time after power-down, section "The power-down state").
- Rerun at 82a3e0c (the wires drawn, the op-amp extracted flat): the same at tt (bp 1.230 V, lp 1.237 V; 0.845 V at gmin 1e-13 S, 0.018 V from 1e-16 S down), at ss_cold still no fixed level (0.95-1.07 V), at ff_hot 0.068 V at the default gmin and 0.029 V from 1e-14 S down (the flat op-amp's outputs carry more junction area); releases by hand at tt, 1 MHz: 393.9 / 386.9 cycles (ratio low), 168.9 / 194.9 (high), inside the wait.
- Rerun at 98df18a (the op-amp's class-AB sink): the operating points at tt and ff_hot as before, at both netlists; at ss_cold still no fixed level; releases by hand at tt, 1 MHz, from the small-gmin state and from agnd: 391.9 / 383.9 cycles (ratio low), 155.9 / 190.9 (high), inside the wait (Wake-up time after power-down, "The power-down state").

## A trim reading's state jump (issue 15, the drawn wires and the flat op-amp)
- What failed: the clean-clone CI run of c97d1a3 (the macro's drawn wires in
  spice/wires.spice, the op-amp's netlist from its flattened cell) read
  `trim_fit` 127.4 uV at ss_cold against <= 10 uV; every other row met. The
  trim bench's reading at code 5 (1.8 V, 27 C, 1 MHz, ss models), the
  search's nearer neighbour, held two jumps of the state: at the clock edge of
  31.0 us the output's switching kick (-9 mV) recovered to 0.58 mV below
  where the same deck with a 10 ns step ceiling recovered, and again at
  77 us; its Q read 5.1131 against 5.1370 (the code chosen, 6, was the same).
- Cause: at that edge ngspice took steps of 5-6 ns through the kick (the
  20 ns ceiling, trapezoidal rule damped by xmu 0.3, chgtol 1e-12: the charge
  test cannot see a 5 fC error), and the held charge on CI2 came out short;
  the same deck by hand with reltol 1e-4 read 0.545 uV with two rows set
  aside, with a 10 ns ceiling 0.034 uV and no row set aside (31 against
  36 CPU-s a reading).
- Fix: the tester's readings (bench::tester_deck, the trim, model and
  trimproc benches' readings through the pin) run with a step ceiling of
  10 ns at clocks faster than 100 kHz; every other whole-filter deck keeps
  20 ns. No limit or row was changed.

## Integrator A's settling on the extracted array (issue 22)
- What failed: the `integ` bench built both integrators from kit MIMs and
  tgates (equal-area stand-ins) and never the drawn array, so the settling
  and phase-margin rows were not on the extracted array. Rewritten to run
  both op-amps on sccore's extracted netlist as biquad wires it (commit
  a38298b), it read integrator A's falling step (agnd + 0.25 V to
  agnd - 0.25 V) at 355.3 ns at ss_cold, ratio low, and 355.0 ns at ratio
  high, against 350 ns; the rising step 263.6 ns; the stand-in deck 340.2 ns.
- Cause: the extracted array carries plate wiring on every unit (437 fF
  from vg1 to bp across CI1, 5 % of it, and the like on each branch) and
  462 fF from vg1 and 441 fF from bp to agnd, vss and the branch plates (its
  netlist's capacitors, read at ss_cold). The charge that steps the output first
  kicks bp the wrong way (+0.25 V for a falling step, through CI1); that kick
  turns M6 off, and the class-A sink M7 (92 uA at ss_cold) has to take it back
  at the first stage's slew rate; a rising step's kick is taken at once by M6
  (400 uA). Step ceiling 0.2 / 0.5 / 1 ns: 355.09 / 355.43 / 355.92 ns.
- Attempts, `integ` at ss_cold (and ff_hot for the phase margin) on the tree
  of a38298b with the op-amp's extracted netlist edited by hand (M7's gate onto g7, a MIM Cb from n1 to g7, a res_high_po Rb from ibf to
  g7): (1) Cb 2.5 pF, Rb 94 kOhm, Rz unchanged: falling 287 ns, rising
  324 ns: the larger second-stage gm left the loop overdamped (phase margin
  84-88 deg at ss_cold) and Rb's 0.33 us time constant left a 0.3-0.5 mV
  tail, at the 0.1 % band, after each step; (2) Rb 94 kOhm with Rz L 2.5-3:
  the tail alone, figures jumping with it (A falling 304 against 228 ns
  between L 2.5 and 3); Rb 28-47 kOhm put the tail inside the window (375-
  477 ns); (3) Rb 0.28-0.31 MOhm: the tail under 0.2 mV, 0.02 mV from
  350 ns after the step; Cb one unit,
  Rz L 2.5: 274 ns but the least phase margin 62.9 deg at ff_hot (63.4
  before); Rz L 3: 288 ns and 65.7 deg.
- Fix: the last, drawn (commit 181aaad): Cb one unit of 24.25 um, Rb
  res_high_po W 0.35 L 300 (fifteen drawn pieces), Rz L 3; quiescent currents
  unchanged. On the drawn op-amp `integ` reads 290.4 ns at ss_cold (B's
  rising step, now the slowest), 326.0 ns at ratio high, least phase margin
  65.55 / 67.40 deg at ff_hot; noise at ff_hot 131.7 / 140.5 uV (134.2 /
  142.9 before); supply at tt 403.4 / 440.4 uA.
- Layout: the first drawing ran g7 on metal3 up the 1.75 um gap between Cf
  and Cc; Magic's capm.11 keeps unrelated metal3 1.34 um from a MIM and
  KLayout's m3.3cd 0.4 um from a wide plate. Fix: g7 and n1 on two metal4
  risers in that gap, metal3 only below the capacitors.
- **The ringing records' start (found by the clean-clone CI run of 0ba9624).**
  `ringing_fit_r2_mismatch` read 1.16 uV against 1 uV (tt, 1 MHz, ratio
  high, sample 4), and every 1 MHz mismatch sample 0.09-1.16 uV (0.044 at
  most before). Cause: the bench starts from a calculated state with the
  virtual grounds forced to agnd, so an op-amp with an offset starts with
  n1 off its level (0.14 V in A, 0.28 V in B in that sample); Cb carries
  the jump onto g7, which recovers through Rb with a time constant of about
  2.1 us and was still 3.2 mV off when the record began, a third mode the
  pole-pair fit cannot follow (0.037 uV with Cb shrunk to 2 fF by hand).
  Fix: the step waits 20 us (cycle 20 at 1 MHz; 50 kHz unchanged): 0.016-
  0.028 uV over the same samples (`signoff sim`, tt, 1 MHz, both ratios).
  The tester's readings start the same way and skip 5-10 cycles; their fit
  residual at ratio high rose to 1.29 uV in that run (limit 10 uV), left so.
- **CI over its budget (found by the clean-clone CI run of 5b452d1).** Every
  configuration passed, but the run took 1,991 s wall and 10,529 CPU-s
  against 30 minutes and 10,000 CPU-s. Cause: `integ` on the extracted
  array costs about 28 CPU-s a run under load, and it runs 24 times (the
  rows, the model bench at both ratios for each of its items, and the
  model_q fault); the class-AB sink and the ringing's 20 us wait add to every
  whole-filter run. Fix: ngspice's KLU solver ([spice] options of
  signoff/volbiq.toml and the macro's configuration), which takes the same
  time points and iterations in about 20 % less CPU time (the ringing deck
  at tt, 1 MHz, 50 us: 17.9 against 22.4 CPU-s, its record within 1 nV);
  ngspice runs no .noise with KLU, so the noise bench's decks take Sparse
  1.3 back. The clean-clone CI run of c5c3d21: 1,681 s wall, 8,935 CPU-s,
  every figure as before to its last digit or two.
