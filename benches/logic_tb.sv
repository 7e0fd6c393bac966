// logic_tb: the self-checking bench of the trim register volbiq_trim around
// the filter's discrete-time model volbiq_model (the register's trim[3:0]
// drives the model's trim input). Run by benches/logic.tcl in Icarus:
//   vvp logic.vvp +volbiq_params=model/nominal.params
// Rules checked (the trim register's description):
//   - trim changes only on a falling edge of clk (the start of p2), never
//     otherwise while rst_n is high; while rst_n is low it is 8;
//   - each strobe of trim_we loads trim_in exactly once, within the strobe;
//     the strobe is the host's minimum (three clk periods, rising at a random
//     clock phase, fixed seed), trim_in is set as the strobe rises and changed
//     (to its complement) as it falls, so a load after the strobe, or a second
//     load, shows as a change of trim;
//   - back-to-back strobes (three periods high, three low, three high);
//   - a strobe during reset is ignored, and a strobe still high when rst_n
//     rises does not load; a strobe three periods after the release loads;
//   - after each write, the tester's Q read through the model (test mode, out
//     pin) lies within Q_TOL of the expected Q of the code written, computed
//     from the same parameter file (ideal loop, closed form);
//   - at 1 MHz and at 50 kHz.
// Reset test: at the start rst_n, trim_we and trim_in are unknown, then
// rst_n falls (trim must be 8 at once, before any clock edge), the inputs are
// unknown and then random during reset, and rst_n rises at a random phase
// with trim_we low and trim_in still unknown. From then to the end every clk
// edge counts each unknown bit of trim, an unknown out_z, and a vout that is
// not a finite number, in x_after_reset.
// Prints `FAIL: ...` for each failed check, then `failures = N` and
// `x_after_reset = N`, and `logic_tb done` last.
`timescale 1ns/1ps
module logic_tb;
    localparam real PI = 3.14159265358979323846;
    // The tester's reading: settle, then fit; the loop's envelope time
    // constant is about 80 cycles (Q / pi x 50.27), so 1500 cycles leave
    // e^-19 of a start error.
    localparam integer SETTLE = 1500;
    localparam integer RECORD = 1000;
    localparam real AIN = 0.05;      // tone at the input, V (lp about 0.09 V at Q 7)
    localparam real DC1 = 0.1;       // the two DC levels about agnd, V
    localparam real DC2 = -0.1;
    // One code step moves Q about 3.8 %: a reading within 1.5 % of its code's
    // Q cannot be taken for a neighbour's. Ideal loop for now; the model's
    // finite gain moves Q by about -12/A0 (-0.24 % at 74 dB).
    localparam real Q_TOL = 0.015;

    logic clk = 1'b0;
    logic rst_n, trim_we;
    logic [3:0] trim_in;
    logic [3:0] trim;
    real vin, vmode, vout, bp, lp;
    logic out_z;

    volbiq_trim dut (.clk(clk), .rst_n(rst_n), .trim_in(trim_in), .trim_we(trim_we), .trim(trim));
    volbiq_model model (.clk(clk), .vin(vin), .vmode(vmode), .trim(trim),
                        .vout(vout), .out_z(out_z), .bp(bp), .lp(lp));
    volbiq_tonefit fit ();
    volbiq_params par ();

    real    tclk;                 // clk period, ns
    real    vdd, agnd;
    integer seed = 20240611;      // fixed seed of every random choice
    integer failures = 0;
    integer x_after_reset = 0;
    integer nreads = 0;
    real    q_err_max = 0.0;      // worst |Q read / Q expected - 1|
    bit     running = 0;
    bit     checking_x = 0;

    // ---- clock: high is p1, low is p2 ----
    initial begin
        wait (running);
        forever begin
            clk = 1'b1;
            #(tclk / 2.0);
            clk = 1'b0;
            #(tclk / 2.0);
        end
    end

    task automatic fail(input string msg);
        failures = failures + 1;
        $display("FAIL: %s (at %0.3f us, fclk %0.0f kHz)", msg, $realtime / 1000.0, 1e6 / tclk);
    endtask

    // ---- trim's changes: only at a falling clk edge while rst_n is high ----
    realtime t_fall = -1.0;
    always @(negedge clk) t_fall = $realtime;
    real      chg_t[0:4095];
    logic [3:0] chg_v[0:4095];
    integer   nchg = 0;
    always @(trim) begin
        if (rst_n === 1'b1) begin
            if (!($realtime == t_fall && clk === 1'b0))
                fail($sformatf("trim changed to %b away from a falling clk edge", trim));
            if (nchg < 4096) begin
                chg_t[nchg] = $realtime;
                chg_v[nchg] = trim;
            end
            nchg = nchg + 1;
        end else if (rst_n === 1'b0 && trim !== 4'd8)
            fail($sformatf("trim is %b while rst_n is low, not 1000", trim));
    end

    // ---- the reset test's watch: unknown outputs at every clk edge ----
    always @(clk) begin
        if (checking_x) begin
            for (int i = 0; i < 4; i++)
                if ($isunknown(trim[i])) begin
                    x_after_reset = x_after_reset + 1;
                    $display("FAIL: trim[%0d] is %b after reset (at %0.3f us)", i, trim[i], $realtime / 1000.0);
                end
            if ($isunknown(out_z)) begin
                x_after_reset = x_after_reset + 1;
                $display("FAIL: out_z is %b after reset (at %0.3f us)", out_z, $realtime / 1000.0);
            end
            if (vout != vout || vout > 1e6 || vout < -1e6) begin
                x_after_reset = x_after_reset + 1;
                $display("FAIL: vout is not a finite number after reset (at %0.3f us)", $realtime / 1000.0);
            end
        end
    end

    // ---- random choices ----
    function automatic real frac();   // uniform in [0, 1), steps of 1e-6
        integer r;
        r = $random(seed);
        if (r < 0) r = -r;
        return (r % 1000000) / 1.0e6;
    endfunction

    // ---- writes ----
    // Each strobe is recorded; check_writes compares trim's changes with them.
    logic [3:0] w_code[0:255];
    real        w_rise[0:255], w_fell[0:255];
    integer     nw = 0;

    // One strobe of the minimum length at a clock phase (fraction of a period
    // after a rising edge), trim_in set as it rises and complemented as it falls.
    task automatic strobe(input logic [3:0] code, input real phase);
        @(posedge clk);
        #(phase * tclk);
        trim_in = code;
        trim_we = 1'b1;
        w_code[nw] = code;
        w_rise[nw] = $realtime;
        #(3.0 * tclk);
        trim_we = 1'b0;
        trim_in = ~code;
        w_fell[nw] = $realtime;
        nw = nw + 1;
    endtask

    // After strobes first..nw-1 (whose trim changes began at change index c0),
    // waits four periods, then requires exactly one change for each strobe,
    // to its code, between its rise and its fall, and trim at the last code.
    task automatic check_writes(input integer first, input integer c0, input string what);
        integer n;
        #(4.0 * tclk);
        n = nw - first;
        if (nchg - c0 != n)
            fail($sformatf("%s: %0d strobe(s) made %0d change(s) of trim", what, n, nchg - c0));
        for (int j = 0; j < n && c0 + j < nchg; j++) begin
            if (chg_v[c0 + j] !== w_code[first + j])
                fail($sformatf("%s: strobe %0d loaded %b, not %b", what, j + 1, chg_v[c0 + j], w_code[first + j]));
            if (chg_t[c0 + j] < w_rise[first + j] || chg_t[c0 + j] > w_fell[first + j])
                fail($sformatf("%s: strobe %0d loaded %0.3f us after it rose, outside its %0.3f us",
                               what, j + 1, (chg_t[c0 + j] - w_rise[first + j]) / 1000.0,
                               (w_fell[first + j] - w_rise[first + j]) / 1000.0));
        end
        if (trim !== w_code[nw - 1])
            fail($sformatf("%s: trim is %b, not %b", what, trim, w_code[nw - 1]));
    endtask

    task automatic write_checked(input logic [3:0] code, input real phase, input string what);
        integer first, c0;
        first = nw;
        c0 = nchg;
        strobe(code, phase);
        check_writes(first, c0, what);
    endtask

    // ---- the tester's Q through the model ----
    // Test mode; the input is agnd + DC + AIN sin(w k) for the sample at the
    // end of cycle k's p1 (set at mid-p2 before it); the out pin is sampled
    // once a cycle at mid-p2. DC1 for SETTLE + RECORD cycles, then DC2 for as
    // many; each level's last RECORD samples are fitted.
    task automatic read_q(input logic [3:0] code, input string what);
        real w, y, amp1, amp2, c1, c2, q, qe, err;
        bit ok1, ok2;
        integer half;
        w = 2.0 * PI / 50.27;
        half = SETTLE + RECORD;
        vmode = 0.5 * vdd;
        fit.clear(w);
        ok1 = 0;
        for (int k = 0; k < 2 * half; k++) begin
            if (k == half) begin
                fit.fit(ok1);
                amp1 = fit.amp;
                c1 = fit.c;
                fit.clear(w);
            end
            vin = agnd + (k < half ? DC1 : DC2) + AIN * $sin(w * k);
            @(negedge clk);
            #(tclk / 4.0);
            y = vout;
            if ((k % half) >= SETTLE) fit.add(k, y);
        end
        fit.fit(ok2);
        amp2 = fit.amp;
        c2 = fit.c;
        vin = agnd;
        nreads = nreads + 1;
        if (!ok1 || !ok2) begin
            fail($sformatf("%s: the tone fit of the Q reading at code %0d failed", what, code));
            return;
        end
        q = volbiq_reading_q(amp1, amp2, AIN, c1, c2, DC1, DC2);
        qe = par.q_of(code);
        err = q / qe - 1.0;
        $display("q reading: %s, code %0d, fclk %0.0f kHz: Q %0.4f, expected %0.4f, error %0.3f %%",
                 what, code, 1e6 / tclk, q, qe, 100.0 * err);
        if (!((err < 0.0 ? -err : err) <= q_err_max)) q_err_max = (err < 0.0 ? -err : err);
        // written so that a reading that is not a number fails too
        if (!(q > 0.0 && err <= Q_TOL && err >= -Q_TOL))
            fail($sformatf("%s: Q at code %0d reads %0.4f, expected %0.4f within %0.1f %%",
                           what, code, q, qe, 100.0 * Q_TOL));
    endtask

    // ---- one clock's sequence ----
    task automatic run_clock(input real period_ns, input string fname);
        logic [3:0] perm[0:15];
        logic [3:0] tmp;
        integer j, first, c0;
        real phases[0:3];
        tclk = period_ns;
        // the sixteen codes in a random order, the first different from trim
        for (int i = 0; i < 16; i++) perm[i] = i;
        for (int i = 15; i > 0; i--) begin
            j = $random(seed);
            if (j < 0) j = -j;
            j = j % (i + 1);
            tmp = perm[i]; perm[i] = perm[j]; perm[j] = tmp;
        end
        if (perm[0] == trim) begin
            tmp = perm[0]; perm[0] = perm[15]; perm[15] = tmp;
        end
        // phases next to the clock's edges first, then random ones
        phases[0] = 1e-6;            // just after a rising edge (slowest load)
        phases[1] = 0.5 - 1e-6;      // just before a falling edge
        phases[2] = 0.5 + 1e-6;      // just after a falling edge
        phases[3] = 1.0 - 1e-6;      // just before a rising edge (fastest load)
        for (int i = 0; i < 16; i++) begin
            write_checked(perm[i], i < 4 ? phases[i] : frac(),
                          $sformatf("%s write %0d", fname, i + 1));
            read_q(perm[i], $sformatf("%s write %0d", fname, i + 1));
        end
        // back to back: three periods high, three low, three high, three low, three high
        first = nw;
        c0 = nchg;
        tmp = trim;
        strobe(tmp ^ 4'd5, frac());
        #(3.0 * tclk);
        trim_in = tmp ^ 4'd10;
        trim_we = 1'b1;
        w_code[nw] = tmp ^ 4'd10;
        w_rise[nw] = $realtime;
        #(3.0 * tclk);
        trim_we = 1'b0;
        trim_in = ~(tmp ^ 4'd10);
        w_fell[nw] = $realtime;
        nw = nw + 1;
        #(3.0 * tclk);
        trim_in = tmp ^ 4'd3;
        trim_we = 1'b1;
        w_code[nw] = tmp ^ 4'd3;
        w_rise[nw] = $realtime;
        #(3.0 * tclk);
        trim_we = 1'b0;
        trim_in = ~(tmp ^ 4'd3);
        w_fell[nw] = $realtime;
        nw = nw + 1;
        check_writes(first, c0, $sformatf("%s back-to-back writes", fname));
        read_q(tmp ^ 4'd3, $sformatf("%s back-to-back writes", fname));
        // reset in operation: trim goes to 8 at once, at a random phase
        if (trim == 4'd8) write_checked(4'd12, frac(), $sformatf("%s write before reset", fname));
        @(posedge clk);
        #(frac() * tclk);
        rst_n = 1'b0;
        #0.001;
        if (trim !== 4'd8) fail($sformatf("%s: trim is %b just after rst_n fell, not 1000", fname, trim));
        // a strobe that rises and falls during reset is ignored
        c0 = nchg;
        #(frac() * tclk);
        trim_in = 4'd3;
        trim_we = 1'b1;
        #(3.0 * tclk);
        trim_we = 1'b0;
        trim_in = 4'd12;
        #(3.0 * tclk);
        // a strobe that rises during reset and is still high when rst_n rises
        // (half a period to two periods later) does not load
        trim_in = 4'd5;
        trim_we = 1'b1;
        #((0.5 + 1.5 * frac()) * tclk);
        rst_n = 1'b1;
        #(3.0 * tclk);
        trim_we = 1'b0;
        trim_in = 4'd10;
        #(6.0 * tclk);
        if (nchg != c0)
            fail($sformatf("%s: strobes during reset or held through its end changed trim %0d time(s)",
                           fname, nchg - c0));
        if (trim !== 4'd8) fail($sformatf("%s: trim is %b after reset, not 1000", fname, trim));
        // trim_we has been low six periods: the next strobe loads once
        write_checked(4'd6, frac(), $sformatf("%s write after reset", fname));
        read_q(4'd6, $sformatf("%s write after reset", fname));
    endtask

    string pfile;
    bit ok;
    initial begin
        if (!$value$plusargs("volbiq_params=%s", pfile))
            $fatal(1, "logic_tb: no +volbiq_params=FILE");
        par.read(pfile, ok);
        if (!ok) $fatal(1, "logic_tb: %s", par.error);
        vdd = par.vdd;
        agnd = 0.5 * vdd;
        vmode = 0.5 * vdd;   // test mode: out carries lp
        vin = agnd;
        tclk = 1000.0;
        // ---- reset test: unknown inputs, rst_n falls before any clock edge ----
        rst_n = 1'bx;
        trim_we = 1'bx;
        trim_in = 4'bx;
        #10;
        rst_n = 1'b0;
        #1;
        if (trim !== 4'd8) fail($sformatf("trim is %b after rst_n fell with no clock, not 1000", trim));
        running = 1;
        repeat (3) @(posedge clk);
        for (int i = 0; i < 6; i++) begin
            @(negedge clk);
            #(frac() * tclk);
            trim_we = $random(seed);
            trim_in = $random(seed);
        end
        @(posedge clk);
        trim_we = 1'b0;
        #(frac() * tclk);
        rst_n = 1'b1;
        trim_in = 4'bx;
        checking_x = 1;
        // trim_in stays unknown until the first strobe; trim_we low 3 periods
        #(3.0 * tclk);
        if (nchg != 0) fail("trim changed after reset with no strobe");
        // ---- the sequences ----
        run_clock(1000.0, "1 MHz");
        run_clock(20000.0, "50 kHz");
        $display("writes: %0d strobes, %0d Q readings, worst Q error %0.3f %%",
                 nw, nreads, 100.0 * q_err_max);
        $display("q_err_max_pct = %0.4f", 100.0 * q_err_max);
        $display("failures = %0d", failures);
        $display("x_after_reset = %0d", x_after_reset);
        $display("logic_tb done");
        $finish;
    end
endmodule
