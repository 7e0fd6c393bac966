tgate alone: on-resistance at mid-supply, 0.3 V and vdd - 0.3 V
* The gate's own row (signoff/tgate.toml, tgate_ron), on the gate alone: the
* deck needs no other cell, so that the drawn gate is judged with nothing
* else on the schematic. Three copies, one a point, each on (en = vdd,
* enb = 0) with its terminals at vx + 5 mV (a) and vx - 5 mV (b): Ron =
* 10 mV / I, with I the current from a to b at the operating point. Printed:
*   ron_ohm      vx = vdd/2, where the mux passes bp and lp about agnd and
*                both devices have least overdrive (the row)
*   ron_lo_ohm   vx = 0.3 V (the NMOS carries it)
*   ron_hi_ohm   vx = vdd - 0.3 V (the PMOS carries it)
* The sources are ideal: no other resistance in the path.

* one gate for each point, on the same enable lines
Ven  en  0 {vdd}
Venb enb 0 0
Vdd  vdd 0 {vdd}
Xmid am bm en enb vdd 0 tgate
Vam  am  0 {vdd/2+5m}
Vbm  bm  0 {vdd/2-5m}
Xlo  al bl en enb vdd 0 tgate
Val  al  0 {0.3+5m}
Vbl  bl  0 {0.3-5m}
Xhi  ah bh en enb vdd 0 tgate
Vah  ah  0 {vdd-0.3+5m}
Vbh  bh  0 {vdd-0.3-5m}

.control
set num_threads=1
op
* each current must flow from a to b (an open gate reads about 0)
let ok = 1
let imid = -i(Vam)
let ilo = -i(Val)
let ihi = -i(Vah)
if imid le 1e-9
  echo "tgate: no current at mid-supply"
  let ok = 0
end
if ilo le 1e-9
  echo "tgate: no current at 0.3 V"
  let ok = 0
end
if ihi le 1e-9
  echo "tgate: no current at vdd - 0.3 V"
  let ok = 0
end
if ok > 0
  let ron = 10m/imid
  let ronlo = 10m/ilo
  let ronhi = 10m/ihi
  echo "ron_ohm = $&ron"
  echo "ron_lo_ohm = $&ronlo"
  echo "ron_hi_ohm = $&ronhi"
end
.endc
.end
