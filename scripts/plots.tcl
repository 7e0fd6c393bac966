# The datasheet's curves (docs/*.png), drawn by gnuplot from the model's
# records of `make model` in build/model: bp and lp against frequency (tt, both
# clocks, both ratios, each against its own f0), the tester's Q against code
# (each corner, both ratios), THD against bp swing (each corner, both ratios;
# the tone at fclk/50 at ratio low, fclk/25 at ratio high). Ratio high's
# records end in _r1. Each picture is generated: rerun `make datasheet` after
# `make model`. The layout picture, docs/sccore-layout.png, is made by
# scripts/layout_png.py. A missing record or a gnuplot failure is an error.
set root [file normalize [file join [file dirname [info script]] ..]]
set in   [file join $root build model]
set docs [file join $root docs]
foreach r {{} _r1} {
    foreach f {sweep_tt_50000 sweep_tt_1000000 trim_tt trim_ss_cold trim_ff_hot thd_tt thd_ss_cold thd_ff_hot} {
        if {![file exists [file join $in $f$r.dat]]} { error "plots: no build/model/$f$r.dat: run `make model` first" }
    }
}
set g "set terminal pngcairo size 560,360 font 'sans,9'\nset grid\nset key bottom center\n"
append g "set output '$docs/response.png'\nset logscale x\nset xlabel 'f / f0 (f0 = fclk/50.27 at ratio low, fclk/25.13 at ratio high)'\nset ylabel 'gain from in (dB)'\n"
append g "set title 'Model, tt, code 8: band-pass (bp) and low-pass (lp) response at both ratios'\nset xrange \[0.2:5\]\nset key top right\n"
append g "plot '$in/sweep_tt_1000000.dat' u 1:3 w l lw 2 t 'bp, low, 1 MHz', '$in/sweep_tt_50000.dat' u 1:3 w p pt 6 t 'bp, low, 50 kHz', "
append g "'$in/sweep_tt_1000000.dat' u 1:4 w l lw 2 t 'lp, low, 1 MHz', '$in/sweep_tt_50000.dat' u 1:4 w p pt 4 t 'lp, low, 50 kHz', "
append g "'$in/sweep_tt_1000000_r1.dat' u 1:3 w l dt 2 lw 2 t 'bp, high, 1 MHz', '$in/sweep_tt_50000_r1.dat' u 1:3 w p pt 1 t 'bp, high, 50 kHz', "
append g "'$in/sweep_tt_1000000_r1.dat' u 1:4 w l dt 2 lw 2 t 'lp, high, 1 MHz', '$in/sweep_tt_50000_r1.dat' u 1:4 w p pt 2 t 'lp, high, 50 kHz'\n"
append g "unset logscale x\nset output '$docs/q-code.png'\nset xlabel 'trim code'\nset ylabel \"tester's Q\"\nset key top right\n"
append g "set title \"Model, 1 MHz: tester's Q against trim code, both ratios (target 5 +-5 %)\"\nset xrange \[-0.5:15.5\]\n"
append g "plot 4.75 w l dt 2 lc rgb 'gray' t '', 5.25 w l dt 2 lc rgb 'gray' t '', '$in/trim_tt.dat' u 1:2 w lp pt 7 lc 1 t 'tt, low', '$in/trim_ss_cold.dat' u 1:2 w lp pt 5 lc 2 t 'ss\\_cold, low', '$in/trim_ff_hot.dat' u 1:2 w lp pt 9 lc 3 t 'ff\\_hot, low', "
append g "'$in/trim_tt_r1.dat' u 1:2 w lp dt 2 pt 6 lc 1 t 'tt, high', '$in/trim_ss_cold_r1.dat' u 1:2 w lp dt 2 pt 4 lc 2 t 'ss\\_cold, high', '$in/trim_ff_hot_r1.dat' u 1:2 w lp dt 2 pt 8 lc 3 t 'ff\\_hot, high'\n"
append g "set autoscale x\nset output '$docs/thd-amplitude.png'\nset xlabel 'bp swing (Vpp)'\nset ylabel 'THD (dB)'\nset key top left\n"
append g "set title 'Model, 1 MHz, code 8: THD against swing, fclk/50 (low) and fclk/25 (high) (limit -46 dB at 0.8 Vpp)'\n"
append g "plot '$in/thd_tt.dat' u 1:2 w lp pt 7 lc 1 t 'tt (1.8 V), low', '$in/thd_ss_cold.dat' u 1:2 w lp pt 5 lc 2 t 'ss\\_cold (1.62 V), low', '$in/thd_ff_hot.dat' u 1:2 w lp pt 9 lc 3 t 'ff\\_hot (1.98 V), low', "
append g "'$in/thd_tt_r1.dat' u 1:2 w lp dt 2 pt 6 lc 1 t 'tt, high', '$in/thd_ss_cold_r1.dat' u 1:2 w lp dt 2 pt 4 lc 2 t 'ss\\_cold, high', '$in/thd_ff_hot_r1.dat' u 1:2 w lp dt 2 pt 8 lc 3 t 'ff\\_hot, high'\n"
set fh [open [file join $in plots.gp] w]; puts $fh $g; close $fh
exec gnuplot [file join $in plots.gp] 2>@1
puts "plots: docs/response.png docs/q-code.png docs/thd-amplitude.png"
