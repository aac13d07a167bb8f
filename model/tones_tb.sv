// zv_tones_tb: N copies of zv_vga_model, each at its own code and tone; prints each copy's gain
`timescale 1ns/1ps

// +tones=FILE: N lines "code f_hz t_start_ns t_stop_ns"; the gain is |DFT(out)|/|DFT(in)| over
// the samples from t_start to t_stop (a whole number of periods), out = vout - vcm and the
// model's stage-1 output w1. Model plusargs (+zto1=...) pass through to every copy.
module zv_tones_tb #(
    parameter int N = 1,
    parameter real STEP_NS = 0.1
);
    localparam real PI = 3.14159265358979323846;
    localparam real AMP = 1e-3;   // 1 mV: the model is linear
    localparam real VCM = 2.5;

    integer code[N];
    real f_hz[N], t0_ns[N], t1_ns[N];
    real vin[N], vout[N];
    real vcm = VCM;
    logic [5:0] g1[N], g2[N];   // [0] is the active-low tap-0 line
    logic fs = 1'b0;
    real t_end = 0.0;

    genvar i;
    generate
        for (i = 0; i < N; i = i + 1) begin : u
            zv_vga_model #(.STEP_NS(STEP_NS)) dut (
                .vin(vin[i]), .vcm(vcm),
                .g1_0n(g1[i][0]), .g1_1(g1[i][1]), .g1_2(g1[i][2]), .g1_3(g1[i][3]),
                .g1_4(g1[i][4]), .g1_5(g1[i][5]),
                .g2_0n(g2[i][0]), .g2_1(g2[i][1]), .g2_2(g2[i][2]), .g2_3(g2[i][3]),
                .g2_4(g2[i][4]), .g2_5(g2[i][5]),
                .fs(fs), .vout(vout[i]));
        end
    endgenerate

    // the lines of a code, as the gain logic decodes it: tap code/6 on ladder 1, code%6 on 2
    function automatic logic [5:0] lines(input integer tap);
        lines = 6'b000001;                  // tap 0 off (active low), taps 1..5 off
        if (tap == 0) lines[0] = 1'b0;
        else lines[tap] = 1'b1;
    endfunction

    real ri[N], rq[N], oi[N], oq[N], wi[N], wq[N];

    initial begin
        string path;
        integer fd, n, k, c;
        real f, a, b;
        if (!$value$plusargs("tones=%s", path)) begin
            $display("zv_tones_tb: no +tones=FILE");
            $fatal(1);
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("zv_tones_tb: cannot open %s", path);
            $fatal(1);
        end
        for (k = 0; k < N; k = k + 1) begin
            n = $fscanf(fd, "%d %f %f %f\n", c, f, a, b);
            if (n != 4 || c < 0 || c > 35 || f <= 0.0 || b <= a) begin
                $display("zv_tones_tb: %s line %0d unreadable", path, k + 1);
                $fatal(1);
            end
            code[k] = c; f_hz[k] = f; t0_ns[k] = a; t1_ns[k] = b;
            g1[k] = lines(c / 6);
            g2[k] = lines(c % 6);
            vin[k] = VCM;
            ri[k] = 0.0; rq[k] = 0.0; oi[k] = 0.0; oq[k] = 0.0; wi[k] = 0.0; wq[k] = 0.0;
            if (b > t_end) t_end = b;
        end
        $fclose(fd);
    end

    // half a step after each model step: read the outputs of the last step, set the next input
    initial begin
        real t, ph, s, co, x;
        integer k;
        #(STEP_NS / 2.0);
        while ($realtime <= t_end) begin
            t = $realtime;
            for (k = 0; k < N; k = k + 1) begin
                ph = 2.0 * PI * f_hz[k] * t * 1e-9;
                x = AMP * $sin(ph);
                // input as the model read it at the last step, half a step ago
                if (t >= t0_ns[k] && t < t1_ns[k]) begin
                    ph = 2.0 * PI * f_hz[k] * (t - STEP_NS) * 1e-9;
                    s = $sin(ph);
                    co = $cos(ph);
                    ri[k] = ri[k] + vin[k] * s - VCM * s;
                    rq[k] = rq[k] + vin[k] * co - VCM * co;
                    oi[k] = oi[k] + (vout[k] - vcm) * s;
                    oq[k] = oq[k] + (vout[k] - vcm) * co;
                end
                vin[k] = VCM + x;
            end
            #(STEP_NS);
        end
        for (k = 0; k < N; k = k + 1)
            $display("tone %0d %0d %.9e %.9e", k, code[k], f_hz[k],
                     $sqrt(oi[k] * oi[k] + oq[k] * oq[k]) / $sqrt(ri[k] * ri[k] + rq[k] * rq[k]));
        $finish;
    end
endmodule
