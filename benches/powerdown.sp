powerdown: whole filter with the mode pin low, transient (not .op)
* The clock keeps running at the pin (1 MHz) and in sits at agnd; the mean vdd
* current over 20 us after 20 us. A transient, since a failed operating point
* would leave the latches wherever it fell.
.include $ROOT/spice/wires.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/volbiq.spice
.include $ROOT/benches/pins.inc
.param fclk=1e6 per={1/fclk}
vmode mode_s 0 0
vin in_s 0 {vdd/2}
.control
set num_threads=1
save i(vdd)
tran 10n 40u
meas tran iavg avg i(vdd) from=20u to=40u
let idd_na = -iavg*1e9
print idd_na
.endc
.end
