// zv_vga_model: real-number model of the Zarvia IF VGA, two OFC stages and the interstage high-pass
`timescale 1ns/1ps

// Each stage:  H(s) = G / (1 + Zf(s)/Zt(s))
//   Zt(s) = Zto/(1 + s/wo), wo = 1/(Zto*Cp), Cp fitted to the closed stage
//   Zf(s) = Rt*(1 - 1/G) + G*(rx + Rs_k),  rx = rx0 + s*Lx
//   so H(s) = G / (1 + Zf0/Zto + s*(Cp*Zf0 + G*Lx/Zto) + s^2*Cp*G*Lx),
//   Zf0 = Zf(0): with Zto >> Zf0 the closed-loop factor 1/(1 + s*Cp*(Rf + G*rx)).
// Interstage: y2 = w1 * s*Rb*Cc/(1 + s*Rb*Cc); fs high shorts y2 to vcm (Cc follows w1).
// Ladder 1: Rt1 = 8 units, tap k at Rt1/G_k, G_k = 2, 4, ..., 64 (k = 0..5).
// Ladder 2: Rt2 = 48 units, tap j at n_j = 48, 43, 38, 34, 30, 27 units, G_j = 48/n_j.
// Rs: the tap's whole sense path, switch plus series res_high_po.
// Discretisation at the fixed step T: each stage bilinear, prewarped at its natural frequency;
// the high-pass step-invariant, y[n] = a*(y[n-1] + x[n] - x[n-1]), a = exp(-T/(Rb*Cc)).
// Tap lines: a ladder with a line at X or Z, no tap on, or two taps on is flagged with $error
// once as it enters that state, and the stage keeps its last valid tap (the circuit's gain
// there is not one of the string's ratios).
// Defaults: the model bench (python3 model/modelbench.py under signoff sim, corner tt: 5.0 V,
// 27 C, the extracted OFC cell, 2026-12-24); every value can be overridden by a plusarg of its
// own name, SI units (+zto1=1.2e6, +cp1=4e-13).

module zv_vga_model #(
    parameter real STEP_NS = 0.1
) (
    input  real  vin,      // the input pin's voltage, V
    input  real  vcm,      // the common-mode pin, V
    input  logic g1_0n, g1_1, g1_2, g1_3, g1_4, g1_5,   // ladder 1 tap lines (tap 0 active low)
    input  logic g2_0n, g2_1, g2_2, g2_3, g2_4, g2_5,   // ladder 2 tap lines
    input  logic fs,       // fast settle: high shorts the interstage node to vcm
    output real  vout      // the output pin's voltage, V
);
    // ---- parameters (ohm, F, H, s) ----
    real zto1  = 14.93e6;     // stage 1 transimpedance at DC
    real cp1   = 0.7189e-12;  // stage 1 gain-node capacitance (fit)
    real rx01  = 72.28;       // stage 1 X resistance
    real lx1   = 279.4e-9;    // stage 1 X inductance (fit)
    real zto2  = 15.72e6;
    real cp2   = 0.6403e-12;
    real rx02  = 72.28;
    real lx2   = 5.366e-6;
    real rbcc  = 3.016e-6;    // Rb*Cc: f_hp = 1/(2*pi*Rb*Cc)
    real rt1   = 1597.0;      // ladder 1 string, 8 units
    real rt2   = 9583.0;      // ladder 2 string, 48 units
    real rs1_0 = 2201.0, rs1_1 = 1087.0, rs1_2 = 562.3, rs1_3 = 319.1, rs1_4 = 110.4, rs1_5 = 5.43;
    real rs2_0 = 5402.0, rs2_1 = 3932.0, rs2_2 = 2670.0, rs2_3 = 1811.0, rs2_4 = 1088.0, rs2_5 = 631.1;
    real step_ns = STEP_NS;

    // ---- state ----
    real w1, y2, wo2;               // stage 1 output, stage 2 input, stage 2 output (from vcm)
    real b10, b11, b12, a11, a12, s11, s12;  // stage 1 biquad (transposed direct form II)
    real b20, b21, b22, a21, a22, s21, s22;  // stage 2
    real ahp, xhp;                  // high-pass pole and last input
    integer tap1, tap2;             // taps in use
    bit bad1, bad2, badfs;          // lines in an invalid state
    bit short;                      // fs high
    real x;

    function automatic real gain1(input integer k);
        gain1 = 2.0 ** (k + 1);
    endfunction

    function automatic real gain2(input integer j);
        real n;
        case (j)
            0: n = 48.0;
            1: n = 43.0;
            2: n = 38.0;
            3: n = 34.0;
            4: n = 30.0;
            default: n = 27.0;
        endcase
        gain2 = 48.0 / n;
    endfunction

    // one of a ladder's six sense paths
    function automatic real pick6(input integer k, input real a0, a1, a2, a3, a4, a5);
        case (k)
            0: pick6 = a0;
            1: pick6 = a1;
            2: pick6 = a2;
            3: pick6 = a3;
            4: pick6 = a4;
            default: pick6 = a5;
        endcase
    endfunction

    // bilinear transform of G/(c0 + c1*s + c2*s^2), prewarped at wp = sqrt(c0/c2)
    // (the pole c0/c1 when c2 = 0): b[0..2], a[1..2] of H(z), a0 = 1
    task automatic biquad(input real g, input real c0, input real c1, input real c2,
                          output real b0, output real bb1, output real bb2,
                          output real aa1, output real aa2);
        real t, wp, k, d0;
        t = step_ns * 1e-9;
        wp = (c2 > 0.0) ? $sqrt(c0 / c2) : c0 / c1;
        k = wp / $tan(wp * t / 2.0);
        d0 = c0 + c1 * k + c2 * k * k;
        b0 = g / d0;
        bb1 = 2.0 * g / d0;
        bb2 = g / d0;
        aa1 = (2.0 * c0 - 2.0 * c2 * k * k) / d0;
        aa2 = (c0 - c1 * k + c2 * k * k) / d0;
    endtask

    // one stage's coefficients from its equations
    task automatic stage(input real g, input real rt, input real rs, input real zto,
                         input real cp, input real rx0, input real lx,
                         output real b0, output real bb1, output real bb2,
                         output real aa1, output real aa2);
        real zf0;
        zf0 = rt * (1.0 - 1.0 / g) + g * (rx0 + rs);
        biquad(g, 1.0 + zf0 / zto, cp * zf0 + g * lx / zto, cp * g * lx, b0, bb1, bb2, aa1, aa2);
    endtask

    task automatic set1(input integer k);
        tap1 = k;
        stage(gain1(k), rt1, pick6(k, rs1_0, rs1_1, rs1_2, rs1_3, rs1_4, rs1_5), zto1, cp1, rx01, lx1, b10, b11, b12, a11, a12);
    endtask

    task automatic set2(input integer j);
        tap2 = j;
        stage(gain2(j), rt2, pick6(j, rs2_0, rs2_1, rs2_2, rs2_3, rs2_4, rs2_5), zto2, cp2, rx02, lx2, b20, b21, b22, a21, a22);
    endtask

    function automatic bit known(input logic v);
        known = (v === 1'b0) || (v === 1'b1);
    endfunction

    // the one tap a ladder's lines select, or -1 (unknown line, none, two or more)
    function automatic integer decode(input logic l0n, l1, l2, l3, l4, l5);
        integer n, k;
        if (!(known(l0n) && known(l1) && known(l2) && known(l3) && known(l4) && known(l5)))
            decode = -1;
        else begin
            n = (!l0n) + l1 + l2 + l3 + l4 + l5;
            k = !l0n ? 0 : l1 ? 1 : l2 ? 2 : l3 ? 3 : l4 ? 4 : 5;
            decode = (n == 1) ? k : -1;
        end
    endfunction

    task automatic read_plusargs;
        void'($value$plusargs("zto1=%f", zto1));
        void'($value$plusargs("cp1=%f", cp1));
        void'($value$plusargs("rx01=%f", rx01));
        void'($value$plusargs("lx1=%f", lx1));
        void'($value$plusargs("zto2=%f", zto2));
        void'($value$plusargs("cp2=%f", cp2));
        void'($value$plusargs("rx02=%f", rx02));
        void'($value$plusargs("lx2=%f", lx2));
        void'($value$plusargs("rbcc=%f", rbcc));
        void'($value$plusargs("rt1=%f", rt1));
        void'($value$plusargs("rt2=%f", rt2));
        void'($value$plusargs("rs1_0=%f", rs1_0));
        void'($value$plusargs("rs1_1=%f", rs1_1));
        void'($value$plusargs("rs1_2=%f", rs1_2));
        void'($value$plusargs("rs1_3=%f", rs1_3));
        void'($value$plusargs("rs1_4=%f", rs1_4));
        void'($value$plusargs("rs1_5=%f", rs1_5));
        void'($value$plusargs("rs2_0=%f", rs2_0));
        void'($value$plusargs("rs2_1=%f", rs2_1));
        void'($value$plusargs("rs2_2=%f", rs2_2));
        void'($value$plusargs("rs2_3=%f", rs2_3));
        void'($value$plusargs("rs2_4=%f", rs2_4));
        void'($value$plusargs("rs2_5=%f", rs2_5));
        void'($value$plusargs("step_ns=%f", step_ns));
    endtask

    // lines: decoded when they change, checked at the next step
    bit lines_changed = 1;
    always @(g1_0n, g1_1, g1_2, g1_3, g1_4, g1_5, g2_0n, g2_1, g2_2, g2_3, g2_4, g2_5, fs)
        lines_changed = 1;

    task automatic check_lines;
        integer k;
        k = decode(g1_0n, g1_1, g1_2, g1_3, g1_4, g1_5);
        if (k < 0) begin
            if (!bad1) $error("zv_vga_model: ladder 1 lines %b%b%b%b%b%b select no single tap",
                              g1_0n, g1_1, g1_2, g1_3, g1_4, g1_5);
            bad1 = 1;
        end else begin
            bad1 = 0;
            if (k != tap1) set1(k);
        end
        k = decode(g2_0n, g2_1, g2_2, g2_3, g2_4, g2_5);
        if (k < 0) begin
            if (!bad2) $error("zv_vga_model: ladder 2 lines %b%b%b%b%b%b select no single tap",
                              g2_0n, g2_1, g2_2, g2_3, g2_4, g2_5);
            bad2 = 1;
        end else begin
            bad2 = 0;
            if (k != tap2) set2(k);
        end
        if (!known(fs)) begin
            if (!badfs) $error("zv_vga_model: fs is %b", fs);
            badfs = 1;
        end else
            badfs = 0;
        short = (fs === 1'b1);
    endtask

    initial begin
        read_plusargs();
        w1 = 0.0; y2 = 0.0; wo2 = 0.0; xhp = 0.0;
        s11 = 0.0; s12 = 0.0; s21 = 0.0; s22 = 0.0;
        bad1 = 0; bad2 = 0; badfs = 0; short = 0;
        ahp = $exp(-step_ns * 1e-9 / rbcc);
        set1(0);   // the lines' state with vddd at 0: tap 0 of each ladder
        set2(0);
        vout = vcm;
        forever begin
            #(step_ns);
            if (lines_changed) begin
                lines_changed = 0;
                check_lines();
            end
            // stage 1 (transposed direct form II)
            x = vin - vcm;
            w1 = b10 * x + s11;
            s11 = b11 * x - a11 * w1 + s12;
            s12 = b12 * x - a12 * w1;
            // high-pass; fs: y2 at vcm, Cc charged to w1
            y2 = short ? 0.0 : ahp * (y2 + w1 - xhp);
            xhp = w1;
            // stage 2
            wo2 = b20 * y2 + s21;
            s21 = b21 * y2 - a21 * wo2 + s22;
            s22 = b22 * y2 - a22 * wo2;
            vout = vcm + wo2;
        end
    end
endmodule
