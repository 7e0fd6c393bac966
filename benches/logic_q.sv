// The measurements of the `logic` bench (benches/logic_tb.sv), kept apart so
// that their unit tests (tests/logic.test) drive them with signals of known
// answer. Modules with tasks, not classes: Icarus 13 miscompiled a class
// version of them (arrays inside a class summed nothing; a `case` on a string
// stopped vvp; a string concatenation crashed the compiler).
//
//   volbiq_tonefit   least-squares fit of y[k] = c + a cos(w k) + b sin(w k)
//                    to once-a-clock samples: the tone's amplitude
//                    sqrt(a^2 + b^2) and the offset c. For a settled record
//                    the fit is exact whatever the number of tone periods
//                    (the tone fclk/50.27 has no whole number of samples a
//                    period).
//   volbiq_params    reads the model's parameter file (text lines
//                    `key value`, `#` comments), failing on a missing file,
//                    key or number; gives the expected tester's Q of a code.
//   volbiq_tester_q  the tester's Q of the ideal loop (architecture section 1)
//                    from its ratios, closed form.
//   volbiq_reading_q the tester's reading from two tone fits at two DC levels.

`timescale 1ns/1ps

// The tester's Q: |L(e^jw)| / |L(1)| of the ideal loop
//   (1 + kd) bp[n] = bp[n-1] - k1 lp[n-1] - kin in[n],  lp[n] = lp[n-1] + k2 bp[n]
//   L(z)/IN(z) = -kin k2 z^2 / ((1 + kd) z^2 - (2 + kd - k1 k2) z + 1)
// k1 = Cl2/CI1 (lp into A), k2 = Cl1/CI2 (bp into B), kd = Cd/CI1; kin
// cancels. At z = 1 the denominator is k1 k2 (DC gain -kin/k1).
function automatic real volbiq_tester_q(input real k1, input real k2, input real kd,
                                        input real w);
    real al, be, dre, dim;
    al = 1.0 + kd;
    be = 2.0 + kd - k1 * k2;
    dre = al * $cos(2.0 * w) - be * $cos(w) + 1.0;
    dim = al * $sin(2.0 * w) - be * $sin(w);
    return k1 * k2 / $sqrt(dre * dre + dim * dim);
endfunction

// The tester's reading from two tone fits at DC levels d1 and d2 of the input,
// with the tone's amplitude ain at the input: the tone gain (the mean of the
// two fits' amplitudes over ain) over the DC gain |c2 - c1| / |d2 - d1|.
// Returns -1 when the DC levels are equal, or the tone or the DC gain is zero.
function automatic real volbiq_reading_q(input real amp1, input real amp2, input real ain,
                                         input real c1, input real c2,
                                         input real d1, input real d2);
    real gdc;
    if (d2 == d1 || ain == 0.0) return -1.0;
    gdc = (c2 - c1) / (d2 - d1);
    if (gdc < 0.0) gdc = -gdc;
    if (gdc == 0.0) return -1.0;
    return 0.5 * (amp1 + amp2) / (ain < 0.0 ? -ain : ain) / gdc;
endfunction

module volbiq_tonefit;
    real    w;              // the tone, radians a sample
    integer n;              // samples added
    real    m[0:5];         // normal matrix: sum 1, cos, sin, cos^2, cos sin, sin^2
    real    r[0:2];         // right side: sum y, y cos, y sin
    real    c, a, b, amp;   // the solution (amp -1 until a fit succeeds)

    task automatic clear(input real w_);
        w = w_;
        n = 0;
        for (int i = 0; i < 6; i++) m[i] = 0.0;
        for (int i = 0; i < 3; i++) r[i] = 0.0;
        amp = -1.0;
    endtask

    // k: the sample's index (its clock cycle), y: its value
    task automatic add(input integer k, input real y);
        real co, si;
        co = $cos(w * k);
        si = $sin(w * k);
        m[0] += 1.0;     m[1] += co;      m[2] += si;
        m[3] += co * co; m[4] += co * si; m[5] += si * si;
        r[0] += y;       r[1] += y * co;  r[2] += y * si;
        n = n + 1;
    endtask

    // Solves the 3 x 3 normal equations (Cramer's rule). ok = 0, and amp
    // stays -1, when the record is too short (fewer than 8 samples), the
    // system is singular (w a multiple of pi: no tone to fit), or the
    // solution is not a finite number (a sample that was not).
    task automatic fit(output bit ok);
        real a11, a12, a13, a22, a23, a33, det, d1, d2, d3, nn;
        ok = 0;
        amp = -1.0;
        a11 = m[0]; a12 = m[1]; a13 = m[2];
        a22 = m[3]; a23 = m[4]; a33 = m[5];
        nn = n;
        det = a11 * (a22 * a33 - a23 * a23) - a12 * (a12 * a33 - a23 * a13)
            + a13 * (a12 * a23 - a22 * a13);
        if (n >= 8 && det > 1e-9 * nn * nn * nn) begin
            d1 = r[0] * (a22 * a33 - a23 * a23) - a12 * (r[1] * a33 - a23 * r[2])
               + a13 * (r[1] * a23 - a22 * r[2]);
            d2 = a11 * (r[1] * a33 - r[2] * a23) - r[0] * (a12 * a33 - a23 * a13)
               + a13 * (a12 * r[2] - r[1] * a13);
            d3 = a11 * (a22 * r[2] - a23 * r[1]) - a12 * (a12 * r[2] - r[1] * a13)
               + r[0] * (a12 * a23 - a22 * a13);
            c = d1 / det;
            a = d2 / det;
            b = d3 / det;
            amp = $sqrt(a * a + b * b);
            // a record holding a value that is not a finite number fails
            ok = (amp == amp && c == c && amp < 1e30 && c < 1e30 && c > -1e30);
            if (!ok) amp = -1.0;
        end
    endtask
endmodule

module volbiq_params;
    localparam real PI = 3.14159265358979323846;
    real   vdd, ci1, ci2, cin, cl1, cl2;
    real   cd[0:15];
    string error;           // what failed; empty when every key was read

    // Reads fname; ok = 1 when every key is there with a number.
    task automatic read(input string fname, output bit ok);
        integer fh, got, nf, idx;
        string line, key;
        real val;
        bit [21:0] seen;    // vdd ci1 ci2 cin cl1 cl2 cd_0 .. cd_15
        ok = 0;
        error = "";
        seen = '0;
        fh = $fopen(fname, "r");
        if (fh == 0) begin
            error = $sformatf("cannot open %s", fname);
            return;
        end
        while (error == "" && $fgets(line, fh) > 0) begin
            key = "";
            nf = $sscanf(line, "%s", key);
            if (nf == 1 && key.len() > 0 && key.substr(0, 0) != "#") begin
                got = $sscanf(line, "%s %f", key, val);
                idx = -1;
                if (key == "vdd") idx = 0;
                else if (key == "ci1") idx = 1;
                else if (key == "ci2") idx = 2;
                else if (key == "cin") idx = 3;
                else if (key == "cl1") idx = 4;
                else if (key == "cl2") idx = 5;
                else
                    for (int i = 0; i < 16; i++)
                        if (key == $sformatf("cd_%0d", i)) idx = 6 + i;
                // keys the bench does not use (the op-amps' gain, ...) are
                // the model's; only the bench's own must carry a number
                if (idx >= 0 && got != 2) error = $sformatf("no number for %s", key);
                else if (idx >= 0) begin
                    seen[idx] = 1;
                    case (idx)
                        0: vdd = val;
                        1: ci1 = val;
                        2: ci2 = val;
                        3: cin = val;
                        4: cl1 = val;
                        5: cl2 = val;
                        default: cd[idx - 6] = val;
                    endcase
                end
            end
        end
        $fclose(fh);
        if (error != "") return;
        for (int i = 0; i < 22; i++)
            if (!seen[i] && error == "") begin
                case (i)
                    0: error = "missing key vdd";
                    1: error = "missing key ci1";
                    2: error = "missing key ci2";
                    3: error = "missing key cin";
                    4: error = "missing key cl1";
                    5: error = "missing key cl2";
                    default: error = $sformatf("missing key cd_%0d", i - 6);
                endcase
            end
        if (error != "") return;
        if (!(vdd > 0.0 && ci1 > 0.0 && ci2 > 0.0 && cin > 0.0 && cl1 > 0.0 && cl2 > 0.0)) begin
            error = "a capacitor or vdd is not positive";
            return;
        end
        ok = 1;
    endtask

    // the expected tester's Q at a code, ideal loop, tone at fclk/50.27
    function automatic real q_of(input integer code);
        return volbiq_tester_q(cl2 / ci1, cl1 / ci2, cd[code] / ci1, 2.0 * PI / 50.27);
    endfunction
endmodule
