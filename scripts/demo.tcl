# make demo: the main job. The whole filter's band-pass run at tt (from
# power-down to operation, tones at fclk/50 and 4 fclk/50, fclk 1 MHz, code 8),
# through signoff sim; prints its figures.
set rc [catch {exec signoff sim signoff/volbiq.toml bandpass --corner tt >@stdout 2>@stderr}]
exit $rc
