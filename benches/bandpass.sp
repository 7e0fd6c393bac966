bandpass: whole filter from power-down, tones at fclk/50 and 4 fclk/50, fclk 1 MHz, code 8
* The mode pin rises at 1 us (start-up is in the run). Two tones at in, 0.1 V at
* fclk/50 and 0.2 V at 4 fclk/50; after 550 cycles (the envelope's time constant
* is about 80 cycles) one period of fclk/50 at out is resolved by correlation
* (50 cycles, 2500 points). gain_db: out over in at fclk/50 (expected Cin/Cd =
* 1.23, 1.8 dB); reject_db: gain at fclk/50 over gain at 4 fclk/50.
.include $ROOT/spice/wires.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/volbiq.spice
.include $ROOT/benches/pins.inc
.param fclk=1e6 per={1/fclk} f1={fclk/50} f4={4*fclk/50}
* mode: power-down, then operate from 1 us, through 10 kOhm
vmode mode_s 0 pwl(0 0 1u 0 1.1u {vdd})
vin1 in_a 0 sin({vdd/2} 0.1 {f1})
vin4 in_s in_a sin(0 0.2 {f4})
.control
set num_threads=1
* the tones again as control-language numbers (fclk is 1 MHz here)
let f1 = 20e3
let f4 = 80e3
save v(out)
tran 20n 600u 550u 50n
rusage totcputime
linearize v(out)
let vo = v(out) - mean(v(out))
let c1 = 2*mean(vo*cos(2*pi*f1*time))
let s1 = 2*mean(vo*sin(2*pi*f1*time))
let c4 = 2*mean(vo*cos(2*pi*f4*time))
let s4 = 2*mean(vo*sin(2*pi*f4*time))
let g1 = sqrt(c1^2 + s1^2)/0.1
let g4 = sqrt(c4^2 + s4^2)/0.2
let gain_db = 20*log10(g1)
let reject_db = 20*log10(g1/g4)
print gain_db reject_db
.endc
.end
