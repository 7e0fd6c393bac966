// volbiq_run: drives the discrete-time model (model/volbiq.sv) as the
// transistor benches drive the filter, and writes its record: the clock pin at
// FCLK with p1 (clk high) first; in = agnd + DC + AMP cos(2 pi FTONE t); the
// mode pin at vdd (operate) or vdd/2 (test), after PD cycles in power-down
// (mode pin at 0); the trim code and the ratio pin static. One line a clock cycle, taken just
// before clk falls (as the transistor benches sample lp):  n bp lp out  (V).
// Plusargs: +volbiq_params=FILE (read by the model) +vdd=V +fclk=HZ
// +mode=operate|test +code=N +ratio=0|1 +dc=V +amp=V +ftone=HZ +ncyc=N
// +skip=N +pd=N +record=FILE. Each but ratio (0: low), dc, amp, ftone, skip
// and pd is required.
`timescale 1ns/1ps
module volbiq_run;
  logic       clk = 1'b1;
  logic [3:0] trim;
  logic       ratio;
  real        vin, vmode, vout, bp, lp;
  logic       out_z;
  real        vdd, fclk, dc, amp, ftone, per, t, vrun;
  int         ncyc, skip, code, npd, fd, rnum;
  string      mode, rec;
  localparam real PI = 3.14159265358979323846;

  volbiq_model dut (.clk(clk), .vin(vin), .vmode(vmode), .trim(trim), .ratio(ratio),
                    .vout(vout), .out_z(out_z), .bp(bp), .lp(lp));

  function automatic real need(input string name);
    real v;
    if (!$value$plusargs({name, "=%f"}, v)) $fatal(1, "volbiq_run: +%s=... missing", name);
    return v;
  endfunction

  initial begin
    vdd  = need("vdd");
    fclk = need("fclk");
    if (!$value$plusargs("ncyc=%d", ncyc)) $fatal(1, "volbiq_run: +ncyc=N missing");
    if (!$value$plusargs("code=%d", code)) $fatal(1, "volbiq_run: +code=N missing");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "volbiq_run: +mode=operate|test missing");
    if (!$value$plusargs("record=%s", rec)) $fatal(1, "volbiq_run: +record=FILE missing");
    if (!$value$plusargs("dc=%f", dc)) dc = 0.0;
    if (!$value$plusargs("amp=%f", amp)) amp = 0.0;
    if (!$value$plusargs("ftone=%f", ftone)) ftone = 0.0;
    if (!$value$plusargs("skip=%d", skip)) skip = 0;
    if (!$value$plusargs("pd=%d", npd)) npd = 0;
    if (!$value$plusargs("ratio=%d", rnum)) rnum = 0;
    if (rnum != 0 && rnum != 1) $fatal(1, "volbiq_run: ratio %0d is not 0 (low) or 1 (high)", rnum);
    ratio = rnum[0];
    if (code < 0 || code > 15) $fatal(1, "volbiq_run: code %0d is not 0..15", code);
    if (fclk <= 0 || ncyc <= 0) $fatal(1, "volbiq_run: fclk and ncyc must be positive");
    trim = code[3:0];
    per = 1e9 / fclk;                        // ns
    vin = vdd / 2.0 + dc + amp;
    if (mode == "operate") vrun = vdd;
    else if (mode == "test") vrun = vdd / 2.0;
    else $fatal(1, "volbiq_run: mode %s is not operate or test", mode);
    vmode = vrun;
    if (npd > 0) vmode = 0.0;
    fd = $fopen(rec, "w");
    if (fd == 0) $fatal(1, "volbiq_run: cannot write %s", rec);
    for (int n = 0; n < npd + ncyc; n++) begin
      if (n == npd) vmode = vrun;
      clk = 1'b1;
      #(0.45 * per);
      if (n >= npd + skip) $fdisplay(fd, "%0d %.9e %.9e %.9e", n - npd, bp, lp, vout);
      #(0.05 * per);
      // in[n] at the end of p1
      t = $realtime * 1e-9;
      vin = vdd / 2.0 + dc + amp * $cos(2.0 * PI * ftone * t);
      clk = 1'b0;
      #(0.5 * per);
    end
    $fclose(fd);
    $finish;
  end
endmodule
