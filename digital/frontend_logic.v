// ---------------------------------------------------------------------------
// frontend_logic.v   sequencer, phase generator and counter together
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// d_cosim runs one Icarus model in each ngspice process, so a deck that needs
// more than one of the models instantiates this module instead.
module frontend_logic (
    input        en,
    input        inc,
    input        dec,
    output       rst_null,
    output       rst_cmp,
    output       rst_plate,
    output       rst_sum,
    output       rst_cf,
    output       ph1a,
    output       ph2a_up,
    output       ph2a_dn,
    output       ph1b,
    output       ph2b_up,
    output       ph2b_dn,
    output [7:0] gray
);

    parameter real DELAY = 30.0;
    parameter real GAP   = 10.0;
    parameter real WAIT  = 750.0;

    sequencer starter (
        .en        (en),
        .rst_null  (rst_null),
        .rst_cmp   (rst_cmp),
        .rst_plate (rst_plate),
        .rst_sum   (rst_sum),
        .rst_cf    (rst_cf)
    );

    phase_gen #(.DELAY(DELAY), .GAP(GAP), .WAIT(WAIT)) phases (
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

    gray_counter counter (
        .ph2a_up (ph2a_up),
        .ph2a_dn (ph2a_dn),
        .ph2b_up (ph2b_up),
        .ph2b_dn (ph2b_dn),
        .rst_sum (rst_sum),
        .gray    (gray)
    );

endmodule
