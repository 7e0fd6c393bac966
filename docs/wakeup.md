# Wake-up time after power-down (design review L5)

The time from the mode pin's release (power-down to operate) to the moment
from which the band-pass output's tone stays within 1 % of its final
amplitude, after a long power-down, at both clock ratios.

## The run

`make wakeup CROSSINGS_JOBS=3` (scripts/wakeup.tcl), outside CI, at commit
0e8ada1d53e00b1515103156c9279f4ffaa6e69e (branch `f1-reruns`; no uncommitted
change to a tracked file, as the record's commit line says): the `wakeup`
bench (benches/wakeup.tcl) through `signoff sim wakeup/volbiq-wakeup.toml
wakeup --corner C --samples 0 --at fclk=F --at ratio=R` at tt, ss_cold and
ff_hot, 1 MHz and 50 kHz, ratio low (R = 0) and high (R = 1): 12 runs, three
at a time, ratio low's first; record in build/wakeup/record.txt (not
committed): 12 runs, 0 failed. Time (`/usr/bin/time -v` around the make
target): 846 s wall (the script's own wall print 839 s; the rest is its
netlist and layout prerequisites), 2,454 CPU-s (2,436.5 user, 17.4 system);
a run 223-266 s at ratio low, 163-187 s at ratio high.

wakeup/volbiq-wakeup.toml includes signoff/volbiq.toml, so the cells, the
corners and the simulator options are the sign-off's: every leaf
**extracted** (capacitance only: sccore, tgate, clkgen, bias and modedet as
signoff extracts them, the op-amp as Magic extracts it with its fingers
merged); signoff sim's last line names no leaf run on its schematic. The
wires between blocks are the floorplan's estimated loads (spice/wires.spice;
the macro is not drawn). No mismatch sample was run.

Each run:
1. the state a long power-down leaves: an operating point of the whole filter
   with the mode pin low (every capacitor open); bp, lp, vg1, vg2 read from it
   (but see "The power-down state" below: at tt and ss_cold this point is the
   simulator's, not the leakage's);
2. the release: `.ic` on those four nodes at those levels, the mode pin raised
   at 1 us (0.1 us ramp through 10 kOhm), a 0.1 V tone at `in` from t = 0, at
   fclk/50 at ratio low and fclk/25 at ratio high, trim code 8; 1000 clock
   cycles at ratio low, 500 at ratio high (the envelope's time constant is
   about 80 and 40 cycles);
3. bp, held in p2, sampled at the end of each p2 from the first cycle after
   the release; `measure::wakeup` (scripts/measure.tcl; unit tests
   tests/wakeup.test): the tone's amplitude over each period of the tone (50
   or 25 samples, a one-period DFT, which drops a constant level exactly), and
   the first sample from which every later period's amplitude lies within 1 %
   of the last period's. The time is that period's end less the release; the
   record must hold 100 (ratio high 50) more samples and move by less than
   0.25 % over its last 100 (50), else the run fails.

## Figures

| corner | ratio | power-down state bp / lp / vg1, vg2 (V) | 1 MHz | 50 kHz | final amplitude (mV, 1 MHz / 50 kHz) |
|---|---|---|---|---|---|
| tt (1.8 V, 27 C) | low | 1.230 / 1.238 / 0.898 | 404 us (403.9 cycles) | 6.82 ms (340.9 cycles) | 120.41 / 120.41 |
| tt | high | 1.227 / 1.234 / 0.898 | 217 us (216.9 cycles) | 3.44 ms (171.9 cycles) | 118.96 / 118.87 |
| ss_cold (1.62 V, -20 C) | low | 1.030 / 1.035 / 0.810 | 383 us (382.9 cycles) | 5.80 ms (289.9 cycles) | 113.14 / 113.13 |
| ss_cold | high | 1.030 / 1.035 / 0.810 | 204 us (203.9 cycles) | 2.92 ms (145.9 cycles) | 111.91 / 111.72 |
| ff_hot (1.98 V, 85 C) | low | 0.090 / 0.077 / 0.239 | **442 us (441.9 cycles)** | 8.34 ms (416.9 cycles) | 128.36 / 128.36 |
| ff_hot | high | 0.079 / 0.066 / 0.236 | **218 us (217.9 cycles)** | 4.22 ms (210.9 cycles) | 126.73 / 126.67 |

Each record reaches its steady state: after the wake-up point it holds 558
to 710 more cycles at ratio low and 282 to 354 at ratio high, about seven of
the envelope's time constants or more; the amplitude moves by at most
0.0045 % over the last 100 (50) samples (`amp_end_dev_pct`, against the
bench's 0.25 %); and the final amplitude at 1 MHz and at 50 kHz agrees within
0.012 % at ratio low and 0.17 % at ratio high (ss_cold; no start transient
left at that level, so the difference is the two clocks' own, not looked
into).

The wake-up is a count of clock cycles: the loop's poles and the tone are
fixed fractions of fclk. Ratio high's figures are about half of ratio low's,
as its envelope's time constant is. Within a ratio the figures spread by up
to 93 cycles between the clocks at one start state (ss_cold, ratio low: 382.9
at 1 MHz, 289.9 at 50 kHz). The records show where: the error of each
period's amplitude against the final one starts positive (the start
transient adds to the tone), crosses zero and undershoots before it decays.
At ss_cold, 1 MHz, the first period reads +70 %, and the undershoot reaches
-4.3 % about 200 cycles after the release and is under 1 % only from 383; at
50 kHz the first period reads +133 % and the undershoot only -0.33 %, so the
figure is the end of the overshoot, 290 cycles. The first periods differ
between the clocks from the same state (first period's amplitude 192 against
263 mV at ss_cold, 353 against 387 mV at tt); the release falls at the start
of a p1 phase, which lasts 0.5 us at 1 MHz, about the bias's release time
(0.41-0.52 us to 2 % at the sign-off corners: Crossings, section "Against the
sign-off corners"), and 10 us at 50 kHz. That this sets
the difference was not tested. The 1 % figure thus moves by the length of an
undershoot lobe when the first cycles change; the wait below is set with
that in mind.

## The power-down state

In power-down bp, lp, vg1 and vg2 are joined to the rest only through off
devices and open capacitors, so the operating point balances the leakage of
reverse-biased junctions and off channels against ngspice's gmin (1e-12 S),
which stands beside each junction in every run. The records' levels are far
from those of the run of 6c52ae3 on the schematic leaves (tt 0.428 / 0.286 /
0.898 V, ss_cold 0.811 / 0.812 / 0.810 V, ff_hot 0.035 / 0.023 / 0.232 V);
a smoke run at tt, ratio high had read the 1.22 / 1.23 V now recorded at
both ratios. Operating points of the records' own power-down decks by hand
(build/wakeup/runs/*/spec/wakeup/*/wakeup_op.sp with `option gmin` set before
`op`, or with the leaves' xschem netlists, build/netlist/, in place of the
configured cells; about 2 s each, 0e8ada1's tree) show what sets them:

| deck, ratio low | gmin 1e-12 S (the runs) | 1e-13 | 1e-14 | 1e-15 | 1e-16 to 1e-18 |
|---|---|---|---|---|---|
| tt, extracted: bp / lp / vg1 (V) | 1.230 / 1.238 / 0.898 | 0.854 / 0.853 / 0.880 | 0.028 / 0.020 / 0.700 | 0.019 / 0.012 / 0.198 | 0.018 / 0.011 / 0.185-0.186 |
| tt, schematic leaves | 0.349 / 0.208 / 0.898 | | | | 0.019 / 0.012 / 0.191 (1e-18) |
| ff_hot, extracted | 0.090 / 0.077 / 0.239 | | 0.031 / 0.021 / 0.160 | | 0.031 / 0.021 / 0.159 (1e-16) |
| ff_hot, schematic leaves | 0.036 / 0.025 / 0.243 | | | | 0.034 / 0.024 / 0.171 (1e-18) |
| ss_cold, extracted | 1.030 / 1.035 / 0.810 | 1.039 / 1.044 / 0.810 | 1.014 / 1.019 / 0.810 | 0.508 / 0.502 / 0.812 | 1.101, 1.061, 1.056 (bp) |
| ss_cold, schematic leaves | 0.719 / 0.693 / 0.810 | | | | 1.188 / 1.117 / 1.150 (1e-18) |

- At tt gmin, not the circuit's leakage, sets the recorded state: 1.23 V at
  the default gmin, 0.018 V once gmin is 1e-16 S or less, where the extracted
  and the schematic leaves agree (0.018 and 0.019 V). At the default gmin
  the level is a divider of gmin conductances, set by the junctions each
  netlist puts on bp and lp, and the two netlists differ (1.230 against
  0.349 V); which junctions weigh most was not traced. The move from the old
  0.428 V to 1.230 V comes with the extracted netlists at the default gmin,
  not with a change of the leakage.
- At ff_hot (85 C) the leakage dominates from gmin 1e-14 S down: the outputs
  rest near vss (0.031 V extracted, 0.034 V schematic); the default gmin
  moves them by 0.06 V.
- At ss_cold (-20 C) no gmin gives a level that stays put (1.01-1.10 V, but
  0.51 V at 1e-15 S; the schematic leaves 1.19 V at 1e-18 S): the leakage is
  too small for the operating point to fix the level. On silicon the outputs
  would stay near wherever power-down found them for a very long time.
- At ratio high the same holds (tt 0.016 / 0.009 / 0.163 V and ff_hot 0.028 /
  0.018 / 0.136 V at 1e-18 S; ss_cold 1.05 V).

So the records' figures are wake-ups from the simulator's state at each
corner: tt and ss_cold from about 0.2-0.4 V above agnd, ff_hot from near vss.
Two runs by hand bracket the tt figure, with the records' own release deck
(tt, 1 MHz; only the `.ic` line changed; ngspice alone, one thread,
128-262 CPU-s each):

| start | ratio low | ratio high |
|---|---|---|
| the records' state (gmin 1e-12 S): bp 1.230 / 1.227 V | 403.9 cycles | 216.9 cycles |
| the leakage's state (gmin 1e-18 S): bp 0.018 / 0.016 V, lp 0.011 / 0.009 V, vg 0.185 / 0.163 V | 392.9 cycles | 169.9 cycles |
| agnd on all four nodes (0.9 V) | 386.9 cycles | 194.9 cycles |

A start near vss at tt (the leakage's state) wakes within the same range
as the records, and below ff_hot's 441.9 cycles from a similar start.

## The wait in the trim procedure

After raising the mode pin from power-down, the tester waits at least **600
clock cycles** (600 us at 1 MHz, 12 ms at 50 kHz) before its first reading.
The worst figure above is 441.9 cycles at ratio low (ff_hot, 1 MHz) and 217.9
at ratio high; the starts by hand at tt (near vss, at agnd) read 386.9-392.9
cycles. 600 cycles leaves 158 cycles, two envelope time constants, over the
worst for a state the runs did not show (a level at ss_cold other than the
simulator's, a temperature between the corners, mismatch, which was not
run). The `bandpass` bench's 550-cycle wait is longer than every figure
above.

## Before the power-down header

The same bench on the op-amp of commit 0dec0e9 (no header: M6's leakage
pulled the outputs up in power-down), at tt, ratio low only, sccore
extracted and the other leaves on their schematics: `signoff sim
wakeup/volbiq-wakeup.toml wakeup --corner tt --samples 0 --at fclk=F` with
that op-amp's schematic netlist in build/netlist. Its power-down state, bp
1.744 V, lp 1.758 V, vg1 and vg2 0.898 V, was the one the design review
gave (1.74 V and 1.76 V). Wake-up **510 us (509.9 cycles) at 1 MHz, 9.68 ms (483.9 cycles)
at 50 kHz**, final amplitude 119.69 / 119.67 mV: a start near the upper rail
also stays inside the 600-cycle wait.

## What would shorten it

A change that starts the integrators at agnd after power-down (switches
that hold bp, lp, vg1 and vg2 at agnd while pd is high) would give the
figure of the start from agnd above, 386.9 cycles at tt, 1 MHz, ratio low
(194.9 at ratio high), against 403.9 (216.9) from the recorded state at tt
and the worst 441.9 (217.9, ff_hot): the tone's own start from rest, about
12 % (ratio high 11 %) shorter than the worst, as far as the tt run shows (a
start from agnd at ff_hot or ss_cold was not run). It was not tried: the
switches would sit on the virtual grounds in operation (leakage and charge
injection on the Q and f0 rows) for that gain.
