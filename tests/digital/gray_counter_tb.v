// ---------------------------------------------------------------------------
// gray_counter_tb.v   steps, wraps and mid-code hold of the counter
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module gray_counter_tb;

    parameter integer UP   = 300;
    parameter integer DOWN = 600;

    reg        ph2a_up = 1'b0;
    reg        ph2a_dn = 1'b0;
    reg        ph2b_up = 1'b0;
    reg        ph2b_dn = 1'b0;
    reg        rst_sum = 1'b1;
    wire [7:0] gray;

    integer step;

    gray_counter dut (
        .ph2a_up (ph2a_up),
        .ph2a_dn (ph2a_dn),
        .ph2b_up (ph2b_up),
        .ph2b_dn (ph2b_dn),
        .rst_sum (rst_sum),
        .gray    (gray)
    );

    // trace
    always @(gray)    $display("at %0.3f gray %b", $realtime, gray);
    always @(rst_sum) $display("at %0.3f rst_sum %b", $realtime, rst_sum);

    // one event on capacitor a or b, 20 ns wide
    task pulse(input up, input on_b);
        begin
            case ({up, on_b})
                2'b10: ph2a_up = 1'b1;
                2'b11: ph2b_up = 1'b1;
                2'b00: ph2a_dn = 1'b1;
                2'b01: ph2b_dn = 1'b1;
            endcase
            #20;
            ph2a_up = 1'b0;
            ph2a_dn = 1'b0;
            ph2b_up = 1'b0;
            ph2b_dn = 1'b0;
            #20;
        end
    endtask

    initial begin
        #100;
        $display("mark %0.3f held 0", $realtime);
        for (step = 0; step < 8; step = step + 1)
            pulse(step % 4 < 2, step % 2);

        #100 rst_sum = 1'b0;
        #100;
        $display("mark %0.3f up %0d", $realtime, UP);
        for (step = 0; step < UP; step = step + 1)
            pulse(1'b1, step % 2);

        #100;
        $display("mark %0.3f down %0d", $realtime, DOWN);
        for (step = 0; step < DOWN; step = step + 1)
            pulse(1'b0, step % 2);

        #100;
        $display("mark %0.3f held 0", $realtime);
        rst_sum = 1'b1;
        #100;
        for (step = 0; step < 8; step = step + 1)
            pulse(step % 4 < 2, step % 2);

        #100;
        $display("end %0.3f", $realtime);
        $finish(0);
    end

endmodule
