* biquad: the switched-capacitor core and its two op-amps (architecture section 2).
* Integrator A: op-amp xa, inverting input vg1, output bp (band-pass).
* Integrator B: op-amp xb, inverting input vg2, output lp (low-pass).
* Both non-inverting inputs sit on agnd; each op-amp takes its own bias current
* (ib1, ib2) so that one op-amp's input devices never load the other's mirror.
* ratio: low f0 = fclk/50.27, high fclk/25.13 (the core's second set of branch
* capacitors; architecture section 10).
* Include after spice/wires.spice (the wire loads' .params).
.subckt biquad vdd vss agnd in bp lp p1 p1b p2 p2b p1e p1eb p2e p2eb
+ trim0 trim1 trim2 trim3 ratio ib1 ib2 pd
xcore vdd vss agnd in bp lp vg1 vg2 p1 p1b p2 p2b p1e p1eb p2e p2eb
+ trim0 trim1 trim2 trim3 ratio sccore
*     vdd vss inp  inn out ib  pd ratio
xa    vdd vss agnd vg1 bp  ib1 pd ratio opamp
xb    vdd vss agnd vg2 lp  ib2 pd ratio opamp
* the virtual-ground wires from the core's buses to the op-amps' inn
* (as drawn in the macro: spice/wires.spice)
CW_vg1 vg1 vss {cw_vg1}
CW_vg2 vg2 vss {cw_vg2}
.ends biquad
