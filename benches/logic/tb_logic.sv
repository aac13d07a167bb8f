// Zarvia IF VGA: self-checking bench of the gain logic driving the real-number model.
`timescale 1ns / 1ps

module tb_logic;

    localparam real    TCLK   = 10.0;         // 100 MHz
    localparam real    VCM    = 2.5;          // vcm pin, vdd/2 at 5 V
    localparam real    AIN    = 2.0e-3;       // V peak at vin: 4 mV to 225 mV peak out
    localparam real    FTONE  = 1.0e-3;       // 1 MHz, in 1/ns
    localparam real    TWO_PI = 6.283185307179586;
    localparam real    TSTEP  = 1.0;          // ns: vin update and vout sample, 1000 a period
    localparam integer NPER   = 3;            // periods measured
    localparam real    TSET1  = 12000.0;      // ns after fs falls: 4 time constants of the ~53 kHz high-pass
    localparam real    TSET2  = 2000.0;       // ns after a stage-2 step: no high-pass transient
    localparam real    GTOL   = 1.0;          // dB, the specification's gain error

    logic       clk = 1'b0, clk_en = 1'b0;
    logic       rst_n;                        // unknown until the first reset
    logic       load = 1'b0;
    logic [5:0] gain = 6'd0;
    logic       g1_0n, g1_1, g1_2, g1_3, g1_4, g1_5;
    logic       g2_0n, g2_1, g2_2, g2_3, g2_4, g2_5;
    logic       fs, clamp;
    real        vin = VCM, vcm = VCM, vout;

    gain_ctrl dut (.*);

    zv_vga_model u_model (
        .vin(vin), .vcm(vcm),
        .g1_0n(g1_0n), .g1_1(g1_1), .g1_2(g1_2), .g1_3(g1_3), .g1_4(g1_4), .g1_5(g1_5),
        .g2_0n(g2_0n), .g2_1(g2_1), .g2_2(g2_2), .g2_3(g2_3), .g2_4(g2_4), .g2_5(g2_5),
        .fs(fs), .vout(vout)
    );

    // a stopped clock rests low; it stops after the falling edge that follows clk_en = 0
    always #(TCLK / 2) if (clk_en) clk = ~clk; else clk = 1'b0;

    // 1 MHz tone at vin, about vcm
    initial forever begin
        vin = VCM + AIN * $sin(TWO_PI * FTONE * $realtime);
        #(TSTEP);
    end

    // ------------------------------------------------------------ counting
    integer n_chk = 0, n_fail = 0;

    task automatic check(input bit ok, input string what);
        n_chk++;
        if (!ok) begin
            n_fail++;
            if (n_fail <= 60) $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    // ------------------------------------------- expected state, by edges
    // Edge 1 is the first rising edge after rst_n rises; the logic leaves reset
    // on edge 2 and takes loads from edge 3. fs is high after edge e while
    // e < fs_end: 32 edges after the release, or from a load that changes the
    // stage-1 code to 31 edges after it.
    integer e_n, fs_end, x_c1, x_c2;
    bit     x_clamp;

    task automatic expect_reset();
        e_n     = 0;
        fs_end  = 34;
        x_c1    = 0;
        x_c2    = 0;
        x_clamp = 1'b0;
    endtask

    initial expect_reset();
    always @(negedge rst_n) expect_reset();

    always @(posedge clk) if (rst_n === 1'b1) begin
        integer cd;
        e_n++;
        if (e_n >= 3 && load === 1'b1) begin
            cd = (gain > 6'd35) ? 35 : gain;
            if (cd / 6 != x_c1) fs_end = e_n + 32;
            x_c1    = cd / 6;
            x_c2    = cd % 6;
            x_clamp = (gain > 6'd35);
        end
    end

    // ------------------------------------------------------- line checks
    wire [13:0] outs = {g1_0n, g1_1, g1_2, g1_3, g1_4, g1_5,
                        g2_0n, g2_1, g2_2, g2_3, g2_4, g2_5, fs, clamp};
    wire [5:0]  taps1 = {g1_5, g1_4, g1_3, g1_2, g1_1, ~g1_0n};   // bit k: tap k on
    wire [5:0]  taps2 = {g2_5, g2_4, g2_3, g2_2, g2_1, ~g2_0n};

    task automatic check_lines(input string where);
        check((^outs) !== 1'bx, $sformatf("%s: output X/Z %b", where, outs));
        check($onehot(taps1), $sformatf("%s: ladder 1 taps %b, not one", where, taps1));
        check($onehot(taps2), $sformatf("%s: ladder 2 taps %b, not one", where, taps2));
        check(taps1 === 6'(1 << x_c1),
              $sformatf("%s: ladder 1 taps %b, expected tap %0d", where, taps1, x_c1));
        check(taps2 === 6'(1 << x_c2),
              $sformatf("%s: ladder 2 taps %b, expected tap %0d", where, taps2, x_c2));
        check(fs === (e_n < fs_end),
              $sformatf("%s: fs %b after edge %0d, expected low from edge %0d", where, fs, e_n, fs_end));
        check(clamp === x_clamp, $sformatf("%s: clamp %b, expected %b", where, clamp, x_clamp));
    endtask

    // every cycle, 2 ns after the rising edge
    always @(posedge clk) begin
        #2;
        if (rst_n !== 1'bx) check_lines($sformatf("edge %0d", e_n));
    end

    // with the clock stopped, every 10 ns
    bit stopped = 1'b0;
    initial forever begin
        #(TCLK);
        if (stopped) check_lines("clock stopped");
    end

    // the lines move only on a rising edge or a falling rst_n
    realtime t_pos = -1.0, t_rst = -1.0;
    always @(posedge clk) t_pos = $realtime;
    always @(negedge rst_n) t_rst = $realtime;
    always @(outs) if ($realtime > 0.0)
        check($realtime == t_pos || $realtime == t_rst,
              $sformatf("lines moved to %b away from a clock edge or reset", outs));

    // ------------------------------------------------------ stimulus
    // inputs change on the falling edge; gain is random while load is low
    task automatic idle(input integer n);
        repeat (n) begin
            @(negedge clk);
            load = 1'b0;
            gain = 6'($urandom_range(63, 0));
        end
    endtask

    task automatic do_load(input integer code);
        @(negedge clk);
        load = 1'b1;
        gain = 6'(code);
        @(negedge clk);
        load = 1'b0;
        gain = 6'($urandom_range(63, 0));
    endtask

    task automatic do_reset();
        @(negedge clk);
        rst_n = 1'b0;
        load  = 1'b0;
        idle(3);
        rst_n = 1'b1;                 // at a falling edge: the next rise is edge 1
    endtask

    task automatic wait_fs_low();
        integer n;
        n = 0;
        while (fs !== 1'b0 && n < 100) begin
            @(negedge clk);
            n++;
        end
        check(fs === 1'b0, "fs still high 100 clocks on");
    endtask

    // amplitude of vout at the tone over NPER periods, as gain in dB
    task automatic measure(output real g_db);
        real si, sc, ph, v;
        integer k, n;
        si = 0.0;
        sc = 0.0;
        n  = NPER * $rtoi(1.0 / (FTONE * TSTEP) + 0.5);
        for (k = 0; k < n; k++) begin
            #(TSTEP);
            ph = TWO_PI * FTONE * $realtime;
            v  = vout - VCM;
            si += v * $sin(ph);
            sc += v * $cos(ph);
        end
        g_db = 20.0 * $log10(2.0 * $sqrt(si * si + sc * sc) / n / AIN);
    endtask

    task automatic check_gain(input integer code, input string where);
        real g, want;
        measure(g);
        want = 6.0 + ((code > 35) ? 35 : code);
        $display("gain %s code %0d: %.3f dB, expected %.0f dB", where, code, g, want);
        check(g - want <= GTOL && want - g <= GTOL,     // NaN fails
              $sformatf("%s code %0d: gain %.3f dB, expected %.0f dB", where, code, g, want));
    endtask

    // the high-pass settles from the last fall of fs
    realtime t_fs_fall = 0.0;
    always @(negedge fs) t_fs_fall = $realtime;

    task automatic settle();
        realtime t;
        wait_fs_low();
        t = t_fs_fall + TSET1 - $realtime;
        #((t > TSET2) ? t : TSET2);
    endtask

    // a load, then the model's gain once it has settled
    task automatic load_and_measure(input integer code);
        do_load(code);
        settle();
        check_gain(code, "");
    endtask

    // ---------------------------------------------------------- the test
    integer i, n, seed = 1234;
    initial begin
        $timeformat(-9, 1, " ns", 12);
        #0 rst_n = 1'b0;              // #0: after the logic's processes wait on it
        #(3 * TCLK + 1.0);            // off the clock's ticks
        clk_en = 1'b1;
        idle(3);
        rst_n = 1'b1;

        // 1. fs after reset: high until edge 34 (checked every edge)
        wait_fs_low();
        check(e_n == 34, $sformatf("fs after reset fell on edge %0d, expected 34", e_n));

        // 2. every code, 0 to 63, upwards: lines every edge, the model's gain
        for (i = 0; i < 64; i++) load_and_measure(i);

        // 3. clamp: set above 35, cleared by a load of 35 or less, kept by one above
        do_load(35);
        check(clamp === 1'b0, "load of 35 after 63: clamp not cleared");
        do_load(36);
        check(clamp === 1'b1, "load of 36: clamp low");
        do_load(63);
        check(clamp === 1'b1, "load of 63 after 36: clamp low");
        do_load(0);
        check(clamp === 1'b0, "load of 0 after 63: clamp not cleared");
        load_and_measure(40);        // down to 35 from 0, clamped
        load_and_measure(12);

        // 4. fs: untouched by loads that keep the stage-1 code, restarted by a change
        idle(40);
        do_load(17);                  // stage 1 2 -> 2: no fs
        do_load(17);                  // same code again
        check(fs === 1'b0, "fs raised by a load that keeps the stage-1 code");
        do_load(23);                  // stage 1 2 -> 3: fs for 32 edges
        idle(9);
        do_load(27);                  // stage 1 3 -> 4, 10 edges on: fs restarts
        idle(9);
        do_load(29);                  // stage 1 stays 4: fs end unchanged
        wait_fs_low();
        do_load(35);                  // 4 -> 5
        do_load(50);                  // clamped to 35: stage 1 stays 5
        wait_fs_low();

        // 5. load low holds the code whatever gain is
        do_load(9);
        idle(64);

        // 6. clock stopped right after a load that moves both ladders: the lines
        //    are the new code's from that edge on, fs high, nothing moves
        load_and_measure(7);
        @(negedge clk);
        load = 1'b1;
        gain = 6'd33;
        @(posedge clk);
        clk_en  = 1'b0;
        stopped = 1'b1;
        @(negedge clk);
        load = 1'b0;
        #2000;
        check(taps1 === 6'b100000 && taps2 === 6'b001000 && fs === 1'b1,
              $sformatf("clock stopped after a load of 33: taps %b %b fs %b", taps1, taps2, fs));
        stopped = 1'b0;
        clk_en  = 1'b1;
        settle();
        check_gain(33, "after the clock restarted,");

        // 7. clock stopped right after a stage-2-only load: lines settled on
        //    that edge and the model's gain is the new code's while it is stopped
        @(negedge clk);
        load = 1'b1;
        gain = 6'd31;
        @(posedge clk);
        clk_en  = 1'b0;
        stopped = 1'b1;
        @(negedge clk);
        load = 1'b0;
        #(TSET2);
        check(taps1 === 6'b100000 && taps2 === 6'b000010 && fs === 1'b0,
              $sformatf("clock stopped after a load of 31: taps %b %b fs %b", taps1, taps2, fs));
        check_gain(31, "with the clock stopped,");
        stopped = 1'b0;
        clk_en  = 1'b1;
        idle(4);

        // 8. asynchronous reset with the clock stopped, then release
        @(negedge clk);
        clk_en = 1'b0;
        #(3 * TCLK);
        rst_n = 1'b0;
        #1;
        check_lines("reset with the clock stopped");
        #(3 * TCLK);
        rst_n  = 1'b1;
        #(2 * TCLK);
        clk_en = 1'b1;
        wait_fs_low();
        check(e_n == 34, $sformatf("fs after a stopped-clock reset fell on edge %0d, expected 34", e_n));

        // 9. random loads and resets, fixed seed, against the expected state
        n = $urandom(seed);            // fixed seed
        for (i = 0; i < 3000; i++) begin
            if ($urandom_range(199, 0) == 0) do_reset();
            if ($urandom_range(3, 0) == 0) do_load($urandom_range(63, 0));
            else idle(1);
        end
        idle(40);

        $display("tb_logic: %0d checks, %0d failed", n_chk, n_fail);
        $finish;
    end

    // a hung bench prints no summary line
    initial begin
        #5ms;
        $display("tb_logic: timed out at %t", $realtime);
        $finish;
    end

endmodule
