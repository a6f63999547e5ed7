// hawkcmp_sh: behavioural model of the hawkcmp switched-current sample-and-hold.
//
// Pins (schematic order vdd vss in out clk):
//   in   input current, 0..20 uA, flowing OUT of the pin into an upstream sink
//   out  during hold the held current, flowing OUT of the pin (into the comparator's i1)
//   clk  high = sample (track), low = hold
// Currents (Icarus-compatible real ports, as in hawkcmp_comparator): each current (in amperes,
// positive in the pin's direction above) is carried on a 64-bit vector encoded with $realtobits,
// so the ports are in_bits / out_bits:
//       assign in_bits = $realtobits(10.0e-6);   // 10 uA
//       held = $bitstoreal(out_bits);
// out_bits of this model connects directly to i1_bits of hawkcmp_comparator.
//
// Behaviour:
//   sample (clk = 1): an internal tracked current follows the input with a first-order time
//     constant TAU, starting from the current held in the last hold (the memory's gate keeps its
//     charge). out = 0 (the output switch is open: no current out of the pin).
//   falling clk edge: the tracked current I is held together with the typical sample-to-hold
//     error (charge injection and feedthrough) E(I): out = I + E(I) for the whole hold, whatever
//     the input does. E is interpolated linearly in I between the figures at 1, 10 and 20 uA and
//     constant outside them (uncharacterised there).
//   TAU = T_SAMPLE_MIN / ln(20 uA / 100 nA): a 0 -> 20 uA step sampled for T_SAMPLE_MIN lands
//     100 nA short. The SPICE t_sample_min is the first passing width of a coarse grid
//     (40..200 ns), so TAU is conservative (slower than the circuit). A sample of at least
//     T_SAMPLE_MIN (typ. 200 ns) is needed for a full-scale step to settle within 100 nA;
//     ln(20 uA / 1 nA) * TAU (about 10 TAU) for 1 nA.
//   Before the first sample the held current is 0. clk X or Z: out is X (64'bx) and the state is
//   kept (a sample in progress goes on tracking; X -> 0 holds, X -> 1 goes on or starts sampling).
//   The input must be stable at the falling edge (an input change in the same time step as the
//   edge may be taken either side of it, as in the circuit).
//   Nothing is clamped; a warning is printed once if the input is negative or above 20 uA.
//   Not modelled: hold droop (typ. about 1.5 nA per us at 20 uA), the dependence on the out
//   voltage, mismatch, supply and temperature; the settling of out itself at the edges.
//
// Parameters are real, in SI units (A, s); the model converts seconds to the 1 ns time unit.
// Defaults come from hawkcmp_sh_params.vh, which the flow regenerates from the tt SPICE
// results (compile with -I verilog). vdd/vss are present for pin compatibility and unused.
`timescale 1ns/1ps
`include "hawkcmp_sh_params.vh"

module hawkcmp_sh #(
    parameter real HOLD_ERR_1U  = `HAWKCMP_SH_HOLD_ERR_1U,  // A, held - input at 1 uA
    parameter real HOLD_ERR_10U = `HAWKCMP_SH_HOLD_ERR_10U, // A, at 10 uA
    parameter real HOLD_ERR_20U = `HAWKCMP_SH_HOLD_ERR_20U, // A, at 20 uA
    parameter real TAU          = `HAWKCMP_SH_TAU           // s, tracking time constant
) (
    inout  wire        vdd,
    inout  wire        vss,
    input  wire [63:0] in_bits,
    output wire [63:0] out_bits,
    input  wire        clk
);
    localparam real FULL_SCALE = 20e-6;         // A
    localparam real TAU_NS     = TAU * 1.0e9;   // s -> time unit (1 ns)

    real    iin     = 0.0;   // input current
    real    trk     = 0.0;   // tracked current (valid at t_trk)
    real    t_trk   = 0.0;   // time of the last update of trk, ns
    real    held    = 0.0;   // held current including the sample-to-hold error
    reg     sampling = 1'b0;
    reg     warned  = 1'b0;
    reg [63:0] out_r = 64'bx;

    assign out_bits = out_r;

    // sample-to-hold error at current i
    function real hold_err(input real i);
        if      (i <= 1e-6)  hold_err = HOLD_ERR_1U;
        else if (i >= 20e-6) hold_err = HOLD_ERR_20U;
        else if (i <= 10e-6) hold_err = HOLD_ERR_1U  + (HOLD_ERR_10U - HOLD_ERR_1U)  * (i - 1e-6)  / 9e-6;
        else                 hold_err = HOLD_ERR_10U + (HOLD_ERR_20U - HOLD_ERR_10U) * (i - 10e-6) / 10e-6;
    endfunction

    // advance the tracked current to now (exact first-order response to a piecewise-constant input)
    task advance;
        begin
            if (sampling) trk = iin + (trk - iin) * $exp(-($realtime - t_trk) / TAU_NS);
            t_trk = $realtime;
        end
    endtask

    always @(in_bits) begin
        advance;                       // up to now with the old input
        iin = $bitstoreal(in_bits);
        if (!warned && (iin < 0.0 || iin > FULL_SCALE)) begin
            warned = 1'b1;
            $display("WARNING: %m: input = %g A outside 0..%g A full scale (t=%0.3f ns)", iin, FULL_SCALE, $realtime);
        end
    end

    always @(clk) begin
        if (clk === 1'b1 && !sampling) begin          // hold -> sample: track from the held current
            trk      = held;
            t_trk    = $realtime;
            sampling = 1'b1;
            out_r    = $realtobits(0.0);
        end else if (clk === 1'b0) begin
            if (sampling) begin                        // falling edge: hold
                advance;
                sampling = 1'b0;
                held     = trk + hold_err(trk);
            end
            out_r = $realtobits(held);
        end else if (clk !== 1'b1) begin               // X / Z: out unknown, state kept
            out_r = 64'bx;
        end
    end
endmodule
