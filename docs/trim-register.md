# volbiq_trim: the trim register (not built yet)

The register that holds the 4-bit damping code (architecture section 2): ports
`clk rst_n trim_in[3:0] trim_we trim[3:0]`; reset to code 8. Until it is built,
the trim bits are static pins of `volbiq` and the benches set them.

Rules it is to be built to:
- It changes `trim` only on the clock edge that starts the phase in which no
  damping branch transfers (p2: the damping branch's plates both sit at agnd).
- **`trim_we` is asynchronous to `clk`.** The host holds `trim_we` high, and
  `trim_in` steady, for at least three `clk` periods (60 us at 50 kHz, 3 us at
  1 MHz). The block synchronises `trim_we` (two flip-flops), loads `trim_in`
  once for each strobe on the rising edge it detects, and ignores a strobe
  held longer. A shorter strobe is not guaranteed to load (second review, case
  S2: a 2 us strobe at 50 kHz is missed about nine times in ten).
- Its self-checking bench applies that minimum strobe at random clock phases,
  at 50 kHz and at 1 MHz, and changes `trim_in` after the strobe falls, so a
  late load of a changed `trim_in` is caught; a reset test in Icarus fails on
  any unknown output.
