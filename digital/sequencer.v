// ---------------------------------------------------------------------------
// sequencer.v   ordered start-up reset phases after en
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module sequencer (
    input      en,
    output reg rst_null,
    output reg rst_cmp,
    output reg rst_plate,
    output reg rst_sum,
    output reg rst_cf
);

    // release times, ns after en rises
    parameter real RELEASE_NULL  = 4000.0;
    parameter real RELEASE_CMP   = 4050.0;
    parameter real RELEASE_PLATE = 4100.0;
    parameter real RELEASE_SUM   = 4200.0;
    parameter real RELEASE_CF    = 4250.0;

    localparam real CF_HELD = RELEASE_CF > RELEASE_NULL ? RELEASE_CF - RELEASE_NULL : 0.0;

    initial begin
        rst_null  = 1'b0;
        rst_cmp   = 1'b0;
        rst_plate = 1'b0;
        rst_sum   = 1'b0;
        rst_cf    = 1'b0;

        forever begin
            wait (en === 1'b1);
            rst_null  = 1'b1;
            rst_cmp   = 1'b1;
            rst_plate = 1'b1;
            rst_sum   = 1'b1;

            // rst_cf closes only once rst_null has opened, in the same step
            fork : run
                begin
                    #(RELEASE_NULL);
                    rst_null = 1'b0;
                    rst_cf   = 1'b1;
                    #(CF_HELD);
                    rst_cf   = 1'b0;
                end
                #(RELEASE_CMP)   rst_cmp   = 1'b0;
                #(RELEASE_PLATE) rst_plate = 1'b0;
                #(RELEASE_SUM)   rst_sum   = 1'b0;

                begin
                    wait (en !== 1'b1);
                    disable run;
                end
            join

            // A fall of en ends the sequence wherever it stands. Every phase is
            // cleared at once, because the block is off with en low, and the
            // next rise of en starts again from the beginning.
            rst_null  = 1'b0;
            rst_cmp   = 1'b0;
            rst_plate = 1'b0;
            rst_sum   = 1'b0;
            rst_cf    = 1'b0;
        end
    end

endmodule
