// volbiq_trim: the 4-bit damping-code register of Volbiq (architecture
// section 2; its rules and timing in the trim register's description, "The
// built register").
//
//   clk          the filter's clock: high is p1 (the damping branch Cd
//                transfers into integrator A), low is p2 (Cd's plates both at
//                agnd: no damping branch transfers)
//   rst_n        asynchronous, active low: trim = 8 (4'b1000) at once
//   trim_in[3:0] the code to load; the host holds it steady while trim_we is high
//   trim_we      write strobe, asynchronous to clk; the host holds it high for
//                at least three clk periods, and low for at least three clk
//                periods between strobes and after rst_n rises
//   trim[3:0]    the damping code to sccore's trim switches
//
// One load of trim_in for each rising edge of trim_we, whatever its length.
// trim changes only on a falling edge of clk (the start of p2), so the code
// never moves while Cd transfers, and has half a period to settle before the
// next p1.
module volbiq_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] trim_in,
    input  logic       trim_we,
    output logic [3:0] trim
);
    // Synchroniser and edge detector, on the RISING edge of clk.
    //   we_s1: first stage; may go metastable, and has a whole clk period to
    //          resolve before we_s2 samples it.
    //   we_s2: the synchronised strobe.
    //   we_s3: we_s2 one period late; load = we_s2 & ~we_s3 is high for exactly
    //          one clk period (rising edge to rising edge) after each rising
    //          edge of the strobe, so it covers exactly one falling edge:
    //          one load a strobe, however long the strobe is held.
    // Why rising edges here and the falling edge for trim: a strobe that rises
    // just after a rising edge (or whose first sample resolves late) is seen
    // by we_s1 at most one period plus the setup window after it rose, we_s2
    // is high one period later, and trim loads half a period after that: at
    // most 2.5 periods (plus that window) after trim_we rose, inside the host's
    // 3-period strobe, so trim_in is sampled while it is guaranteed steady.
    // With all three stages and the load on falling edges the load would come
    // up to 3 periods after the strobe rose, at the very end of the strobe.
    // The we_s2/we_s3 -> trim path has half a period (500 ns at 1 MHz).
    //
    // Reset sets the three stages to 1, as if a strobe had already been seen:
    // trim_we is ignored during reset, and a strobe still high when rst_n rises
    // does not load (it shows no rising edge after the reset). A strobe that
    // rises once trim_we has been low for a clk period after reset loads.
    logic we_s1, we_s2, we_s3;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            we_s1 <= 1'b1;
            we_s2 <= 1'b1;
            we_s3 <= 1'b1;
        end else begin
            we_s1 <= trim_we;
            we_s2 <= we_s1;
            we_s3 <= we_s2;
        end
    end

    logic load;
    assign load = we_s2 & ~we_s3;

    // The code, on the FALLING edge of clk (start of p2). trim_in comes
    // straight from the pins: by the load it has been steady for at least 1.5
    // periods (the strobe rose at least that long before), so it needs no
    // synchroniser. Release of rst_n needs none either: at that moment every
    // flip-flop's D equals its reset value (load is 0 while we_s2 = we_s3 = 1,
    // so trim's D is trim; we_s2's D is we_s1 = 1; we_s3's D is we_s2 = 1), so
    // a release close to a clock edge cannot change a state; only we_s1 takes
    // a new value from trim_we, and it is the synchroniser's first stage.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= 4'd8;
        else if (load)
            trim <= trim_in;
    end
endmodule
