// model_lines_tb: the model's flags on bad tap lines (two taps, none, X) and a good code
`timescale 1ns/1ps
module model_lines_tb;
    real vin = 2.5, vcm = 2.5, vout;
    logic [5:0] g1 = 6'b000011, g2 = 6'b000000;   // [0]: tap 0, active low
    logic fs = 1'b0;
    zv_vga_model dut (vin, vcm, g1[0], g1[1], g1[2], g1[3], g1[4], g1[5],
                      g2[0], g2[1], g2[2], g2[3], g2[4], g2[5], fs, vout);
    initial begin
        #10 $display("step good tap1=%0d tap2=%0d", dut.tap1, dut.tap2);
        g1 = 6'b000111;            // taps 1 and 2 on ladder 1
        #10 $display("step two tap1=%0d", dut.tap1);
        g1 = 6'b000010;            // tap 0 and tap 1 on
        #10 g2 = 6'b000001;
        g2 = 6'b000011;            // ladder 2: back to one tap (1)
        #10 $display("step back tap2=%0d", dut.tap2);
        g2 = 6'b00x001;            // an unknown line
        #10 g1 = 6'b100001;        // one tap, ladder 1: tap 5
        #10 $display("step end tap1=%0d", dut.tap1);
        fs = 1'bz;
        #10 $finish;
    end
endmodule
