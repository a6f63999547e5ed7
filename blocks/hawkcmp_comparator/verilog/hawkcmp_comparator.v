// hawkcmp_comparator: behavioural model of the hawkcmp current comparator.
//
// Current inputs (Icarus-compatible real ports):
//   Verilog-2005 / Icarus have no real-valued module ports that every tool
//   accepts, so each input current (in amperes) is carried on a 64-bit vector
//   encoded with $realtobits, e.g.
//       assign i1_bits = $realtobits(5.0e-6);   // 5 uA
//   The model decodes them with $bitstoreal.
//
// Behaviour:
//   out -> 1 after TPD_RISE when I1 > I2 + TRIP_OFFSET
//   out -> 0 after TPD_FALL when I1 < I2 + TRIP_OFFSET
//   I1 == I2 + TRIP_OFFSET holds the previous decision (out is X until the
//   first decision).
//   Delays are inertial: a decision reversed before its delay has elapsed
//   never appears at out. Both delays scale with the threshold I2: the
//   SPICE ratio of the delay at I2 to the delay at 10 uA (tt), given at the
//   flash thresholds 2.5, 5 ... 17.5 uA, interpolated linearly between them
//   and held at the end values outside.
//   Nothing is clamped; a warning is printed once per input if its current
//   is negative or above the 20 uA full scale.
//
// Parameters are real, in SI units (A, s); the model converts seconds to the
// 1ns time unit. Defaults come from hawkcmp_comparator_params.vh, which the
// flow regenerates from the tt SPICE results (compile with -I verilog).
// vdd/vss are present for pin compatibility with the schematic and unused.
`timescale 1ns/1ps
`include "hawkcmp_comparator_params.vh"

module hawkcmp_comparator #(
    parameter real TRIP_OFFSET = `HAWKCMP_TRIP_OFFSET, // A
    parameter real TPD_RISE    = `HAWKCMP_TPD_RISE,    // s
    parameter real TPD_FALL    = `HAWKCMP_TPD_FALL     // s
) (
    inout  wire        vdd,
    inout  wire        vss,
    input  wire [63:0] i1_bits,
    input  wire [63:0] i2_bits,
    output wire        out
);
    localparam real FULL_SCALE = 20e-6;            // A
    localparam real RISE_NS    = TPD_RISE * 1.0e9; // s -> time unit (1 ns)
    localparam real FALL_NS    = TPD_FALL * 1.0e9;

    // delay at I2 over the delay at 10 uA, at I2 = 2.5, 5, ... 17.5 uA
    function real tpd_scale(input real iref);
        real s [0:6];
        real x;
        integer k;
        begin
            s[0] = `HAWKCMP_TPD_SCALE_2P5;  s[1] = `HAWKCMP_TPD_SCALE_5;    s[2] = `HAWKCMP_TPD_SCALE_7P5;
            s[3] = `HAWKCMP_TPD_SCALE_10;   s[4] = `HAWKCMP_TPD_SCALE_12P5; s[5] = `HAWKCMP_TPD_SCALE_15;
            s[6] = `HAWKCMP_TPD_SCALE_17P5;
            x = iref / 2.5e-6 - 1.0;                 // 0 at 2.5 uA, 6 at 17.5 uA
            if (x <= 0.0)      tpd_scale = s[0];
            else if (x >= 6.0) tpd_scale = s[6];
            else begin
                k = $rtoi(x);
                tpd_scale = s[k] + (s[k+1] - s[k]) * (x - k);
            end
        end
    endfunction

    real i1, i2;
    real rise_ns = RISE_NS, fall_ns = FALL_NS;     // at the present threshold
    reg  decision = 1'bx;
    reg  warned_i1 = 1'b0, warned_i2 = 1'b0;

    always @(i1_bits or i2_bits) begin
        i1 = $bitstoreal(i1_bits);
        i2 = $bitstoreal(i2_bits);
        rise_ns = RISE_NS * tpd_scale(i2);
        fall_ns = FALL_NS * tpd_scale(i2);
        if      (i1 > i2 + TRIP_OFFSET) decision = 1'b1;
        else if (i1 < i2 + TRIP_OFFSET) decision = 1'b0;
        // equal: hold
        if (!warned_i1 && (i1 < 0.0 || i1 > FULL_SCALE)) begin
            warned_i1 = 1'b1;
            $display("WARNING: %m: I1 = %g A outside 0..%g A full scale (t=%0.3f ns)", i1, FULL_SCALE, $realtime);
        end
        if (!warned_i2 && (i2 < 0.0 || i2 > FULL_SCALE)) begin
            warned_i2 = 1'b1;
            $display("WARNING: %m: I2 = %g A outside 0..%g A full scale (t=%0.3f ns)", i2, FULL_SCALE, $realtime);
        end
    end

    // Continuous assignment delays are inertial (IEEE 1364 / 1800):
    // rise delay for ->1, fall delay for ->0, pending events are cancelled
    // when the decision changes again before they mature. The delay values
    // are read when the decision changes (after I2 has set them).
    assign #(rise_ns, fall_ns) out = decision;
endmodule
