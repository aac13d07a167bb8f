// model_dc_tb: a 10 mV step in, stage 1's output (w1) and the output after 2 us
`timescale 1ns/1ps
module model_dc_tb;
    real vin = 2.5, vcm = 2.5, vout;
    logic [5:0] g1, g2;
    logic fs = 1'b0;
    integer code;
    zv_vga_model dut (vin, vcm, g1[0], g1[1], g1[2], g1[3], g1[4], g1[5],
                      g2[0], g2[1], g2[2], g2[3], g2[4], g2[5], fs, vout);
    initial begin
        if (!$value$plusargs("code=%d", code)) $fatal(1, "no +code");
        g1 = 6'b000001; g2 = 6'b000001;
        if (code / 6 == 0) g1[0] = 1'b0; else g1[code / 6] = 1'b1;
        if (code % 6 == 0) g2[0] = 1'b0; else g2[code % 6] = 1'b1;
        #1 vin = 2.51;
        #2000 $display("dc %0d %.12e %.12e", code, dut.w1 / 0.01, (vout - vcm) / dut.w1);
        $finish;
    end
endmodule
