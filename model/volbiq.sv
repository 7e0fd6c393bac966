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
// Parameters: a text file named by the plusarg +volbiq_params=FILE, lines
// `key value` (farads, volts, seconds), `#` comments. Required: vdd ci1 ci2 cin
// cl1 cl2 cd_0 .. cd_15 cx_lp_vg1 cx_bp_vg2 a0_a a0_b tau_a tau_b. Optional:
// tnov (0), trip_lo (0.25), trip_hi (0.75: the mode detector's design aims),
// pd_level (vdd: the rail), and tables `ea V E` / `eb V E` (output against
// agnd, summing node against agnd; at least 3 points in rising V), which
// replace -v/a0_a and -v/a0_b. A missing file or key stops the run ($fatal).
`timescale 1ns/1ps
module volbiq_model (
  input  logic       clk,    // the clock pin: p1 while high, p2 while low
  input  real        vin,    // the in pin, V (sampled at the end of p1)
  input  real        vmode,  // the mode pin, V
  input  logic [3:0] trim,   // damping code, latched at the start of p1
  output real        vout,   // the out pin: bp in operate, lp in test
  output logic       out_z,  // 1 while out is high-impedance (power-down)
  output real        bp,     // integrator A's output, V
  output real        lp      // integrator B's output, V
);
  localparam int NT = 256;   // most points of an op-amp table

  // ---- parameters ------------------------------------------------------------
  real vdd, ci1, ci2, cin, cl1, cl2, cx1, cx2, a0_a, a0_b, tau_a, tau_b;
  real tnov, trip_lo, trip_hi, pd_level;
  real cd [0:15];
  real ea_v [0:NT-1], ea_e [0:NT-1], eb_v [0:NT-1], eb_e [0:NT-1];
  int  na, nb;

  // ---- state (against agnd) ----------------------------------------------------
  real vbp, vlp;             // op-amp outputs
  real q1, q2;               // the charge that stays on vg1, vg2
  real qcl1;                 // Cl1's right-plate charge, sampled in p1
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
  // Each required key sets one bit of `seen`: the 12 named below, then cd_0 .. cd_15.
  localparam int NREQ = 28;
  task automatic read_params;
    string fname, line, key, missing, num;
    int fd, n, got, code, bit_no;
    real v1, v2;
    logic [NREQ-1:0] seen;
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
      bit_no = -1;
      for (int i = 0; i < 12; i++) if (key == req_name(i)) bit_no = i;
      case (bit_no)
        0:  vdd   = v1;   1: ci1  = v1;   2: ci2  = v1;   3: cin   = v1;
        4:  cl1   = v1;   5: cl2  = v1;   6: cx1  = v1;   7: cx2   = v1;
        8:  a0_a  = v1;   9: a0_b = v1;  10: tau_a = v1; 11: tau_b = v1;
        default: begin
          if (key == "tnov") tnov = v1;
          else if (key == "trip_lo") trip_lo = v1;
          else if (key == "trip_hi") trip_hi = v1;
          else if (key == "pd_level") pd_level = v1;
          else if (key.len() > 3 && key.len() <= 5 && key.substr(0, 2) == "cd_") begin
            num = key.substr(3, key.len() - 1);
            code = num.atoi();
            if (code < 0 || code > 15 || num != $sformatf("%0d", code)) $fatal(1, "volbiq_model: no trim code in %s", key);
            cd[code] = v1; bit_no = 12 + code;
          end else $fatal(1, "volbiq_model: unknown parameter %s", key);
        end
      endcase
      if (bit_no >= 0) seen[bit_no] = 1'b1;
    end
    $fclose(fd);
    if (seen != '1) begin
      missing = "";
      for (int i = 0; i < NREQ; i++) if (!seen[i]) missing = {missing, " ", req_name(i)};
      $fatal(1, "volbiq_model: parameters missing in %s:%s", fname, missing);
    end
    if ((na > 0 && na < 3) || (nb > 0 && nb < 3)) $fatal(1, "volbiq_model: a table needs at least 3 points");
    for (int i = 1; i < na; i++) if (ea_v[i] <= ea_v[i-1]) $fatal(1, "volbiq_model: table ea not in rising V");
    for (int i = 1; i < nb; i++) if (eb_v[i] <= eb_v[i-1]) $fatal(1, "volbiq_model: table eb not in rising V");
    if (ci1 <= 0 || ci2 <= 0 || cin <= 0 || cl1 <= 0 || cl2 <= 0 || a0_a <= 0 || a0_b <= 0 || vdd <= 0)
      $fatal(1, "volbiq_model: vdd, capacitors and gains must be positive");
    if (pd_level < 0.0) pd_level = vdd;
  endtask

  function automatic string req_name(input int i);
    case (i)
      0: return "vdd";   1: return "ci1";  2: return "ci2";   3: return "cin";
      4: return "cl1";   5: return "cl2";  6: return "cx_lp_vg1"; 7: return "cx_bp_vg2";
      8: return "a0_a";  9: return "a0_b"; 10: return "tau_a"; 11: return "tau_b";
      default: return $sformatf("cd_%0d", i - 12);
    endcase
  endfunction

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

  initial begin
    read_params();
    vbp = 0.0; vlp = 0.0; q1 = 0.0; q2 = 0.0; qcl1 = 0.0;
    cd_now = cd[8]; t_edge = 0.0; vout = vdd / 2.0;
    #0 drive_out();
  end

  // ---- power-down: the op-amps' outputs float to the rail ------------------------
  always @(pd) if (pd) begin
    vbp = pd_level - agnd(); vlp = pd_level - agnd();
    q1 = ci1 * (0.0 - vbp) + cx1 * (0.0 - vlp);
    q2 = ci2 * (0.0 - vlp) + cx2 * (0.0 - vbp);
    drive_out();
  end

  // ---- end of p2 (clk rising): A holds, B transfers; then the trim latch ------
  always @(posedge clk) if (!pd) begin : end_of_p2
    real t, s, ctot, bps, lps, b0, l0, vg2;
    t = ($realtime - t_edge) * 1e-9 - tnov;
    t_edge = $realtime;
    b0 = vbp; l0 = vlp;
    bps = vbp; lps = vlp;
    // B: Q2 + qcl1 = CI2 (vg2 - lp) + Cx2 (vg2 - bp) + Cl1 vg2; A: Q1 = CI1 (vg1 - bp) + Cx1 (vg1 - lp)
    // (coupled only through Cx1, Cx2, some fF against CI: two passes)
    for (int p = 0; p < 2; p++) begin
      lps = balance(0, ci2 + cx2 + cl1, ci2, q2 + qcl1 + cx2 * bps, lps);
      bps = balance(1, ci1 + cx1, ci1, q1 + cx1 * lps, bps);
    end
    vlp = settle(lps, l0, tau_b, t);
    vbp = settle(bps, b0, tau_a, t);
    // Cl1 leaves vg2 (right plate opens first, on p2e) with its charge Cl1 vg2
    ctot = ci2 + cx2 + cl1;
    vg2 = e_of(0, lps) + ci2 * (vlp - lps) / ctot;
    q2 = ci2 * (vg2 - vlp) + cx2 * (vg2 - vbp);
    cd_now = cd[trim];
    drive_out();
  end

  // ---- end of p1 (clk falling): A transfers, B holds and Cl1 samples bp ------------
  always @(negedge clk) if (!pd) begin : end_of_p1
    real t, s, ctot, x, bps, lps, b0, l0, vg1, vg2;
    t = ($realtime - t_edge) * 1e-9 - tnov;
    t_edge = $realtime;
    x = vin - agnd();
    b0 = vbp; l0 = vlp;
    bps = vbp; lps = vlp;
    ctot = ci1 + cx1 + cin + cl2 + cd_now;
    for (int p = 0; p < 2; p++) begin
      // A: Q1 = CI1 (vg1 - bp) + Cx1 (vg1 - lp) + Cin (vg1 - in) + Cl2 (vg1 - lp) + Cd (vg1 - bp)
      bps = balance(1, ctot, ci1 + cd_now, q1 + (cx1 + cl2) * lps + cin * x, bps);
      // B holds: Q2 = CI2 (vg2 - lp) + Cx2 (vg2 - bp)
      lps = balance(0, ci2 + cx2, ci2, q2 + cx2 * bps, lps);
    end
    vbp = settle(bps, b0, tau_a, t);
    vlp = settle(lps, l0, tau_b, t);
    // the branches leave vg1 (right plates open first, on p1e) with their charge
    vg1 = e_of(1, bps) + (ci1 + cd_now) * (vbp - bps) / ctot;
    q1 = ci1 * (vg1 - vbp) + cx1 * (vg1 - vlp);
    // Cl1 keeps -Cl1 bp on its right plate for p2
    qcl1 = -cl1 * vbp;
    drive_out();
  end
endmodule
