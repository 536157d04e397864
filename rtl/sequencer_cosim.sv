// Sequencer with one input and one output vector, for d_cosim.
`timescale 1ns/1ps

module sequencer_cosim (
    input  logic [5:0]  in_bits,  // {clk, rst_n, trig, k[2:0]}
    output logic [21:0] out_bits  // {sel, dump_a, dump_b, smp[7:0], rd[7:0], rdrst, valid, busy}
);

    logic       sel, dump_a, dump_b, rdrst, valid, busy;
    logic [7:0] smp, rd;

    sequencer core (
        .clk    (in_bits[5]),
        .rst_n  (in_bits[4]),
        .trig   (in_bits[3]),
        .k      (in_bits[2:0]),
        .sel    (sel),
        .dump_a (dump_a),
        .dump_b (dump_b),
        .smp    (smp),
        .rd     (rd),
        .rdrst  (rdrst),
        .valid  (valid),
        .busy   (busy)
    );

    assign out_bits = {sel, dump_a, dump_b, smp, rd, rdrst, valid, busy};

endmodule
