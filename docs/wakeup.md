# Wake-up time after power-down (design review L5)

The time from the mode pin's release (power-down to operate) to the moment
from which the band-pass output's tone at fclk/50 stays within 1 % of its
final amplitude, after a long power-down.

## The run

`make wakeup` (scripts/wakeup.tcl), outside CI: the `wakeup` bench
(benches/wakeup.tcl) through `signoff sim wakeup/volbiq-wakeup.toml wakeup
--corner C --samples 0 --at fclk=F` at tt, ss_cold and ff_hot, 50 kHz and
1 MHz, two runs at a time; record in build/wakeup/record.txt (not committed).
wakeup/volbiq-wakeup.toml includes signoff/volbiq.toml, so the cells, the
corners and the simulator options are the sign-off's: sccore is the
**extracted** drawn array (capacitance), opamp, tgate, clkgen, bias and
modedet are **schematic**. No mismatch sample was run.

Each run:
1. the state a long power-down leaves: an operating point of the whole filter
   with the mode pin low (every capacitor open: the state after any power-down
   long against its leakages' time constants; ngspice's gmin of 1e-12 S
   stands beside each junction, as in every run); bp, lp, vg1, vg2 read from it;
2. the release: `.ic` on those four nodes at those levels, the mode pin raised
   at 1 us (0.1 us ramp through 10 kOhm), a 0.1 V tone at fclk/50 at `in` from
   t = 0 (as the `bandpass` bench's), trim code 8, 1000 clock cycles;
3. bp, held in p2, sampled at the end of each p2 from the first cycle after
   the release; `measure::wakeup` (scripts/measure.tcl; unit tests
   tests/wakeup.test): the tone's amplitude over each period of fclk/50 (50
   samples, a one-period DFT, which drops a constant level exactly), and the
   first sample from which every later period's amplitude lies within 1 % of
   the last period's. The time is that period's end less the release; the
   record must hold 100 more samples and move by less than 0.25 % over its last
   100, else the run fails.

## Figures

Run of commit 6c52ae3 (the op-amp with its power-down header, powerdown
attempt 1 in docs/failures.md), `make wakeup`, 1,231 s wall for the six runs.

| corner | power-down state bp / lp / vg1, vg2 (V) | 1 MHz | 50 kHz | final amplitude (mV, 1 MHz / 50 kHz) |
|---|---|---|---|---|
| tt (1.8 V, 27 C) | 0.428 / 0.286 / 0.898 | **413 us (412.9 cycles)** | **8.80 ms (439.9 cycles)** | 119.70 / 119.68 |
| ss_cold (1.62 V, -20 C) | 0.811 / 0.812 / 0.810 | 365 us (364.9 cycles) | 6.82 ms (340.9 cycles) | 112.58 / 112.56 |
| ff_hot (1.98 V, 85 C) | 0.035 / 0.023 / 0.232 | 439 us (438.9 cycles) | 8.32 ms (415.9 cycles) | 127.43 / 127.41 |

The wake-up is a number of clock cycles, nearly the same at both clocks: the
loop's poles and the tone are fixed fractions of fclk (the envelope's time
constant is about 80 cycles). Its spread comes from the state power-down
leaves: at ss_cold the leakages are too small to move the outputs off agnd,
and what is left is the tone's own start (about 340-365 cycles: the floor for
any start at agnd); at tt and ff_hot the outputs rest 0.4-0.9 V off agnd and
the start error rings out with the tone's transient.

**The wait in the trim procedure:** after raising the mode pin from
power-down, the tester waits at least **600 clock cycles** (600 us at 1 MHz,
12 ms at 50 kHz) before its first reading. The worst figure of the design is
440 cycles; 600 also covers a start from the upper rail (the op-amp before
its header, next section: 510 cycles at tt), so a power-down state the
operating point did not show (a temperature between the corners, mismatch,
which was not run) stays inside it. The `bandpass` bench's 550-cycle wait is
longer than every figure of the design above.

## Before the power-down header

The same bench on the op-amp of commit 0dec0e9 (no header: M6's leakage
pulled the outputs up in power-down), at tt: `signoff sim
wakeup/volbiq-wakeup.toml wakeup --corner tt --samples 0 --at fclk=F` with
that op-amp's schematic netlist in build/netlist, other cells as above. Its
power-down state, bp 1.744 V, lp 1.758 V, vg1 and vg2 0.898 V, is the one the
design review gave (1.74 V and 1.76 V): the operating point stands for a long
power-down. Wake-up **510 us (509.9 cycles) at 1 MHz, 9.68 ms (483.9 cycles)
at 50 kHz**, final amplitude 119.69 / 119.67 mV. The header (its outputs now
rest below agnd, nearer it at tt) shortened the tt wake-up by 97 and 44
cycles; the `bandpass` bench's gain at tt, read 550 cycles after the release,
moved from 1.520 to 1.570 dB with it (the old record still held the tail of
the ringing).

## What would shorten it

A change that starts the integrators near agnd after power-down (switches
that hold bp, lp, vg1 and vg2 at agnd while pd is high) would bring every
corner to about the ss_cold figure, 340-365 cycles, which is the tone's own
start from rest: at most about 20 % shorter than the worst figure above. It
was not tried: the switches would sit on the virtual grounds in operation
(leakage and charge injection on the Q and f0 rows) for that gain.
