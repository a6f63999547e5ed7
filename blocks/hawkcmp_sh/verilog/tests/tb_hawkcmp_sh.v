// Table-driven test of hawkcmp_sh.
// Cases file: +cases=PATH (given by flow/verilog_test.sh: tests/cases/<cell>/verilog_cases.txt), columns
//   i_prev_A i_in_A t_sample_ns i_in_hold_A expected_out_A tolerance_A
// via $fgetc/$fscanf ('#' lines are comments). Each case:
//   1. sample i_prev_A for 30 TAU (settled), hold 100 ns;
//   2. sample i_in_A (applied as clk rises) for t_sample_ns; out must be 0 at mid-sample and at
//      the end of the sample;
//   3. hold; i_in_hold_A is applied 10 ns into the hold; out must be expected_out_A within
//      tolerance_A both 1 ns and 100 ns into the hold (held, not following the input).
// The expected currents are computed by verilog/params.tcl from the SPICE figures, not by the model.
// The tolerance (0.1 nA in the generated table) is well below the smallest typical hold error, so a
// model that drops the error term fails.
// Built-in cases: out is X while clk is X at start-up; the held current survives a long hold
// with the input moving.
// Prints PASS/FAIL per case and "N passed, N failed"; $fatal on any failure.
// Fault injection (flow/verilog_test.sh --fault): -DFAULT instantiates the model with its
// sample-to-hold error terms set to 0 (the test must then fail).
`timescale 1ns/1ps
`include "hawkcmp_sh_params.vh"

module tb_hawkcmp_sh;
    localparam real PRESET_NS = 30.0 * `HAWKCMP_SH_TAU * 1e9; // settled preset sample
    localparam real HOLD0_NS  = 100.0;                       // hold after the preset
    localparam real CHECK_NS  = 100.0;                       // check point into the hold

    reg  [63:0] in_bits;
    reg         clk;
    wire [63:0] out_bits;
    wire        vdd, vss;

`ifdef FAULT
    hawkcmp_sh #(.HOLD_ERR_1U(0.0), .HOLD_ERR_10U(0.0), .HOLD_ERR_20U(0.0))
        dut (.vdd(vdd), .vss(vss), .in_bits(in_bits), .out_bits(out_bits), .clk(clk));
`else
    hawkcmp_sh
        dut (.vdd(vdd), .vss(vss), .in_bits(in_bits), .out_bits(out_bits), .clk(clk));
`endif

    integer fd, n, ncase, npass, nfail, c;
    reg [8*512-1:0] line, path;
    real iprev, iin, tsamp, ihold, expv, tol;
    real o_mid, o_end, o_1, o_100;
    reg  ok, x_mid, x_end;

    function real iout;  // out in A (X bits give no meaningful value: X is checked separately)
        input [63:0] b;
        iout = $bitstoreal(b);
    endfunction

    task report(input ok_in, input string msg);
        begin
            if (ok_in) begin npass = npass + 1; $display("PASS case %0d: %0s", ncase, msg); end
            else       begin nfail = nfail + 1; $display("FAIL case %0d: %0s", ncase, msg); end
        end
    endtask

    function real absr(input real x); absr = (x < 0.0) ? -x : x; endfunction

    initial begin
        npass = 0; nfail = 0; ncase = 0;
        in_bits = $realtobits(0.0);
        clk = 1'bx;

        // built-in: clk unknown at start-up -> out unknown
        ncase = ncase + 1;
        #10;
        report(out_bits === 64'bx, $sformatf("clk X at start: out_bits %0s X", (out_bits === 64'bx) ? "is" : "is not"));
        clk = 1'b0;
        #10;

        if (!$value$plusargs("cases=%s", path)) path = "tests/cases/verilog_cases.txt";
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open cases file %0s", path);
        forever begin
            c = $fgetc(fd);
            if (c == -1) break;                                   // EOF
            if (c == "#") begin n = $fgets(line, fd); continue; end // comment
            if (c == " " || c == "\t" || c == "\n" || c == "\r") continue;
            n = $ungetc(c, fd);
            n = $fscanf(fd, "%f %f %f %f %f %f", iprev, iin, tsamp, ihold, expv, tol);
            if (n != 6) $fatal(1, "bad line in %0s after case %0d (read %0d fields)", path, ncase, n);
            ncase = ncase + 1;
            // 1. settled preset
            in_bits = $realtobits(iprev); clk = 1'b1;
            #(PRESET_NS);
            clk = 1'b0;
            #(HOLD0_NS);
            // 2. the sample under test, input applied as it starts
            in_bits = $realtobits(iin); clk = 1'b1;
            #(tsamp / 2.0);
            o_mid = iout(out_bits); x_mid = ^out_bits === 1'bx;
            #(tsamp - tsamp / 2.0 - 0.001);
            o_end = iout(out_bits); x_end = ^out_bits === 1'bx;
            #0.001;
            // 3. hold
            clk = 1'b0;
            #1;
            o_1 = iout(out_bits);
            #9;
            in_bits = $realtobits(ihold);
            #(CHECK_NS - 10.0);
            o_100 = iout(out_bits);
            ok = !x_mid && !x_end && o_mid == 0.0 && o_end == 0.0 && ^out_bits !== 1'bx &&
                 absr(o_1 - expv) <= tol && absr(o_100 - expv) <= tol;
            report(ok, $sformatf("%g A -> %g A, %0.0f ns sample: out %.6e A at 1 ns, %.6e A at 100 ns into hold (exp %.6e +- %.1e, err %+.3f nA); during sample %g / %g A (exp 0)",
                                 iprev, iin, tsamp, o_1, o_100, expv, tol, (o_100 - expv) * 1e9, o_mid, o_end));
        end
        $fclose(fd);
        if (ncase <= 1) $fatal(1, "no cases read from %0s", path);

        // built-in: a long hold (10 us) with the input moving keeps the held value
        ncase = ncase + 1;
        o_1 = iout(out_bits);
        in_bits = $realtobits(3e-6);  #5000;
        in_bits = $realtobits(17e-6); #5000;
        o_100 = iout(out_bits);
        report(o_100 == o_1 && clk === 1'b0,
               $sformatf("10 us hold, input moving: out %.6e A -> %.6e A", o_1, o_100));

        $display("%0d passed, %0d failed", npass, nfail);
        if (nfail != 0) $fatal(1, "%0d case(s) failed", nfail);
        $finish;
    end
endmodule
