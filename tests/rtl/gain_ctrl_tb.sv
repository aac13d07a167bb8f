// Self-checking Icarus bench of the gain select logic (iverilog -g2012).
//
// It checks: outputs known and at their reset values before any clock edge
// (asynchronous assert) and again when rst_n falls between edges with the
// clock stopped; the release through the synchroniser (loads ignored until
// the third edge); every code 0..63 loaded from reset and after other codes
// (stage codes, one tap a ladder, clamp set and cleared); the decode of every
// register state of c1 and c2, 6 and 7 too (written in with the clock
// stopped); fs length after reset and after a stage-1 change, no fs when only
// c2 changes, retrigger; load low holds the code; lines move only on a clock
// edge; lines hold with the clock stopped after a load; and 4000 clocks of
// random stimulus ($urandom_range, the same sequence on every run) against an
// edge-counting reference model written apart from the RTL.
// The last line is "N passed, M failed".

`timescale 1ns / 1ps

module gain_ctrl_tb;

    localparam real TCLK = 10.0;  // 100 MHz

    logic       clk = 1'b0, rst_n, load = 1'b0;   // rst_n starts unknown (power-up)
    logic [5:0] gain = 6'd0;
    logic       clk_en = 1'b0;

    logic g1_0n, g1_1, g1_2, g1_3, g1_4, g1_5;
    logic g2_0n, g2_1, g2_2, g2_3, g2_4, g2_5;
    logic fs, clamp;

    gain_ctrl dut (.*);

    always #(TCLK / 2) if (clk_en) clk = ~clk; else clk = 1'b0;

    // ---------------------------------------------------------------- counts
    integer n_pass = 0, n_fail = 0;

    task automatic check(input bit ok, input string what);
        if (ok) n_pass++;
        else begin
            n_fail++;
            if (n_fail <= 40) $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    // ------------------------------------------------------- output helpers
    logic [13:0] outs;
    assign outs = {g1_0n, g1_1, g1_2, g1_3, g1_4, g1_5,
                   g2_0n, g2_1, g2_2, g2_3, g2_4, g2_5, fs, clamp};

    // taps selected on each ladder, bit k = tap k
    function automatic logic [5:0] taps1();
        return {g1_5, g1_4, g1_3, g1_2, g1_1, ~g1_0n};
    endfunction
    function automatic logic [5:0] taps2();
        return {g2_5, g2_4, g2_3, g2_2, g2_1, ~g2_0n};
    endfunction

    function automatic bit known();
        return !$isunknown(outs);
    endfunction

    // --------------------------------------------- reference model (by edges)
    // Edges are counted from the first rising edge after rst_n rises (edge 1).
    // The internal reset is released on edge 2; loads count from edge 3.
    // fs is high after edge n while n < fs_fall.
    integer     edge_n;                // rising edges since rst_n rose
    integer     fs_fall;
    integer     m_c1, m_c2;
    bit         m_clamp;

    task automatic model_reset();
        edge_n  = 0;
        fs_fall = 34;                  // 32 edges after the internal release
        m_c1    = 0;
        m_c2    = 0;
        m_clamp = 0;
    endtask

    always @(posedge clk) if (rst_n) begin
        integer code, n1;
        edge_n = edge_n + 1;
        if (edge_n >= 3 && load) begin
            code = (gain > 35) ? 35 : gain;
            n1   = code / 6;
            if (n1 != m_c1) fs_fall = edge_n + 32;
            m_c1    = n1;
            m_c2    = code - 6 * n1;
            m_clamp = (gain > 35);
        end
    end

    // expected outputs after the present edge
    task automatic check_model(input string where);
        check(known(), {where, ": output X/Z"});
        check(taps1() == 6'(1 << m_c1),
              $sformatf("%s: ladder 1 taps %b, expected tap %0d", where, taps1(), m_c1));
        check(taps2() == 6'(1 << m_c2),
              $sformatf("%s: ladder 2 taps %b, expected tap %0d", where, taps2(), m_c2));
        check(fs === (edge_n < fs_fall),
              $sformatf("%s: fs %b after edge %0d, expected fall at %0d", where, fs, edge_n, fs_fall));
        check(clamp === m_clamp, $sformatf("%s: clamp %b, expected %b", where, clamp, m_clamp));
    endtask

    // ------------------------------------------ lines move only on an edge
    realtime t_edge = -1.0, t_rst_fall = -1.0;
    bit      poking = 1'b0;            // registers written by the bench
    always @(posedge clk) t_edge = $realtime;
    always @(negedge rst_n) t_rst_fall = $realtime;
    always @(outs) if ($realtime > 0.0 && !poking)
        check($realtime == t_edge || $realtime == t_rst_fall,
              $sformatf("output change %b away from a clock edge or reset", outs));

    // ------------------------------------------------------ stimulus helpers
    // inputs change on the falling edge; outputs are read 2 ns after the rise
    task automatic cycle(input bit ld, input logic [5:0] g);
        @(negedge clk);
        load = ld;
        gain = g;
        @(posedge clk);
        #2;
        check_model($sformatf("load=%b gain=%0d", ld, g));
    endtask

    task automatic idle(input integer n);
        repeat (n) cycle(1'b0, $urandom_range(63, 0));
    endtask

    task automatic do_reset();
        @(negedge clk);
        rst_n = 1'b0;
        load  = 1'b0;
        #1;
        @(negedge clk);
        model_reset();
        rst_n = 1'b1;
    endtask

    // count the rising edges, from the present one on, on which fs is high
    task automatic fs_edges(output integer n);
        n = 0;
        while (fs === 1'b1 && n < 100) begin
            cycle(1'b0, gain);
            n++;
        end
    endtask

    // ------------------------------------------------------------- the test
    integer i, j, n;
    initial begin
        $timeformat(-9, 1, " ns", 10);
        model_reset();

        // 1. asynchronous assert: rst_n falls at 1 ns, no clock edge yet
        #1 rst_n = 1'b0;
        #2;
        check(known(), "reset before any clock: output X/Z");
        check(taps1() == 6'b000001 && taps2() == 6'b000001,
              "reset before any clock: not tap 0 on both ladders");
        check(fs === 1'b1, "reset before any clock: fs not high");
        check(clamp === 1'b0, "reset before any clock: clamp not low");

        // 2. release: loads on edges 1 and 2 are ignored, fs falls on edge 34
        clk_en = 1'b1;
        repeat (3) @(posedge clk);
        #2;
        check_model("clock in reset");
        model_reset();
        rst_n = 1'b1;                   // between edges: the next rise is edge 1
        cycle(1'b1, 6'd30);             // edge 1: ignored
        cycle(1'b1, 6'd17);             // edge 2: ignored
        check(taps1() == 6'b000001 && fs === 1'b1, "load taken before the release");
        cycle(1'b0, 6'd0);              // edge 3
        n = 3;
        while (fs === 1'b1 && n < 100) begin
            cycle(1'b0, 6'd0);
            n++;
        end
        check(n == 34, $sformatf("fs after reset fell on edge %0d, expected 34", n));

        // 3. every code from reset and from its neighbour codes
        for (i = 0; i < 64; i++) begin
            do_reset();
            idle(40);
            cycle(1'b1, 6'(i));
            check((m_c1 == ((i > 35 ? 35 : i) / 6)) && (m_c2 == ((i > 35 ? 35 : i) % 6)),
                  $sformatf("model split of code %0d", i));
            check(clamp === (i > 35), $sformatf("clamp for code %0d", i));
        end
        do_reset();
        idle(36);
        for (i = 0; i < 64; i++) begin
            for (j = 0; j < 64; j += 7) begin
                cycle(1'b1, 6'(j));
                cycle(1'b1, 6'(i));
            end
        end

        // 4. fs rules
        do_reset();
        idle(40);
        cycle(1'b1, 6'd0);
        idle(40);
        check(fs === 1'b0, "fs high before the 0 -> 30 step");
        cycle(1'b1, 6'd30);             // c1 0 -> 5
        check(fs === 1'b1, "fs not high on the edge of a c1 change");
        fs_edges(n);
        check(n == 32, $sformatf("fs after 0 -> 30 high on %0d edges, expected 32", n));
        cycle(1'b1, 6'd31);             // c1 stays 5
        check(fs === 1'b0, "fs rose on a c2-only change");
        cycle(1'b1, 6'd31);             // same code again
        check(fs === 1'b0, "fs rose on a repeated load");
        cycle(1'b1, 6'd40);             // 35: c1 stays 5, clamp
        check(fs === 1'b0 && clamp === 1'b1, "load of 40 after 31");
        cycle(1'b1, 6'd50);
        check(clamp === 1'b1, "clamp cleared by a load above 35");
        cycle(1'b1, 6'd35);
        check(clamp === 1'b0, "clamp not cleared by a load of 35");
        // retrigger: a second c1 change 10 edges into fs restarts the count
        cycle(1'b1, 6'd6);              // c1 5 -> 1
        idle(9);
        cycle(1'b1, 6'd24);             // c1 1 -> 4, 10 edges after the first
        fs_edges(n);
        check(n == 32, $sformatf("retriggered fs high on %0d edges after the second change, expected 32", n));
        // no extension: a c2-only change during fs leaves its end
        cycle(1'b1, 6'd0);              // c1 4 -> 0
        idle(9);
        cycle(1'b1, 6'd5);              // c1 stays 0
        fs_edges(n);
        check(n == 22, $sformatf("fs after a c2-only change during fs: %0d more edges, expected 22", n));

        // 5. load low holds the code
        cycle(1'b1, 6'd17);
        for (i = 0; i < 64; i++) cycle(1'b0, 6'(i));
        check(taps1() == 6'b000100 && taps2() == 6'b100000, "code 17 not held with load low");

        // 6. asynchronous reset between edges, clock stopped
        cycle(1'b1, 6'd29);
        idle(40);
        @(negedge clk);
        clk_en = 1'b0;
        #20;
        rst_n = 1'b0;
        #0.5;
        check(known(), "async reset: output X/Z");
        check(taps1() == 6'b000001 && taps2() == 6'b000001 && fs === 1'b1 && clamp === 1'b0,
              "async reset with the clock stopped: not at reset values");
        #20;
        model_reset();
        clk_en = 1'b1;
        #1;
        rst_n = 1'b1;
        idle(40);

        // 7. clock stops right after a load: lines settle on that edge and hold
        cycle(1'b1, 6'd7);
        idle(40);
        cycle(1'b1, 6'd33);
        clk_en = 1'b0;
        #1000;
        check(taps1() == 6'b100000 && taps2() == 6'b001000 && fs === 1'b1,
              "clock stopped after a load: lines not at code 33");
        clk_en = 1'b1;
        idle(40);

        // 8. every register state of the stage codes, 6 and 7 too (written
        //    into the registers with the clock stopped): one tap a ladder,
        //    6 and 7 on tap 0
        clk_en = 1'b0;
        poking = 1'b1;
        for (i = 0; i < 8; i++) begin
            dut.c1 = 3'(i);
            dut.c2 = 3'(7 - i);
            #1;
            check(taps1() == 6'(1 << ((i < 6) ? i : 0)),
                  $sformatf("c1 = %0d: ladder 1 taps %b", i, taps1()));
            check(taps2() == 6'(1 << ((7 - i < 6) ? 7 - i : 0)),
                  $sformatf("c2 = %0d: ladder 2 taps %b", 7 - i, taps2()));
        end
        clk_en = 1'b1;
        do_reset();
        poking = 1'b0;
        idle(40);

        // 9. random stimulus against the model
        for (i = 0; i < 4000; i++) begin
            if ($urandom_range(99, 0) < 2) begin
                do_reset();
            end
            cycle($urandom_range(3, 0) == 0, $urandom_range(63, 0));
        end

        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish;
    end

    // a hung bench fails
    initial begin
        #5ms;
        $display("FAIL: bench timed out");
        $display("%0d passed, %0d failed", n_pass, n_fail + 1);
        $finish;
    end

endmodule
