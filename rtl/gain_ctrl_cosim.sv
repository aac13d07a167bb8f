// Zarvia IF VGA: the gain select logic as one input and one output vector,
// for ngspice's d_cosim with Icarus (benches only; not synthesised).
//
// ngspice's Icarus shim maps d_cosim's input list onto the top module's input
// ports in their declared order, each vector most significant bit first, and
// the output list the same way. One vector each way makes that order the one
// written in the two concatenations below, which the bench subcircuit follows:
//   d_in  [clk rst_n load gain5 gain4 gain3 gain2 gain1 gain0]
//   d_out [g1_0n g1_1 g1_2 g1_3 g1_4 g1_5 g2_0n g2_1 g2_2 g2_3 g2_4 g2_5 fs clamp]
// The 1 ps precision is the shim's time step: it advances Icarus in whole
// ticks of the simulation precision. Compiled without a timescale (1 s ticks)
// no output ever changed in a test deck.
// Compile with -s gain_ctrl_cosim: the shim takes the first top module.

`timescale 1ns / 1ps

module gain_ctrl_cosim (
    input  logic [8:0]  din,
    output logic [13:0] dout
);

    logic       clk, rst_n, load;
    logic [5:0] gain;
    assign {clk, rst_n, load, gain} = din;

    gain_ctrl u_ctl (
        .clk   (clk),
        .rst_n (rst_n),
        .load  (load),
        .gain  (gain),
        .g1_0n (dout[13]),
        .g1_1  (dout[12]),
        .g1_2  (dout[11]),
        .g1_3  (dout[10]),
        .g1_4  (dout[9]),
        .g1_5  (dout[8]),
        .g2_0n (dout[7]),
        .g2_1  (dout[6]),
        .g2_2  (dout[5]),
        .g2_3  (dout[4]),
        .g2_4  (dout[3]),
        .g2_5  (dout[2]),
        .fs    (dout[1]),
        .clamp (dout[0])
    );

endmodule
