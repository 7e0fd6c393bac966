# volbiq_trim: the trim register

The register that holds the 4-bit damping code (architecture section 2),
`rtl/volbiq_trim.sv`, synthesisable SystemVerilog. In the whole-filter
simulations the trim bits stay static pins of `volbiq`, set by the benches;
the register is judged by its own bench around the discrete-time model and by
the stock OpenROAD flow.

## Pins

| pin | dir | what |
|---|---|---|
| `clk` | in | the filter's clock: high is p1 (the damping branch Cd transfers into integrator A), low is p2 (Cd's plates both at agnd) |
| `rst_n` | in | asynchronous, active low: `trim` = 8 (4'b1000) at once, without a clock |
| `trim_in[3:0]` | in | the code to load; held steady by the host while `trim_we` is high |
| `trim_we` | in | write strobe, asynchronous to `clk` |
| `trim[3:0]` | out | the damping code to sccore's trim switches (damping = 18 + code sixteenth units) |

## Rules

- It changes `trim` only on the clock edge that starts the phase in which no
  damping branch transfers: the **falling** edge of `clk` (start of p2). The
  new code then has half a period to settle before the next p1.
- **`trim_we` is asynchronous to `clk`.** The host holds `trim_we` high, and
  `trim_in` steady, for at least three `clk` periods (60 us at 50 kHz, 3 us at
  1 MHz), and holds `trim_we` low for at least three `clk` periods between
  strobes and after `rst_n` rises. The block synchronises `trim_we` (two
  flip-flops), loads `trim_in` once for each strobe on the rising edge it
  detects, and ignores a strobe held longer. A shorter strobe is not
  guaranteed to load (second review, case S2: a 2 us strobe at 50 kHz is
  missed about nine times in ten).
- **Reset:** `trim_we` is ignored while `rst_n` is low, and a strobe that is
  still high when `rst_n` rises **does not load**: the host raises a new
  strobe after `trim_we` has been low for three periods.
- Its self-checking bench applies the minimum strobe at random clock phases,
  at 50 kHz and at 1 MHz, and changes `trim_in` after the strobe falls, so a
  late load of a changed `trim_in` is caught; a reset test in Icarus fails on
  any unknown output.

## How it is built

- Synchroniser and edge detector on the **rising** edge of `clk`: `we_s1`
  (first stage, a whole period to resolve), `we_s2` (the synchronised
  strobe), `we_s3` (`we_s2` a period late). `load = we_s2 & ~we_s3` is high
  for exactly one period after each rising edge of the strobe, so it covers
  exactly one falling edge: one load a strobe.
- `trim` on the **falling** edge: `trim <= trim_in` when `load`.
- Latency: `we_s1` sees the strobe at most one period (plus its setup window,
  if it goes metastable and resolves late) after it rose, `we_s2` a period
  later, and `trim` loads half a period after that: at most **2.5 periods**
  after `trim_we` rose, and at least 1.5 periods less the window. That is
  inside the host's 3-period strobe, so `trim_in` is sampled while it is
  guaranteed steady, and needs no synchroniser of its own. With all three
  stages on the falling edge the load would come up to 3 periods after the
  strobe rose, at the very end of it.
- Reset sets the three synchroniser stages to 1, as if a strobe had already
  been seen: that is what makes a strobe held through reset not load. At the
  release every flip-flop's D equals its reset value (`load` is 0, so `trim`'s
  D is `trim`; `we_s2`'s D is `we_s1` = 1; `we_s3`'s D is `we_s2` = 1), so a
  release close to a clock edge cannot change a state, and `rst_n` needs no
  synchroniser (only `we_s1`, the first stage, takes a value from `trim_we`).
- Synthesised (sky130hd, `make flow`): 7 flip-flops (3 negative-edge with
  reset, 4 with set), 4 multiplexers, a NOR and an inverter.

## Timing

| | 1 MHz | 50 kHz |
|---|---|---|
| minimum strobe (high), minimum gap (low) | 3 us | 60 us |
| load after `trim_we` rises | 1.5-2.5 us | 30-50 us |
| `trim` settles before the next p1 | 500 ns available | 10 us available |

Flow constraints (`flow/volbiq_trim.sdc`): clock 100 ns (ten times the
fastest), `trim` leaves on the falling edge and must arrive 20 ns before the
next rising edge (0.05 pF load); `trim_we`, `trim_in`, `rst_n` are false paths,
with the reasons above (the first synchroniser stage is the one unconstrained
endpoint, which `benches/flow.tcl` expects by name and counts any other).

## Checks

- `logic` bench (`benches/logic.tcl`, `benches/logic_tb.sv`,
  `benches/logic_q.sv`; `make logic`): Icarus, the register's `trim` driving
  the model's `trim`. At 1 MHz and at 50 kHz: the sixteen codes in a random
  order (fixed seed), each by one minimum strobe (the first four just after
  and before each clock edge, the rest at random phases), `trim_in`
  complemented as the strobe falls; three back-to-back strobes (three periods
  high, three low); a reset at a random phase (trim 8 at once), a strobe
  wholly inside reset and one held through the release (neither loads), then a
  strobe after three low periods (loads). Checks: every change of `trim` at a
  falling edge; exactly one change for each strobe, to its code, between its
  rise and its fall; after each write the tester's Q through the model (test
  mode, out pin; a tone at fclk/50.27 on two DC levels, 1500 cycles to settle
  and a 1000-cycle least-squares fit at each level) within 1.5 % of the
  code's expected Q from the same parameter file (one code step is about
  3.8 %). Prints `failures`. The reset test: inputs unknown, `rst_n` falls
  before any clock (trim must be 8), unknown then random inputs in reset,
  release at a random phase with `trim_in` unknown; from then on every clock
  edge counts unknown bits of `trim` and `out_z` and a non-finite `vout`:
  `x_after_reset`.
- `flow` bench (`benches/flow.tcl`, `flow/`; `make flow`): the stock ORFS
  flow on sky130hd to 6_final, then `flow/sta.tcl` in OpenROAD on the routed
  database and the flow's extraction at the slow (ss, 1.60 V, -40 C) and fast
  (ff, 1.95 V, -40 C) libraries with a 5 % derate. Prints `violations` and
  `slack_ns` and each corner's parts.
- Planted fault `tests/faults/trim_load_every_clock.patch`: `load = we_s2`
  (a level, not its edge): caught by `logic_bench`.
