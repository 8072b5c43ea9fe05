// ---------------------------------------------------------------------------
// phase_gen.v   interleaved phases of C2a and C2b
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module phase_gen (
    input      inc,
    input      dec,
    input      rst_sum,
    output reg ph1a,
    output reg ph2a_up,
    output reg ph2a_dn,
    output reg ph1b,
    output reg ph2b_up,
    output reg ph2b_dn
);

    parameter real DELAY = 30.0;     // ns, decision to the first phase edge
    parameter real GAP   = 10.0;     // ns, no top plate on the summing node
    parameter real WAIT  = 750.0;    // ns, transfer to the next look at INC and DEC

    // INC and DEC asserted together issue no event, because the two
    // comparators then disagree and neither direction restores the error.
    wire request = (inc === 1'b1) != (dec === 1'b1);

    reg up;
    reg next_b;

    initial begin
        ph1a    = 1'b1;
        ph1b    = 1'b1;
        ph2a_up = 1'b0;
        ph2a_dn = 1'b0;
        ph2b_up = 1'b0;
        ph2b_dn = 1'b0;
        next_b  = 1'b0;

        forever begin
            wait (rst_sum === 1'b0);

            fork : run
                forever begin
                    wait (request);
                    up = inc === 1'b1;

                    // leave
                    #(DELAY);
                    if (next_b) begin
                        ph2a_up = 1'b0;
                        ph2a_dn = 1'b0;
                        ph1b    = 1'b0;
                    end else begin
                        ph2b_up = 1'b0;
                        ph2b_dn = 1'b0;
                        ph1a    = 1'b0;
                    end

                    // join
                    #(GAP);
                    if (next_b) begin
                        ph2b_up = up;
                        ph2b_dn = !up;
                        ph1a    = 1'b1;
                    end else begin
                        ph2a_up = up;
                        ph2a_dn = !up;
                        ph1b    = 1'b1;
                    end
                    next_b = !next_b;

                    #(WAIT);
                end

                begin
                    wait (rst_sum !== 1'b0);
                    disable run;
                end
            join

            // Reset aborts an event in progress. The top plates leave first and
            // the reset switches close one gap later, so no capacitor ever has
            // ph1 and ph2 on together.
            ph2a_up = 1'b0;
            ph2a_dn = 1'b0;
            ph2b_up = 1'b0;
            ph2b_dn = 1'b0;
            if (ph1a !== 1'b1 || ph1b !== 1'b1)
                #(GAP);
            ph1a   = 1'b1;
            ph1b   = 1'b1;
            next_b = 1'b0;
        end
    end

endmodule
