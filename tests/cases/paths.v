// Two reset flip-flops on one clock, the first driving the second.
module paths (
    input  wire clk,
    input  wire rst_n,
    input  wire d,
    output wire q
);

    wire stage;

    sg13g2_dfrbp_1 ff1 (
        .CLK(clk),
        .D(d),
        .RESET_B(rst_n),
        .Q(stage),
        .Q_N()
    );

    sg13g2_dfrbp_1 ff2 (
        .CLK(clk),
        .D(stage),
        .RESET_B(rst_n),
        .Q(q),
        .Q_N()
    );

endmodule
