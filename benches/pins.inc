* The whole filter's pins as the plan's pin table gives them, for the decks
* (bandpass, supply, powerdown). The deck sets .param fclk and per = 1/fclk and
* gives the sources vmode (node mode_s) and vin (node in_s). Reset code 8.
vdd vdd 0 {vdd}
vss vss 0 0
* agnd from the system's reference, through 50 Ohm
vag agnd_s 0 {vdd/2}
rag agnd_s agnd 50
* clk: CMOS 0..vdd, 2 ns edges, through 100 Ohm; high (p1) first
vck clk_s 0 pulse(0 {vdd} 0 2n 2n {per/2-2n} {per})
rck clk_s clk 100
* mode through 10 kOhm; in through 1 kOhm
rmode mode_s mode 10k
rin in_s in 1k
* ratio pin, static: 0 low (f0 = fclk/50.27), 1 high (fclk/25.13); a row's
* `at` ratio = 1 overrides this default
.param ratio=0
vrt ratio 0 {ratio*vdd}
* trim code 8
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}
xdut vdd vss agnd in out clk mode trim0 trim1 trim2 trim3 ratio volbiq
* the next stage
cout out 0 1p
