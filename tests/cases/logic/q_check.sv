// Unit-test driver of benches/logic_q.sv (run by tests/logic.test): prints
// each measurement on a signal with a known answer, one `name value` a line.
// +params=FILE reads a parameter file and prints whether it was read.
`timescale 1ns/1ps
module q_check;
    localparam real PI = 3.14159265358979323846;
    volbiq_tonefit f();
    volbiq_params p();
    string fname;
    real w;
    bit ok;
    initial begin
        w = 2.0 * PI / 50.27;
        // a tone of amplitude 0.2 at phase 0.7 on an offset of 0.3, 1000 samples
        f.clear(w);
        for (int k = 0; k < 1000; k++) f.add(k, 0.3 + 0.2 * $cos(w * k + 0.7));
        f.fit(ok);
        $display("fit_ok %0d", ok);
        $display("fit_amp %.9f", f.amp);
        $display("fit_c %.9f", f.c);
        // a sine of amplitude 0.05 on a negative offset, 300 samples from cycle 17
        f.clear(w);
        for (int k = 17; k < 317; k++) f.add(k, -0.4 - 0.05 * $sin(w * k));
        f.fit(ok);
        $display("fit2_ok %0d", ok);
        $display("fit2_amp %.9f", f.amp);
        $display("fit2_c %.9f", f.c);
        // too short a record
        f.clear(w);
        for (int k = 0; k < 5; k++) f.add(k, $cos(w * k));
        f.fit(ok);
        $display("short_ok %0d", ok);
        // no tone to fit: w = pi gives sin(w k) = 0 at every sample
        f.clear(PI);
        for (int k = 0; k < 100; k++) f.add(k, 1.0);
        f.fit(ok);
        $display("notone_ok %0d", ok);
        // the ideal loop's tester's Q at codes 0, 8, 15 (k = 1/8, kd = (18 + code)/16/64)
        $display("q_0 %.6f", volbiq_tester_q(0.125, 0.125, 18.0 / 16.0 / 64.0, w));
        $display("q_8 %.6f", volbiq_tester_q(0.125, 0.125, 26.0 / 16.0 / 64.0, w));
        $display("q_15 %.6f", volbiq_tester_q(0.125, 0.125, 33.0 / 16.0 / 64.0, w));
        // a reading: tone gain 1.25 (amplitudes 0.124 and 0.126 for 0.1 in),
        // DC gain -0.25 (c from +0.025 to -0.025 as the input goes 0.1 to -0.1)
        $display("reading %.6f", volbiq_reading_q(0.124, 0.126, 0.1, 0.025, -0.025, 0.1, -0.1));
        $display("reading_swapped %.6f", volbiq_reading_q(0.126, 0.124, 0.1, -0.025, 0.025, -0.1, 0.1));
        $display("reading_nodc %.6f", volbiq_reading_q(0.124, 0.126, 0.1, 0.025, -0.025, 0.1, 0.1));
        if ($value$plusargs("params=%s", fname)) begin
            p.read(fname, ok);
            $display("params_ok %0d", ok);
            if (!ok) $display("params_error %s", p.error);
            else $display("params_q8 %.6f", p.q_of(8));
        end
        $finish;
    end
endmodule
