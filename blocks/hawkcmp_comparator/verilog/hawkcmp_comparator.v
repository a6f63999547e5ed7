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
//   never appears at out.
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

    real i1, i2;
    reg  decision = 1'bx;
    reg  warned_i1 = 1'b0, warned_i2 = 1'b0;

    always @(i1_bits or i2_bits) begin
        i1 = $bitstoreal(i1_bits);
        i2 = $bitstoreal(i2_bits);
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
    // when the decision changes again before they mature.
    assign #(RISE_NS, FALL_NS) out = decision;
endmodule
