# The datasheet's curves (docs/*.png), drawn by gnuplot from the model's
# records of `make model` in build/model: bp and lp against frequency (tt, both
# clocks), the tester's Q against code (each corner), THD against bp swing
# (each corner). Each picture is generated: rerun `make datasheet` after
# `make model`. The layout picture, docs/sccore-layout.png, is made by
# scripts/layout_png.py. A missing record or a gnuplot failure is an error.
set root [file normalize [file join [file dirname [info script]] ..]]
set in   [file join $root build model]
set docs [file join $root docs]
foreach f {sweep_tt_50000.dat sweep_tt_1000000.dat trim_tt.dat trim_ss_cold.dat trim_ff_hot.dat thd_tt.dat thd_ss_cold.dat thd_ff_hot.dat} {
    if {![file exists [file join $in $f]]} { error "plots: no build/model/$f: run `make model` first" }
}
set g "set terminal pngcairo size 560,360 font 'sans,9'\nset grid\nset key bottom center\n"
append g "set output '$docs/response.png'\nset logscale x\nset xlabel 'f / f0 (f0 = fclk/50.27)'\nset ylabel 'gain from in (dB)'\n"
append g "set title 'Model, tt, code 8: band-pass (bp) and low-pass (lp) response'\nset xrange \[0.2:5\]\nset key top right\n"
append g "plot '$in/sweep_tt_1000000.dat' u 1:3 w l lw 2 t 'bp, 1 MHz', '$in/sweep_tt_50000.dat' u 1:3 w p pt 6 t 'bp, 50 kHz', "
append g "'$in/sweep_tt_1000000.dat' u 1:4 w l lw 2 t 'lp, 1 MHz', '$in/sweep_tt_50000.dat' u 1:4 w p pt 4 t 'lp, 50 kHz'\n"
append g "unset logscale x\nset output '$docs/q-code.png'\nset xlabel 'trim code'\nset ylabel \"tester's Q\"\nset key top right\n"
append g "set title \"Model, 1 MHz: tester's Q against trim code (target 5 +-5 %)\"\nset xrange \[-0.5:15.5\]\n"
append g "plot 4.75 w l dt 2 lc rgb 'gray' t '', 5.25 w l dt 2 lc rgb 'gray' t '', '$in/trim_tt.dat' u 1:2 w lp pt 7 t 'tt', '$in/trim_ss_cold.dat' u 1:2 w lp pt 5 t 'ss\\_cold', '$in/trim_ff_hot.dat' u 1:2 w lp pt 9 t 'ff\\_hot'\n"
append g "set autoscale x\nset output '$docs/thd-amplitude.png'\nset xlabel 'bp swing (Vpp)'\nset ylabel 'THD (dB)'\nset key top left\n"
append g "set title 'Model, 1 MHz, fclk/50, code 8: THD against swing (limit -46 dB at 0.8 Vpp)'\n"
append g "plot '$in/thd_tt.dat' u 1:2 w lp pt 7 t 'tt (1.8 V)', '$in/thd_ss_cold.dat' u 1:2 w lp pt 5 t 'ss\\_cold (1.62 V)', '$in/thd_ff_hot.dat' u 1:2 w lp pt 9 t 'ff\\_hot (1.98 V)'\n"
set fh [open [file join $in plots.gp] w]; puts $fh $g; close $fh
exec gnuplot [file join $in plots.gp] 2>@1
puts "plots: docs/response.png docs/q-code.png docs/thd-amplitude.png"
