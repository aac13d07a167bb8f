// Zarvia IF VGA: gain select logic (sky130hd, 1.8 V domain, clk 100 MHz).
//
// The architecture, section rtl; the design review, DR5 and DR6.
//
// gain[5:0] is taken on a rising clk edge with load high: code 0..35 means
// 6..41 dB; a code above 35 is taken as 35 and raises clamp, which a later
// load of a code <= 35 clears. The code is held as two binary stage codes,
//   c1 = code / 6 (stage 1, 0..5: 6..36 dB)   c2 = code % 6 (stage 2, 0..5: 0..5 dB)
// so gain = 6*c1 + c2 + 6 dB. Each is decoded to one tap line a ladder:
//   g*_k (k = 1..5) high selects tap k, g*_0n LOW selects tap 0.
// The decode is a function of the registered binary codes alone, so every
// register state, 6 and 7 too, selects exactly one tap a ladder (6 and 7
// select tap 0), and all lines move on one clock edge (DR6). Reset, and lines
// that are all low (vddd absent), mean tap 0 on both ladders: 6 dB (DR5).
//
// fs (fast settle of the interstage capacitor) is high during reset and for 32
// clocks after it, and for 32 clocks after each load that changes c1; a load
// that leaves c1 as it is does not touch fs. It is a register output, so it
// has no decode glitch.
//
// rst_n asserts asynchronously and is released through two flip-flops, so the
// logic leaves reset on a clock edge: the first load taken is on the third
// rising edge after rst_n rises, and fs falls on the 34th (32 after the
// internal release). One clock, no latch.

`timescale 1ns / 1ps

module gain_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [5:0] gain,
    output logic       g1_0n,
    output logic       g1_1,
    output logic       g1_2,
    output logic       g1_3,
    output logic       g1_4,
    output logic       g1_5,
    output logic       g2_0n,
    output logic       g2_1,
    output logic       g2_2,
    output logic       g2_3,
    output logic       g2_4,
    output logic       g2_5,
    output logic       fs,
    output logic       clamp
);

    localparam logic [5:0] CODE_MAX = 6'd35;  // 41 dB
    localparam logic [4:0] FS_LAST  = 5'd31;  // fs high on 32 edges: 31 down to 0

    // ---- reset release synchroniser: asynchronous assert, release on an edge
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    logic rst_int_n;
    assign rst_int_n = rst_sync[1];

    // ---- code taken on load: clamp above 35, split into stage codes
    logic [5:0] code;
    logic [2:0] c1_next, c2_next;
    assign code    = (gain > CODE_MAX) ? CODE_MAX : gain;
    assign c1_next = 3'(code / 6'd6);
    assign c2_next = 3'(code % 6'd6);

    logic [2:0] c1, c2;       // registered binary stage codes
    logic [4:0] fs_cnt;       // clocks of fs left after the present one

    always_ff @(posedge clk or negedge rst_int_n) begin
        if (!rst_int_n) begin
            c1     <= 3'd0;
            c2     <= 3'd0;
            clamp  <= 1'b0;
            fs     <= 1'b1;
            fs_cnt <= FS_LAST;
        end else begin
            if (load) begin
                c1    <= c1_next;
                c2    <= c2_next;
                clamp <= (gain > CODE_MAX);
            end
            if (load && (c1_next != c1)) begin
                fs     <= 1'b1;                  // (re)start: 32 clocks from this edge
                fs_cnt <= FS_LAST;
            end else begin
                fs     <= (fs_cnt != 5'd0);
                if (fs_cnt != 5'd0) fs_cnt <= fs_cnt - 5'd1;
            end
        end
    end

    // ---- decode: one tap a ladder for every register state (6, 7 -> tap 0)
    assign g1_1  = (c1 == 3'd1);
    assign g1_2  = (c1 == 3'd2);
    assign g1_3  = (c1 == 3'd3);
    assign g1_4  = (c1 == 3'd4);
    assign g1_5  = (c1 == 3'd5);
    assign g1_0n = g1_1 | g1_2 | g1_3 | g1_4 | g1_5;  // low selects tap 0

    assign g2_1  = (c2 == 3'd1);
    assign g2_2  = (c2 == 3'd2);
    assign g2_3  = (c2 == 3'd3);
    assign g2_4  = (c2 == 3'd4);
    assign g2_5  = (c2 == 3'd5);
    assign g2_0n = g2_1 | g2_2 | g2_3 | g2_4 | g2_5;

endmodule
