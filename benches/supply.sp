supply: whole filter in operate, fclk 1 MHz, mean supply current
* From power-down the mode pin rises at 1 us; the mean vdd current is taken
* over 20 cycles from 40 us (start-up done), with a 0.1 V tone at fclk/50 at in.
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/volbiq.spice
.param fclk=1e6 per={1/fclk}
vdd vdd 0 {vdd}
vss vss 0 0
vag agnd_s 0 {vdd/2}
rag agnd_s agnd 50
vck clk_s 0 pulse(0 {vdd} 0 2n 2n {per/2-2n} {per})
rck clk_s clk 100
vmode mode_s 0 pwl(0 0 1u 0 1.1u {vdd})
rmode mode_s mode 10k
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}
vin in_s 0 sin({vdd/2} 0.1 {fclk/50})
rin in_s in 1k
xdut vdd vss agnd in out clk mode trim0 trim1 trim2 trim3 volbiq
cout out 0 1p
.control
set num_threads=1
save i(vdd)
tran 10n 60u 35u
meas tran iavg avg i(vdd) from=40u to=60u
let idd_ua = -iavg*1e6
print idd_ua
.endc
.end
