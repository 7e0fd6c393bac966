powerdown: whole filter with the mode pin low, transient (not .op)
* The clock keeps running at the pin (1 MHz) and in sits at agnd; the mean vdd
* current over 20 us after 20 us. A transient, since a failed operating point
* would leave the latches wherever it fell.
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/volbiq.spice
.param fclk=1e6 per={1/fclk}
vdd vdd 0 {vdd}
vss vss 0 0
vag agnd_s 0 {vdd/2}
rag agnd_s agnd 50
vck clk_s 0 pulse(0 {vdd} 0 2n 2n {per/2-2n} {per})
rck clk_s clk 100
vmode mode_s 0 0
rmode mode_s mode 10k
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}
vin in_s 0 {vdd/2}
rin in_s in 1k
xdut vdd vss agnd in out clk mode trim0 trim1 trim2 trim3 volbiq
cout out 0 1p
.control
set num_threads=1
save i(vdd)
tran 10n 40u
meas tran iavg avg i(vdd) from=20u to=40u
let idd_na = -iavg*1e9
print idd_na
.endc
.end
