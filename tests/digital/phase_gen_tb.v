// ---------------------------------------------------------------------------
// phase_gen_tb.v   events, bursts and reset of the phase generator
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module phase_gen_tb;

    parameter real DELAY = 30.0;
    parameter real GAP   = 10.0;
    parameter real WAIT  = 750.0;

    reg  inc     = 1'b0;
    reg  dec     = 1'b0;
    reg  rst_sum = 1'b1;
    wire ph1a, ph2a_up, ph2a_dn, ph1b, ph2b_up, ph2b_dn;

    phase_gen #(.DELAY(DELAY), .GAP(GAP), .WAIT(WAIT)) dut (
        .inc     (inc),
        .dec     (dec),
        .rst_sum (rst_sum),
        .ph1a    (ph1a),
        .ph2a_up (ph2a_up),
        .ph2a_dn (ph2a_dn),
        .ph1b    (ph1b),
        .ph2b_up (ph2b_up),
        .ph2b_dn (ph2b_dn)
    );

    // trace
    always @(inc)     $display("at %0.3f inc %b", $realtime, inc);
    always @(dec)     $display("at %0.3f dec %b", $realtime, dec);
    always @(rst_sum) $display("at %0.3f rst_sum %b", $realtime, rst_sum);
    always @(ph1a)    $display("at %0.3f ph1a %b", $realtime, ph1a);
    always @(ph2a_up) $display("at %0.3f ph2a_up %b", $realtime, ph2a_up);
    always @(ph2a_dn) $display("at %0.3f ph2a_dn %b", $realtime, ph2a_dn);
    always @(ph1b)    $display("at %0.3f ph1b %b", $realtime, ph1b);
    always @(ph2b_up) $display("at %0.3f ph2b_up %b", $realtime, ph2b_up);
    always @(ph2b_dn) $display("at %0.3f ph2b_dn %b", $realtime, ph2b_dn);

    // Each window is marked with the number of events that it must hold, and
    // the next window starts two waits after the last input edge.
    initial begin
        #100;
        $display("mark %0.3f reset 0", $realtime);
        #100 inc = 1'b1;
        #200 inc = 1'b0;
        #600 rst_sum = 1'b0;

        // level held three waits long
        #(2 * WAIT);
        $display("mark %0.3f burst 3", $realtime);
        inc = 1'b1;
        #(3 * WAIT) inc = 1'b0;

        // pulse shorter than the wait
        #(2 * WAIT);
        $display("mark %0.3f pulse 1", $realtime);
        dec = 1'b1;
        #50 dec = 1'b0;

        // INC and DEC together issue no event
        #(2 * WAIT);
        $display("mark %0.3f together 0", $realtime);
        inc = 1'b1;
        dec = 1'b1;
        #(3 * WAIT);
        inc = 1'b0;
        dec = 1'b0;

        // level held one and a half waits
        #(2 * WAIT);
        $display("mark %0.3f held 2", $realtime);
        dec = 1'b1;
        #(1.5 * WAIT) dec = 1'b0;

        // reset while a capacitor integrates
        #(2 * WAIT);
        $display("mark %0.3f abort 1", $realtime);
        inc = 1'b1;
        #(DELAY + GAP + 5.0) inc = 1'b0;
        #100 rst_sum = 1'b1;
        #200 rst_sum = 1'b0;

        // first event after the release is on capacitor a
        #(2 * WAIT);
        $display("mark %0.3f first 1", $realtime);
        dec = 1'b1;
        #50 dec = 1'b0;

        #(2 * WAIT);
        $display("end %0.3f", $realtime);
        $finish(0);
    end

endmodule
