// Zarvia IF VGA: reset test of the gain logic in Icarus, unknown inputs through reset.
`timescale 1ns / 1ps

module tb_reset;

    localparam real    TCLK   = 10.0;        // 100 MHz
    localparam integer NEDGES = 50;          // edges sampled after the release: past fs's fall on edge 34

    // a: the clock runs through reset; b: the clock is stopped through reset and starts after the release
    logic       clk_a = 1'b0, clk_b = 1'b0, run_b = 1'b0;
    logic       rst_n;                       // unknown at power-up
    logic       load;                        // unknown before and during reset
    logic [5:0] gain;
    logic [13:0] out_a, out_b;               // {g1_0n..g1_5, g2_0n..g2_5, fs, clamp}

    gain_ctrl dut_a (
        .clk(clk_a), .rst_n(rst_n), .load(load), .gain(gain),
        .g1_0n(out_a[13]), .g1_1(out_a[12]), .g1_2(out_a[11]), .g1_3(out_a[10]), .g1_4(out_a[9]), .g1_5(out_a[8]),
        .g2_0n(out_a[7]), .g2_1(out_a[6]), .g2_2(out_a[5]), .g2_3(out_a[4]), .g2_4(out_a[3]), .g2_5(out_a[2]),
        .fs(out_a[1]), .clamp(out_a[0])
    );
    gain_ctrl dut_b (
        .clk(clk_b), .rst_n(rst_n), .load(load), .gain(gain),
        .g1_0n(out_b[13]), .g1_1(out_b[12]), .g1_2(out_b[11]), .g1_3(out_b[10]), .g1_4(out_b[9]), .g1_5(out_b[8]),
        .g2_0n(out_b[7]), .g2_1(out_b[6]), .g2_2(out_b[5]), .g2_3(out_b[4]), .g2_4(out_b[3]), .g2_5(out_b[2]),
        .fs(out_b[1]), .clamp(out_b[0])
    );

    always #(TCLK / 2) clk_a = ~clk_a;
    always #(TCLK / 2) if (run_b) clk_b = ~clk_b;

    // every output bit that is X or Z at any sample, at and after the first edges after the release
    logic [13:0] bad_a = 14'd0, bad_b = 14'd0;
    integer      n_samp = 0;
    bit          armed_a = 1'b0, armed_b = 1'b0;

    function automatic string pin(input integer k);
        string names[14] = '{"clamp", "fs", "g2_5", "g2_4", "g2_3", "g2_2", "g2_1", "g2_0n",
                             "g1_5", "g1_4", "g1_3", "g1_2", "g1_1", "g1_0n"};
        return names[k];
    endfunction

    task automatic sample(input logic [13:0] o, inout logic [13:0] bad, input string who);
        integer k;
        for (k = 0; k < 14; k++)
            if (o[k] !== 1'b0 && o[k] !== 1'b1 && !bad[k]) begin
                bad[k] = 1'b1;
                $display("FAIL at %t: %s %s is %b", $realtime, who, pin(k), o[k]);
            end
        n_samp++;
    endtask

    always @(posedge clk_a) if (armed_a) begin
        #0.001 sample(out_a, bad_a, "clock through reset:");   // on the edge, once the registers have moved
        #2     sample(out_a, bad_a, "clock through reset:");
    end
    always @(posedge clk_b) if (armed_b) begin
        #0.001 sample(out_b, bad_b, "clock stopped in reset:");
        #2     sample(out_b, bad_b, "clock stopped in reset:");
    end

    integer nx;
    initial begin
        $timeformat(-9, 3, " ns", 12);
        load = 1'bx;
        gain = 6'bxxxxxx;
        #22 rst_n = 1'b0;                    // clk_a has had edges with everything unknown
        #50;
        @(negedge clk_a);
        rst_n = 1'b1;                        // release between edges
        load  = 1'b0;                        // gain stays unknown: load is low
        armed_a = 1'b1;
        #(2 * TCLK + 2.5);
        armed_b = 1'b1;
        run_b   = 1'b1;
        repeat (NEDGES) @(negedge clk_a);
        #2.5;                                // off both clocks' edges
        gain = 6'd29;                        // a load after reset moves every part from its reset value
        load = 1'b1;
        #(TCLK);                             // one rising edge of each clock
        load = 1'b0;
        gain = 6'bxxxxxx;
        repeat (40) @(negedge clk_a);
        nx = $countones(bad_a) + $countones(bad_b);
        $display("tb_reset: %0d samples, %0d unknown bits", n_samp, nx);
        $finish;
    end

endmodule
