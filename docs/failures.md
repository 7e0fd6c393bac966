# Design failures

Each failure met while designing, with its cause and its fix. Figures name the
run that showed them (bench, corner, schematic).

## Switched-capacitor core and switches
- **pfet_01v8_lvt at L = 0.15 um does not simulate** ('could not find a valid
  modelname', first ideal-op-amp run of sccore at tt). Cause: the kit's shortest
  model bin for that device is L = 0.35 um. Fix: every lvt PMOS switch at L = 0.35.
- **Switch Ron 5.2 kOhm at 0.81 V, ss_cold, with NMOS 2 um / PMOS 4 um**
  (clkgen check deck, DC Ron run, schematic), against the 2 kOhm budget. Cause:
  at mid-supply and -20 C both lvt devices have little overdrive, and the PMOS
  at L = 0.35 is weak. Fix: NMOS 5 um, PMOS 10 um (1.62 kOhm at ss_cold) in
  sccore and in the output mux.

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

## Clock generator
- **Non-overlap 2.96 ns and early lead 2.1 ns at tt** with 4 + 4 delay
  inverters at L = 1 um (clkgen check deck), which would miss at ff. Fix: first
  chain at L = 2 um, second at L = 1.5 um (6.9 ns and 3.3 ns at ff_hot).
- **Power-down leakage 572 nA at ff_hot** with drivers at L = 0.15 um. Fix:
  L = 0.25 um on drivers and pre-drivers (43 nA at ff_hot, 6.4 nA at tt, 85 C).
- **p/pb turn-on skew 0.47 ns after that change.** Cause: p rises through the
  weaker PMOS driver. Fix: p-line driver PMOS W = 3 um (0.20 ns at tt).

## Benches and measurements
- **Every measure of the clkgen deck failed at first.** Cause: vectors defined
  with `let` before `tran` stay in the previous plot. Fix: define them after
  each `tran`; a failed measure now voids the run.
- **Flag vectors missing in the integ deck.** Cause: ngspice reads `>` and `&`
  inside `let` as redirection. Fix: `gt`, `lt`, `and`.
- **Operating point of the integ deck failed (gmin stepping)** with 1 TOhm
  DC-setting resistors. Fix: `.nodeset` on vg1, bp, vg2, lp at vdd/2.
- **The forced-tone fit was singular on a record that starts exactly in the
  steady state** (unit test testerq-1): with no transient left, the free pole
  pair's columns are a mix of the tone's. Fix: a ridge of 1e-13 (relative) on
  the normal equations, which returns the smallest-norm solution there and
  moves a well-posed fit by 1e-7 (tests tonefit-1 and tonefit-5).
- **Loop ratios were zero** (unit tests steady-*): Tcl's integer division of
  8/64 in the capacitor ratios. Fix: ratios taken in floating point.
