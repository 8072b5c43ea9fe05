// ---------------------------------------------------------------------------
// gray_counter.v   8-bit Gray up/down counter of the events
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module gray_counter (
    input            ph2a_up,
    input            ph2a_dn,
    input            ph2b_up,
    input            ph2b_dn,
    input            rst_sum,
    output reg [7:0] gray
);

    localparam [7:0] MIDDLE = 8'd128;

    function [7:0] to_gray(input [7:0] binary);
        to_gray = binary ^ (binary >> 1);
    endfunction

    function [7:0] to_binary(input [7:0] code);
        integer index;
        begin
            to_binary[7] = code[7];
            for (index = 6; index >= 0; index = index - 1)
                to_binary[index] = to_binary[index + 1] ^ code[index];
        end
    endfunction

    // The code is held in a register and changes in one assignment, so that
    // d_cosim never sees a code between two counts.
    initial gray = to_gray(MIDDLE);

    always @(posedge ph2a_up or posedge ph2b_up)
        if (rst_sum === 1'b0)
            gray = to_gray(to_binary(gray) + 8'd1);

    always @(posedge ph2a_dn or posedge ph2b_dn)
        if (rst_sum === 1'b0)
            gray = to_gray(to_binary(gray) - 8'd1);

    // mid-code while rst_sum is asserted
    always @(rst_sum)
        if (rst_sum !== 1'b0)
            gray = to_gray(MIDDLE);

endmodule
