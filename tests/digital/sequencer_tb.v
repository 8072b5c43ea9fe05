// ---------------------------------------------------------------------------
// sequencer_tb.v   start-up sequence, abort and restart
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module sequencer_tb;

    parameter real RELEASE_NULL  = 4000.0;
    parameter real RELEASE_CMP   = 4050.0;
    parameter real RELEASE_PLATE = 4100.0;
    parameter real RELEASE_SUM   = 4200.0;
    parameter real RELEASE_CF    = 4250.0;

    reg  en = 1'b0;
    wire rst_null, rst_cmp, rst_plate, rst_sum, rst_cf;

    sequencer #(
        .RELEASE_NULL  (RELEASE_NULL),
        .RELEASE_CMP   (RELEASE_CMP),
        .RELEASE_PLATE (RELEASE_PLATE),
        .RELEASE_SUM   (RELEASE_SUM),
        .RELEASE_CF    (RELEASE_CF)
    ) dut (
        .en        (en),
        .rst_null  (rst_null),
        .rst_cmp   (rst_cmp),
        .rst_plate (rst_plate),
        .rst_sum   (rst_sum),
        .rst_cf    (rst_cf)
    );

    // trace
    always @(en)        $display("at %0.3f en %b", $realtime, en);
    always @(rst_null)  $display("at %0.3f rst_null %b", $realtime, rst_null);
    always @(rst_cmp)   $display("at %0.3f rst_cmp %b", $realtime, rst_cmp);
    always @(rst_plate) $display("at %0.3f rst_plate %b", $realtime, rst_plate);
    always @(rst_sum)   $display("at %0.3f rst_sum %b", $realtime, rst_sum);
    always @(rst_cf)    $display("at %0.3f rst_cf %b", $realtime, rst_cf);

    // en falls 20 ns after rst_null, with rst_cf asserted, in the abort run
    initial begin
        #1000;
        $display("mark %0.3f full", $realtime);
        en = 1'b1;
        #6000 en = 1'b0;

        #1000;
        $display("mark %0.3f abort", $realtime);
        en = 1'b1;
        #(RELEASE_NULL + 20.0) en = 1'b0;

        #1000;
        $display("mark %0.3f restart", $realtime);
        en = 1'b1;
        #6000 en = 1'b0;

        #1000;
        $display("end %0.3f", $realtime);
        $finish(0);
    end

endmodule
