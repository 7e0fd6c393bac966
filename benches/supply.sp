supply: whole filter in operate, fclk 1 MHz, mean supply current
* From power-down the mode pin rises at 1 us; the mean vdd current is taken
* over 20 cycles from 40 us (start-up done), with a 0.1 V tone at fclk/50 at in.
.include $ROOT/spice/wires.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/volbiq.spice
.include $ROOT/benches/pins.inc
.param fclk=1e6 per={1/fclk}
vmode mode_s 0 pwl(0 0 1u 0 1.1u {vdd})
vin in_s 0 sin({vdd/2} 0.1 {fclk/50})
.control
set num_threads=1
save i(vdd)
tran 10n 60u 35u
meas tran iavg avg i(vdd) from=40u to=60u
let idd_ua = -iavg*1e6
print idd_ua
.endc
.end
