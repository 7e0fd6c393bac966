# Volbiq

Volbiq is a clock-tracking switched-capacitor band-pass biquad on SKY130, for
the receive channel of a wearable bioimpedance chip. Its centre frequency is
f0 = fclk/50.27 (fclk/16π), so it follows the injected carrier from 1 to 20 kHz
as the clock runs from 50 kHz to 1 MHz; its Q of 5 is set by a 4-bit trim of
the damping capacitor, and the tester reads it through the output pin in test
mode. Supply 1.62-1.98 V, -20 to 85 C.

The filter is a two-integrator (LDI) loop of stray-insensitive four-switch
branches: integrator A (band-pass, bp) is delay-free and inverting on every
branch (input, loop feedback from lp, damping from bp); integrator B
(low-pass, lp) is delayed and non-inverting. f0 rests on ratios of identical
MIM units (CI = 64, Cl = 8, Cin = 2 units of 8 x 8 um), Q = Cl/Cd on sixteenth
units (18 fixed + trim code).

```
                +----------------------- sccore ------------------------+
 in --Cin 2u-->(vg1)--[opamp A]--> bp --Cl1 8u-->(vg2)--[opamp B]--> lp   |
      Cl2 8u from lp, Cd (18+code)/16 u from bp; CI1, CI2 64u each        |
                +--------------------------------------------------------+
 bp, lp --> output mux (2 tgates) --> out (1 pF next stage; high-Z in power-down)
 clk  --> clkgen  --> p1 p2, early p1e p2e, complements --> sccore switches
 mode --> modedet --> pd, bpsel, lpsel  (high: operate, mid: test = lp out, low: power-down)
 bias (beta multiplier, res_high_po, start-up) --> ib1, ib2 --> op-amps
```

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit
6251cd5 with shared/ beside it (`signoff run` on each configuration:
signoff/volbiq.toml, every bench at tt, ss_cold (ss, 1.62 V, -20 C, res/cap
high) and ff_hot (ff, 1.98 V, 85 C, res/cap low), with the mismatch samples
the specification names; and each drawn leaf's own configuration). Every leaf
is **extracted** (capacitance only): sccore, clkgen, bias and modedet as
signoff extracts them, the op-amp as Magic extracts it with its parallel
fingers merged (scripts/extract.tcl); the wires between blocks are the
floorplan's estimated loads (spice/wires.spice). Only the output mux (two
tgates, a level above the leaves) is simulated from its schematic, which is
why signoff's table says "met on the schematic" on the whole-filter rows.
The model's figures are the **model**'s, with parameters from that run's
block simulations. Verdicts: **SIGNOFF PASS** on signoff/volbiq.toml (32 of
32 items, 3 of 3 planted faults caught), sccore.toml, opamp.toml,
clkgen.toml, bias.toml and modedet.toml. The last column gives the figure
of the previous landing (clean-clone run of ea80eba: sccore extracted, the
other leaves schematic), so that what the drawn leaves moved can be read.
The datasheet (docs/datasheet.md) gives the same figures with the pins,
modes and the trim procedure.

| row (bench) | limit | tt | worst over corners (where) | worst at ea80eba |
|---|---|---|---|---|
| f0 (ringing), 50 kHz / 1 MHz | +-1.0 % | -0.5981 / -0.5975 % | -0.638 % (ss_cold, 50 kHz) | -0.637 % |
| f0_mismatch (ringing, 6 samples, both clocks) | +-1.0 % | | -0.603 % (sample 1, 50 kHz); spread -0.603 to -0.580 % | -0.629 % |
| q_trimmed (trim), 50 kHz / 1 MHz | 4.75-5.25 | 5.026 / 5.026 (code 7) | 4.918 (ss_cold, code 6); ff_hot 4.933 (code 9) | 4.918 |
| q_trimmed_mismatch (trim, 6 samples) | 4.75-5.25 | | 5.025-5.030 | 5.022-5.029 |
| q_untrimmed (trim, code 8, stretch, reported) | none | 4.810 | 4.524 (ss_cold) to 5.123 (ff_hot) | 4.523 to 5.123 |
| trim_code_nominal (trim) | 6-10 | 7 | tt only | 7 |
| settling (integ), A / B | <= 350 ns | 216.3 / 206.6 ns | 337.1 ns (ss_cold, A) | 324.3 ns |
| phase_margin (integ), four loops | >= 60 deg | 68.65-71.34 deg | 63.32 deg (ff_hot) | 63.31 deg |
| thd (thd, 1.62 V, 0.85 Vpp), 50 kHz / 1 MHz | <= -46 dB | -99.5 / -103.6 dB | -91.9 dB (ff_hot, 50 kHz) | -66.1 dB (plain transform, before review E1) |
| thd_swing (thd, 1.62 V) | >= 0.8 Vpp | 0.853 Vpp | 0.852 Vpp (ss_cold) | 0.851 Vpp |
| noise (noise, 85 C, estimate) | <= 150 uV rms | 122.7 uV | 134.1 uV (ff_hot) | 136.5 uV |
| mode_low (mode), up / down | 10-40 % | 25.3 / 24.8 % | 21.7 % (ff_hot) to 28.8 % (ss_cold) | 21.8 to 28.5 % |
| mode_high (mode), up / down | 60-90 % | 74.6 / 74.5 % | 64.3 % (ss_cold) to 84.4 % (ff_hot) | 64.3 to 84.4 % |
| mode_low / mode_high mismatch (30 samples) | as above | | 24.6-25.7 % / 74.1-74.9 % | 24.7-25.4 % / 74.3-74.8 % |
| supply_current (supply, tt only) | <= 450 uA | 402.9 uA | tt only | 398.1 uA |
| powerdown_current (powerdown, 85 C, stretch) | < 100 nA | 12.6 nA | 81.8 nA (ff_hot) | 80.6 nA |
| function_tt (bandpass, gain at fclk/50, from power-down) | 1.0-2.6 dB | 1.534 dB | tt only | 1.570 dB |
| function (bandpass, rejection at 4 fclk/50) | >= 20 dB | 25.00 dB | 24.50 dB (ss_cold) | 24.48 dB |
| startup (bias), ramp / pd release | <= 20 us | 8.43 / 0.47 us | 8.97 us (ss_cold, ramp) | 9.03 us |
| model_q (model: tester's Q against the transistors', code 8, 1 MHz) | <= 3 % | 0.557 % | 0.658 % (ff_hot) | 0.675 % |
| model_thd (model, full swing, stretch) | <= -60 dB | -95.1 dB | -88.0 dB (ff_hot) | -88.1 dB |
| logic_bench, logic_reset (logic, Icarus) | 0 / 0 | 0 / 0 | no corner | 0 / 0 |
| flow_violations (flow, trim register, routed) | 0 | 0 | slow and fast libraries | 0 |
| flow_slack (flow, 5 % derate) | >= 0 ns | 0.072 ns worst (fast, hold) | slow and fast libraries | 0.072 ns |
| clock_nonoverlap (clkgen, project row) | >= 2.6 ns | 12.00 ns | 9.18 ns (ff_hot) | 6.76 ns (schematic clkgen, 1 ns step) |
| clock_lead (clkgen, project row) | >= 2.6 ns | 6.08 ns | 4.69 ns (ff_hot) | 2.80 ns (1 ns step, before review E2) |
| ringing_fit, ringing_fit_mismatch (project rows) | <= 1 uV rms | 0.023 / 0.167 uV (50 kHz / 1 MHz) | 0.345 uV (sample 1, 1 MHz) | 0.037 uV |
| trim_fit, trim_fit_mismatch (project rows) | <= 10 uV rms | 0.034 uV | 0.796 uV (sample 1) | 2.40 uV |
| thd_rest (project row) | <= -90 dB | -137.5 / -112.6 dB | -106.2 dB (ff_hot, 1 MHz) | not run |
| trim_procedure, trim_procedure_fit (project rows, tt) | <= 0.2 % / <= 10 uV | 0.013 % (4.8102 / 4.8095), 0.135 uV | tt only | not run |
| ratios (sccore.toml) | <= 0.2 % | | 0.069 % (worst corner) | 0.069 % |
| opamp_pm (opamp.toml: A's transfer loop on the extracted core) | >= 60 deg | | 63.76 deg (ff_hot) | not run |
| opamp_rz (opamp.toml: extracted Rz against one strip) | +-3 % | 0 % | 0 % at every corner | not run |

What the drawn leaves moved: settling at ss_cold by +12.8 ns (the extracted
op-amp's own capacitances; 12.9 ns of margin left), noise at ff_hot by
-2.4 uV, the THD record's THD at ff_hot to -91.9 dB (the fit of review E1;
the plain transform of the same record reads -66.0 dB at ff_hot), clock
non-overlap and lead up with the drawn clock generator's slower lines at
the deck's 50 ps step (review E2), supply current by +4.8 uA. The records
on the drawn leaves needed other simulator settings: docs/failures.md, "The
drawn leaves and the whole filter on them", and the [spice] comment of
signoff/volbiq.toml (the trapezoidal rule, slightly damped, with reltol
3e-4 and a 5 ns step ceiling at 1 MHz; gear at 50 kHz).

The extracted array (`ratios` bench): CI1 8,939 fF at tt (7,828 fF at
ff_hot, 10,139 fF at ss_cold); the extraction adds about 6.8 fF of plate wiring to
each 8 um unit and 0.55 fF to each sixteenth unit, so that the tester's Q at
code 8 reads 4.81 at tt and the trim picks code 7.

The noise figure is an estimate (ngspice has no periodic noise analysis): at
85 C it is kT/C through the loop, the op-amps' noise frozen on the branch
capacitors through the loop, and op-amp A's direct output noise, summed in
power; at ff_hot 88.6, 61.5 and 79.6 uV (`signoff sim signoff/volbiq.toml
noise --corner ff_hot` at commit 15fcfea, extracted leaves; the clean-clone
run of 6251cd5 reads 134.1 uV total).

### CI time

That clean-clone run of 6251cd5 took **1,171 s wall and 6,174 CPU-s** (user +
sys of its children, printed by `.ci/run`) on this 8-core machine, against
the budget of 30 minutes and 10,000 CPU-s. A second clean-clone run, of
aaec1e1 (the layout scripts' drawing helpers moved into one file, every
drawn cell the same; docs), run as CI runs it (CI=true, an empty HOME,
shared/ copied beside): **1,194 s wall and 6,404 CPU-s**, SIGNOFF PASS on
all six, every figure in the tables above equal at the precision shown.
The previous landing's run (ea80eba,
one leaf drawn) took 983 s and 6,657 CPU-s. On the drawn leaves a whole-filter
cycle costs more (five more extracted netlists, reltol 3e-4 and a 5 ns step
ceiling at 1 MHz: the `trimproc` record of 762 cycles alone ran 6 minutes); what paid for it: the op-amp's fingers merged in its netlist (a
30-cycle run 21.3 -> 7.7 CPU-s) and the records read in linear time
(measure::read_columns: a 173,000-row record in 0.95 s instead of minutes).
Two earlier clean-clone runs of this issue failed on records that held
numerical jumps (799eb03: 1,642 s wall, 7,659 CPU-s; 8d4e38a: 1,351 s,
7,038 CPU-s; docs/failures.md). On 2 cores the 6,174 CPU-s are about 52
minutes. No row, sample count, specified cycle count or limit was changed.

Design notes against the plan's budgets: the op-amps carry a 60 uA tail and a
125 uA output stage, with a 6 pF output shunt, to meet the noise row (the
plan's 30/100 uA missed it); the filter draws 403 uA at tt against the 450 uA
limit (the plan's budget was 300 uA). The high inverter of the mode detector
uses an lvt PMOS (a regular one could not trip above 50% of vdd). The core's
switches are 5/10 um lvt pairs (1.6 kOhm at ss_cold, mid-supply). Power-down
leaves the op-amp outputs where their leakage puts them (0.03-0.8 V across
the corners), so the filter rings out after release: the wake-up to 1 % of
the final tone is 365-439 cycles at 1 MHz and 341-440 at 50 kHz (`make
wakeup` at 6c52ae3, leaves on their schematics, not rerun on the drawn
leaves; docs/wakeup.md; review L5); the trim procedure waits 600 cycles and
the `bandpass` bench 550.

## The drawn leaves

Every leaf is drawn by a short Magic Tcl script in `layout/` (`make layout`,
or `make layout LAYOUT_CELLS=CELL`), with the kit's device generators and the
script's own straight wires, and signed off alone by `signoff/CELL.toml`
(kind analog, the three corners: DRC in KLayout's deck and Magic's, LVS
against the xschem netlist, capacitance extraction, one row on the block,
one planted layout fault). In `signoff/volbiq.toml` each leaf has its
`layout` key, so every whole-filter bench simulates the extracted leaves
(capacitance only); the schematics' estimated wire loads are gone, and the
wires between blocks are estimated from the floorplan below. The pictures
are generated from the built GDS by `$PYTHON_EXE scripts/layout_png.py GDS
PNG` and committed with their generator.

| leaf | drawn as | size (um) | area (um^2) | row on the block alone | planted fault (caught by) |
|---|---|---|---|---|---|
| sccore | two common-centroid groups (A: CI1 64, Cl2 8, Cin 2 units; B: CI2 64, Cl1 8) split by agnd dummies; the 33 sixteenth units in a ringed 5 x 7 array; the 24 switches and 4 trim inverters in one row below | 309.5 x 164.7 | 50,975 | `ratios` (<= 0.2 %) | one CI2 unit's top plate onto vg1 (LVS) |
| opamp | rows of generator fingers: input pair and PMOS mirror each interdigitated about one centre (ABBA) with dummies and a guard ring, the NMOS mirror devices from one unit on one row with dummies; Rz one straight res_high_po strip W 1.41 L 4 between dummy strips; Rf folded (ten L 20 pieces) with a dummy strip each side; Cc, Co, Cf as MIM units beside the devices, not over the input pair | 196.9 x 121.6 | 23,942 | `opamp_pm` (A's loop in its transfer feedback on the extracted core, >= 60 deg), `opamp_rz` (extracted Rz against one schematic strip, +-3 %) | Rz folded in three pieces (`opamp_rz`: LVS matches, Rz +47 %) |
| clkgen | two mirrored gate rows in one nwell, the eight phase lines leaving on one side, matched | 58.1 x 23.75 | 1,380 | `clock_nonoverlap` (>= 2.6 ns) | p and pb lines given each other's driver (LVS) |
| bias | PMOS mirror interdigitated A B C D D C B A, NMOS mirror with MN1 at the centre, dummies at the row ends; R1 one straight res_high_po strip between dummy strips; start-up and pd devices beside | 70.2 x 35.8 | 2,514 | `startup` (<= 20 us) | MP3's finger on ib2 (LVS) |
| modedet | PMOS row over NMOS row, one metal3 bus a net; mode in on the left, pd and the four selects out on the right | 37.1 x 33.4 | 1,240 | `mode_low`, `mode_high` (10-40 %, 60-90 % of vdd) | MNL2's source on the node between MNL1 and MNL2 (LVS) |

Extracted against schematic, the resistors above all: the op-amp's Rz
(one strip) reads 0 % from one schematic strip at every corner (`opamp_rz`,
CI run of 6251cd5); the bias current, set by the bias's R1 (one strip),
reads 5.114 / 3.640 / 7.676 uA extracted against 5.119 / 3.643 / 7.686 uA
on the schematic at tt / ss_cold / ff_hot (`signoff sim signoff/bias.toml
bias_alone --corner C` with and without `--schematic`, tree of c9739d4).
The op-amp's Rf, folded in ten pieces, carries no DC current (it filters
the mirror's gate with Cf); its head resistances (about 4 %, design review
B5) were not checked by a run. The areas above are signoff's `area_um2`
figures of the same CI run. The drawing helpers that every script uses
(boxes, contacts, via1, port labels) are in `scripts/magic_draw.tcl`.

![sccore, the drawn array](docs/sccore-layout.png)
![opamp](docs/opamp-layout.png)
![clkgen](docs/clkgen-layout.png)
![bias](docs/bias-layout.png)
![modedet](docs/modedet-layout.png)

## Floorplan

The levels above the leaves (biquad, volbiq: the output mux's two tgates and
the four agnd MIMs) are not drawn. The blocks are placed by their drawn
sizes, in sccore's coordinates (um, x right, y up); the two op-amps sit under
the core with their inputs at their top edge, so that each virtual ground is
one straight drop from its bus; the clock generator, turned so that its
phase lines face up, sits under the clock lines between them.

```
 y 153.2 +------------------------------ sccore 309.5 x 164.7 ------------------------------+
         |  Cd array | group A (CI1 Cl2 Cin)            | group B (CI2 Cl1)                    |
    40.9 |           | === vg1 bus, m4, x -7..111 ===   |   === vg2 bus, m4, x 134..224 ===    |
    28.5 |  bp, lp, in, agnd buses, m3 (bp x -24..160, lp x 92..222)                          |
   -11.5 +-- switch row; clock lines (m3, y -5.0 .. -11.3); trim lines ------------------------+
          . . . channel y -11.5 .. -16.5: lp, ib1, ib2, pd on m2; clock risers and vg drops cross it
   -16.5 +---- opamp A, turned 180 ----+ clkgen +- bias -+ +---- opamp B, mirrored top-bottom ----+
         | out (-76)     inn (98)  ib  | (turned| 70x36  | | ib  inn (220)              out (394) |
         |                             |  90)   +--------+ |                                     |
         |                             +--------+ agnd   | |                                     |
         |                             |modedet|mux MIMs | |                                     |
  -138.1 +-----------------------------+--------+--------+-+-------------------------------------+
       x -90.6                     106.2  107   135   205.2 211.8                             408.6
```

Block outline 499.2 x 291.3 um (0.145 mm^2): A x -90.6..106.2 and B x
211.8..408.6, y -138.1..-16.5; clkgen x 107.0..130.7, y -74.6..-16.5; bias x
135.0..205.2, y -52.3..-16.5; modedet x 107.0..144.1, y -111.4..-78.0; the
mux x 146..158, y -104..-96; the agnd MIMs x 158.5..211, y -56..-108.4.

Each wire between blocks is one capacitor to vss in `spice/wires.spice`
(used by biquad.spice, volbiq.spice and the integ and opamp_pm decks), from
its Manhattan length along the channels and Magic's sky130A per-um
capacitance to substrate (m2 0.3 um 80.8, m3 0.3 um 85.7, m4 0.4 um 76.7,
m5 1.6 um 87.8 aF/um); coupling to the wires crossed is not counted:

| wire | route | metal, length | load |
|---|---|---|---|
| vg1 | vg1 bus (y 40.9) straight down at x 98 to A's inn | m5 72.6 um | 6.4 fF |
| vg2 | vg2 bus (y 34.9) straight down at x 220 to B's inn | m5 66.6 um | 5.9 fF |
| bp | A's out up the core's left side and along y 28.5 to the bus; from the bus down at x 131.5 to the mux | m4 212.6, m5 40.0 um | 19.8 fF |
| lp | B's out along the channel to x 222, up into the bus; from the bus down at x 133.5 to the mux | m4 113.6, m2 172.0, m5 80.1 um | 29.6 fF |
| p1 .. p2eb | risers from clkgen's top edge to each core line | m4 11.5 .. 5.2 um | 0.9 .. 0.4 fF |
| ib1, ib2 | bias up to the channel, along it, down to A's and B's ib | m3 34.8 + m2 66.2; m3 36.0 + m2 48.8 um | 8.3, 7.0 fF |
| pd | one tree from modedet to clkgen, bias, A and B | m2 279.6 um | 22.6 fF |
| bpsel .. lpselb, out | modedet to the mux; the mux to the block's edge | m2 4 um each; m4 38.1 um | 0.3 fF each; 2.9 fF |
| clk, mode | the block's edge to clkgen and to modedet | m4 64.2, 44.6 um | 4.9, 3.4 fF |

agnd is not loaded there: its wires sit on 5 pF of decoupling. The virtual
grounds' 6 fF stand beside CI's 8.9 pF and the op-amp's own input
capacitance; the outputs' 20-30 fF beside the pin's 1 pF.

## Commands

Set-up and the main job (the whole filter's band-pass run at tt, from
power-down, tones at fclk/50 and 4 fclk/50, fclk 1 MHz, reset code 8):

    make netlist        # xschem leaves -> build/netlist/CELL.spice
    make layout         # layout/CELL.tcl in Magic -> build/layout/CELL.gds, every leaf;
                        # then scripts/extract.tcl -> build/layout/opamp.merged.spice
    make demo           # prints gain_db and reject_db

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
corner through `signoff sim` for the parameters, then the frequency sweep of
bp and lp at both clocks, THD against amplitude and the tester's trim search
over every code; about 10 minutes; figures in docs/model.md), and the
datasheet's curves from them (gnuplot, docs/*.png):

    make model          # after make netlist layout
    make model-thdrow   # the model's THD at the thd row's conditions (1.62 V, 0.85 Vpp,
                        # both clocks, each corner) -> build/model/thdrow.dat
    make datasheet

The wake-up time after a long power-down, outside CI (figures in
docs/wakeup.md):

    make wakeup

The crossings, outside CI (each block's shortest bench at the four crossings
of supply, temperature and passives beyond the sign-off corners; figures in
docs/crossings.md, record in build/crossings/record.txt):

    make crossings      # after make netlist layout; at most 2 runs at a time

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
  `wires.spice`, the floorplan's estimated loads of the wires between blocks.
- `benches/` plain ngspice decks (integ, clkgen, mode, bias, bandpass,
  supply, powerdown) and Tcl command benches (ringing, trim, thd, noise, and
  ratios on sccore alone).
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
  `clkgen.tcl`, `bias.tcl`, `modedet.tcl`; `make layout` writes
  build/layout/CELL.mag and .gds); `scripts/extract.tcl` writes the op-amp's
  netlist for the whole-filter benches (Magic's extraction with parallel
  fingers merged); `docs/CELL-layout.png` are generated from the GDS by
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
  source on the wrong strip (caught by LVS); `tests/cases/model/` two deliberate bugs of the
  model that its unit tests must refuse.
- `signoff/` the configurations (volbiq.toml, the whole filter; sccore.toml,
  opamp.toml, clkgen.toml, bias.toml, modedet.toml, each drawn leaf's DRC, LVS,
  extraction, its row and its planted layout fault), the locked limits' equal
  copy, `pending`.
- `crossings/` the crossings' configuration (includes signoff/volbiq.toml,
  adds four corners; outside signoff/ so that CI does not run it).
- `docs/` the review table (`review.md`), design failures (`failures.md`), the
  trim register's description (`trim-register.md`), the crossings' figures
  (`crossings.md`), the datasheet (`datasheet.md`), the model's long runs
  (`model.md`, generated by scripts/model_report.tcl), the wake-up runs
  (`wakeup.md`).
