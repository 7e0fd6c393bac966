// volbiq_model: the Volbiq filter as its sampled-data equations (architecture
// section 1), one update at each clock edge. Real numbers carry the analog
// voltages and charges; the mode decoding and the trim latch are plain logic.
//
// The loop: two stray-insensitive switched-capacitor integrators. Voltages are
// taken against agnd (vdd/2). For each op-amp, e(v) is its virtual ground
// against agnd when its output sits at v (the inverse of its DC transfer, the
// offset taken out): e(v) = -v/A0 for a linear op-amp, a table from the op-amp's
// DC sweep otherwise.
//
// Integrator A (bp, summing node vg1) transfers in p1 (clk high). Its branches
// (input Cin from in, loop Cl2 from lp, damping Cd from bp) join vg1 with the
// charge they carried in p2 (none: both plates at agnd), so the charge on vg1
// that stays with the node,
//     Q1 = CI1 (vg1 - bp) + Cx1 (vg1 - lp)              (Cx1: lp -> vg1 coupling)
// at the end of p1 obeys
//     Q1[p2] = CI1 (vg1 - bp) + Cx1 (vg1 - lp) + Cin (vg1 - in) + Cl2 (vg1 - lp) + Cd (vg1 - bp)
// with vg1 = e(bp); the branches then leave with their own charge. In p2 A holds:
// Q1 is kept while lp moves (through Cx1).
// Integrator B (lp, summing node vg2) holds in p1 (Q2 = CI2 (vg2 - lp) + Cx2 (vg2 - bp)
// kept while bp moves) while Cl1 samples bp with its right plate at agnd; in p2
// Cl1 brings that charge, -Cl1 bp, to vg2 with its left plate at agnd:
//     Q2[p1] - Cl1 bp[p1] = CI2 (vg2 - lp) + Cx2 (vg2 - bp) + Cl1 vg2,   vg2 = e(lp)
// With e = -v/A0 and no couplings these give the loop of the plan,
//     (1 + a + sA a + kd) bp[n] = (1 + a) bp[n-1] - k lp[n-1] - kin in[n]
//     (1 + a + sB a) lp[n]      = (1 + a) lp[n-1] + k bp[n]           a = 1/A0
// that is, each integrator leaks sigma/A0 a clock (sigma = its branch
// capacitance over CI: sA = (Cin + Cl2 + Cd)/CI1, sB = Cl1/CI2) and its branch
// gain falls by (1 + sigma)/A0 (design review R6); with A0 infinite,
// (1 + kd) z^2 - (2 + kd - k^2) z + 1 = 0 (design review R1).
//
// Settling: an op-amp reaches the charge's solution v* from where it started,
// v0, as v* + (v0 - v*) exp(-t/tau) in the time t that the phase leaves
// (half the clock period less the non-overlap tnov). Where a branch leaves
// with the op-amp unsettled, the summing node sits off e(v*) by
// (CI + Cd)(v - v*)/Ctotal (A) or CI2 (v - v*)/Ctotal (B), and that error
// leaves with the branch's charge.
//
// Modes (the mode pin against vdd, at the detector's trip fractions):
// operate (out = bp), test (out = lp), power-down (the clock stops, out is
// high-impedance and keeps its last level, and the op-amps' outputs float to
// the rail: bp and lp go to pd_level, the summing nodes to agnd).
//
// The ratio pin: low (0), f0 = fclk/(16 pi); high (1), f0 = fclk/(8 pi), where
// each branch (Cin, Cl1, Cl2, Cd) has a second capacitor switched in beside it
// and CI stays (architecture section 10). The equations above hold at both
// ratios; the pin picks which set of the loop's capacitances (and settling
// time constants) they take. It is latched with the trim code at the start of
// p1, so that a clock cycle (p1, then p2) runs on one set; the charge that
// stays on vg1 and vg2 carries over when it changes.
//
// Parameters: a text file named by the plusarg +volbiq_params=FILE, lines
// `key value` (farads, volts, seconds), `#` comments. Required: vdd a0_a a0_b,
// and ratio low's set ci1 ci2 cin cl1 cl2 cx_lp_vg1 cx_bp_vg2 tau_a tau_b
// cd_0 .. cd_15. Ratio high's set is the same keys with `_r1` after them
// (cin_r1, cd_8_r1, ...): all of them or none; a model run at ratio high
// without them stops ($fatal). Optional: tnov (0), trip_lo (0.25), trip_hi
// (0.75: the mode detector's design aims), pd_level (vdd: the rail), and tables
// `ea V E` / `eb V E` (output against agnd, summing node against agnd; at
// least 3 points in rising V), which replace -v/a0_a and -v/a0_b at both
// ratios. A missing file or key stops the run ($fatal).
`timescale 1ns/1ps
module volbiq_model (
  input  logic       clk,    // the clock pin: p1 while high, p2 while low
  input  real        vin,    // the in pin, V (sampled at the end of p1)
  input  real        vmode,  // the mode pin, V
  input  logic [3:0] trim,   // damping code, latched at the start of p1
  input  logic       ratio = 1'b0, // the ratio pin (static): 0 low, 1 high; latched at the start of p1
  output real        vout,   // the out pin: bp in operate, lp in test
  output logic       out_z,  // 1 while out is high-impedance (power-down)
  output real        bp,     // integrator A's output, V
  output real        lp      // integrator B's output, V
);
  localparam int NT = 256;   // most points of an op-amp table

  // ---- parameters ------------------------------------------------------------
  // shared by both ratios
  real vdd, a0_a, a0_b;
  real tnov, trip_lo, trip_hi, pd_level;
  real ea_v [0:NT-1], ea_e [0:NT-1], eb_v [0:NT-1], eb_e [0:NT-1];
  int  na, nb;
  // one set for each ratio ([0] low, [1] high): the loop's capacitances as
  // each virtual ground sees them, and each integrator's settling
  real ci1 [0:1], ci2 [0:1], cin [0:1], cl1 [0:1], cl2 [0:1];
  real cx1 [0:1], cx2 [0:1], tau_a [0:1], tau_b [0:1];
  real cd  [0:1][0:15];
  bit  have_r1;              // the file holds ratio high's set

  // ---- state (against agnd) ----------------------------------------------------
  real vbp, vlp;             // op-amp outputs
  real q1, q2;               // the charge that stays on vg1, vg2
  real qcl1;                 // Cl1's right-plate charge, sampled in p1
  int  r;                    // the ratio latched for this cycle (0, 1)
  bit  latched;              // a cycle's pins have been latched
  real cd_now;               // the damping capacitor latched for this p1
  real t_edge;               // time of the last clock edge (ns)
  logic pd, test;

  // ---- the op-amps' summing-node error e(v) and its slope ------------------------
  // Linear between the table's points, and beyond its ends along the end
  // segment; -v/A0 where the op-amp has no table. e_of returns e and leaves
  // de/dv in e_slope.
  real e_slope;
  function real e_of(input bit is_a, input real v);
    int lo, hi, mid, n;
    real v0, v1, e0, e1;
    n = is_a ? na : nb;
    if (n == 0) begin
      e_slope = is_a ? -1.0 / a0_a : -1.0 / a0_b;
      return e_slope * v;
    end
    // the segment that holds v, by binary search
    lo = 0; hi = n - 2;
    while (lo < hi) begin
      mid = (lo + hi + 1) / 2;
      if (v >= (is_a ? ea_v[mid] : eb_v[mid])) lo = mid; else hi = mid - 1;
    end
    v0 = is_a ? ea_v[lo] : eb_v[lo];     v1 = is_a ? ea_v[lo+1] : eb_v[lo+1];
    e0 = is_a ? ea_e[lo] : eb_e[lo];     e1 = is_a ? ea_e[lo+1] : eb_e[lo+1];
    e_slope = (e1 - e0) / (v1 - v0);
    return e0 + e_slope * (v - v0);
  endfunction

  // Output v of an op-amp whose summing node holds charge balance
  //   ctot e(v) - cout v = rhs
  // (ctot: every capacitor on the node; cout: those whose far plate is the
  // op-amp's own output). Newton's method from v0; the left side falls
  // monotonically in v.
  function real balance(input bit is_a, input real ctot, input real cout,
                                input real rhs, input real v0);
    real v, f, s, e, dv;
    int it;
    v = v0;
    for (it = 0; it < 40; it++) begin
      e = e_of(is_a, v);
      s = e_slope;
      f = ctot * e - cout * v - rhs;
      dv = -f / (ctot * s - cout);
      v = v + dv;
      if (dv < 1e-10 && dv > -1e-10) break;   // 0.1 nV
    end
    return v;
  endfunction

  function real settle(input real vstar, input real v0, input real tau, input real t);
    if (tau <= 0.0) return vstar;
    return vstar + (v0 - vstar) * $exp(-t / tau);
  endfunction

  // ---- reading the parameter file ------------------------------------------------
  // Each key sets one bit of `seen`: the NSH shared ones, then ratio low's NSET,
  // then ratio high's NSET (the same names with _r1).
  localparam int NSH = 3, NSET = 25, NKEY = NSH + 2 * NSET;
  function automatic string key_name(input int i);
    string base;
    int j;
    if (i < NSH) begin
      case (i) 0: return "vdd"; 1: return "a0_a"; default: return "a0_b"; endcase
    end
    j = (i - NSH) % NSET;
    case (j)
      0: base = "ci1";       1: base = "ci2";       2: base = "cin";   3: base = "cl1";
      4: base = "cl2";       5: base = "cx_lp_vg1"; 6: base = "cx_bp_vg2";
      7: base = "tau_a";     8: base = "tau_b";
      default: base = $sformatf("cd_%0d", j - 9);
    endcase
    if (i - NSH >= NSET) base = {base, "_r1"};   // (a string ?: returns "" in Icarus 13)
    return base;
  endfunction
  task automatic set_key(input int i, input real v);
    int j, rr;
    if (i < NSH) begin
      case (i) 0: vdd = v; 1: a0_a = v; default: a0_b = v; endcase
      return;
    end
    rr = (i - NSH) / NSET;
    j  = (i - NSH) % NSET;
    case (j)
      0: ci1[rr] = v;   1: ci2[rr] = v;   2: cin[rr] = v;   3: cl1[rr] = v;
      4: cl2[rr] = v;   5: cx1[rr] = v;   6: cx2[rr] = v;
      7: tau_a[rr] = v; 8: tau_b[rr] = v;
      default: cd[rr][j - 9] = v;
    endcase
  endtask

  task automatic read_params;
    string fname, line, key, missing;
    int fd, n, got, idx, nr1;
    real v1, v2;
    logic [NKEY-1:0] seen;
    if (!$value$plusargs("volbiq_params=%s", fname)) $fatal(1, "volbiq_model: no +volbiq_params=FILE");
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "volbiq_model: cannot open parameter file %s", fname);
    tnov = 0.0; trip_lo = 0.25; trip_hi = 0.75; pd_level = -1.0;
    na = 0; nb = 0; seen = '0;
    while (!$feof(fd)) begin
      line = "";
      got = $fgets(line, fd);
      if (got == 0) continue;
      key = "";
      n = $sscanf(line, "%s %f %f", key, v1, v2);
      if (n < 1 || key.len() == 0 || key.substr(0, 0) == "#") continue;
      if (key == "ea" || key == "eb") begin
        if (n != 3) $fatal(1, "volbiq_model: table line needs V and E: %s", line);
        if (key == "ea") begin
          if (na >= NT) $fatal(1, "volbiq_model: table ea longer than %0d", NT);
          ea_v[na] = v1; ea_e[na] = v2; na++;
        end else begin
          if (nb >= NT) $fatal(1, "volbiq_model: table eb longer than %0d", NT);
          eb_v[nb] = v1; eb_e[nb] = v2; nb++;
        end
        continue;
      end
      if (n != 2) $fatal(1, "volbiq_model: line needs one value: %s", line);
      idx = -1;
      for (int i = 0; i < NKEY; i++) if (key == key_name(i)) idx = i;
      if (idx >= 0) begin
        if (seen[idx]) $fatal(1, "volbiq_model: %s given twice in %s", key, fname);
        set_key(idx, v1);
        seen[idx] = 1'b1;
      end
      else if (key == "tnov") tnov = v1;
      else if (key == "trip_lo") trip_lo = v1;
      else if (key == "trip_hi") trip_hi = v1;
      else if (key == "pd_level") pd_level = v1;
      else $fatal(1, "volbiq_model: unknown parameter %s", key);
    end
    $fclose(fd);
    // the shared keys and ratio low's set are required; ratio high's all or none
    nr1 = 0;
    for (int i = NSH + NSET; i < NKEY; i++) nr1 += seen[i];
    have_r1 = nr1 == NSET;
    missing = "";
    for (int i = 0; i < NKEY; i++)
      if (!seen[i] && (i < NSH + NSET || nr1 > 0)) missing = {missing, " ", key_name(i)};
    if (missing != "") $fatal(1, "volbiq_model: parameters missing in %s:%s", fname, missing);
    if ((na > 0 && na < 3) || (nb > 0 && nb < 3)) $fatal(1, "volbiq_model: a table needs at least 3 points");
    for (int i = 1; i < na; i++) if (ea_v[i] <= ea_v[i-1]) $fatal(1, "volbiq_model: table ea not in rising V");
    for (int i = 1; i < nb; i++) if (eb_v[i] <= eb_v[i-1]) $fatal(1, "volbiq_model: table eb not in rising V");
    if (a0_a <= 0 || a0_b <= 0 || vdd <= 0) $fatal(1, "volbiq_model: vdd and gains must be positive");
    for (int rr = 0; rr < (have_r1 ? 2 : 1); rr++)
      if (ci1[rr] <= 0 || ci2[rr] <= 0 || cin[rr] <= 0 || cl1[rr] <= 0 || cl2[rr] <= 0)
        $fatal(1, "volbiq_model: the capacitors of ratio %0d must be positive", rr);
    if (pd_level < 0.0) pd_level = vdd;
  endtask

  // ---- mode pin ------------------------------------------------------------------
  always @* begin
    pd   = vmode < trip_lo * vdd;
    test = !pd && vmode < trip_hi * vdd;
  end

  function automatic real agnd();
    return vdd / 2.0;
  endfunction

  task automatic drive_out;
    bp = agnd() + vbp;
    lp = agnd() + vlp;
    out_z = pd;
    if (!pd) vout = test ? lp : bp;
  endtask

  // the ratio and the trim code for the next cycle, at the start of p1
  task automatic latch_cycle;
    if (ratio !== 1'b0 && ratio !== 1'b1) $fatal(1, "volbiq_model: the ratio pin is %b, not 0 or 1", ratio);
    if (ratio && !have_r1) $fatal(1, "volbiq_model: ratio high, but the parameter file holds no ratio-high set (cin_r1 ...)");
    r = ratio;
    cd_now = cd[r][trim];
    latched = 1'b1;
  endtask

  initial begin
    read_params();
    vbp = 0.0; vlp = 0.0; q1 = 0.0; q2 = 0.0; qcl1 = 0.0;
    r = 0; cd_now = cd[0][8]; latched = 1'b0; t_edge = 0.0; vout = vdd / 2.0;
    #0 drive_out();
  end

  // ---- power-down: the op-amps' outputs float to the rail ------------------------
  always @(pd) if (pd) begin
    vbp = pd_level - agnd(); vlp = pd_level - agnd();
    q1 = ci1[r] * (0.0 - vbp) + cx1[r] * (0.0 - vlp);
    q2 = ci2[r] * (0.0 - vlp) + cx2[r] * (0.0 - vbp);
    drive_out();
  end

  // ---- end of p2 (clk rising): A holds, B transfers; then the trim latch ------
  always @(posedge clk) if (!pd) begin : end_of_p2
    real t, ctot, bps, lps, b0, l0, vg2;
    real CI1, CI2, Cl1, Cx1, Cx2;          // this cycle's ratio
    CI1 = ci1[r]; CI2 = ci2[r]; Cl1 = cl1[r]; Cx1 = cx1[r]; Cx2 = cx2[r];
    t = ($realtime - t_edge) * 1e-9 - tnov;
    t_edge = $realtime;
    b0 = vbp; l0 = vlp;
    bps = vbp; lps = vlp;
    // B: Q2 + qcl1 = CI2 (vg2 - lp) + Cx2 (vg2 - bp) + Cl1 vg2; A: Q1 = CI1 (vg1 - bp) + Cx1 (vg1 - lp)
    // (coupled only through Cx1, Cx2, some fF against CI: two passes)
    for (int p = 0; p < 2; p++) begin
      lps = balance(0, CI2 + Cx2 + Cl1, CI2, q2 + qcl1 + Cx2 * bps, lps);
      bps = balance(1, CI1 + Cx1, CI1, q1 + Cx1 * lps, bps);
    end
    vlp = settle(lps, l0, tau_b[r], t);
    vbp = settle(bps, b0, tau_a[r], t);
    // Cl1 leaves vg2 (right plate opens first, on p2e) with its charge Cl1 vg2
    ctot = CI2 + Cx2 + Cl1;
    vg2 = e_of(0, lps) + CI2 * (vlp - lps) / ctot;
    q2 = CI2 * (vg2 - vlp) + Cx2 * (vg2 - vbp);
    latch_cycle();
    drive_out();
  end

  // ---- end of p1 (clk falling): A transfers, B holds and Cl1 samples bp ------------
  always @(negedge clk) if (!pd) begin : end_of_p1
    real t, ctot, x, bps, lps, b0, l0, vg1;
    real CI1, CI2, Cin, Cl1, Cl2, Cd, Cx1, Cx2;   // this cycle's ratio
    // the first p1 after the start (the clock starts high) has no rising edge
    // before it: it takes the pins now
    if (!latched) latch_cycle();
    CI1 = ci1[r]; CI2 = ci2[r]; Cin = cin[r]; Cl1 = cl1[r]; Cl2 = cl2[r];
    Cd = cd_now; Cx1 = cx1[r]; Cx2 = cx2[r];
    t = ($realtime - t_edge) * 1e-9 - tnov;
    t_edge = $realtime;
    x = vin - agnd();
    b0 = vbp; l0 = vlp;
    bps = vbp; lps = vlp;
    ctot = CI1 + Cx1 + Cin + Cl2 + Cd;
    for (int p = 0; p < 2; p++) begin
      // A: Q1 = CI1 (vg1 - bp) + Cx1 (vg1 - lp) + Cin (vg1 - in) + Cl2 (vg1 - lp) + Cd (vg1 - bp)
      bps = balance(1, ctot, CI1 + Cd, q1 + (Cx1 + Cl2) * lps + Cin * x, bps);
      // B holds: Q2 = CI2 (vg2 - lp) + Cx2 (vg2 - bp)
      lps = balance(0, CI2 + Cx2, CI2, q2 + Cx2 * bps, lps);
    end
    vbp = settle(bps, b0, tau_a[r], t);
    vlp = settle(lps, l0, tau_b[r], t);
    // the branches leave vg1 (right plates open first, on p1e) with their charge
    vg1 = e_of(1, bps) + (CI1 + Cd) * (vbp - bps) / ctot;
    q1 = CI1 * (vg1 - vbp) + Cx1 * (vg1 - vlp);
    // Cl1 keeps -Cl1 bp on its right plate for p2
    qcl1 = -Cl1 * vbp;
    drive_out();
  end
endmodule
