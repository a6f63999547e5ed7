// Table-driven test of hawkcmp_comparator.
// Cases file: +cases=PATH (given by flow/verilog_test.sh: tests/cases/<cell>/verilog_cases.txt), columns
//   i2_A i1_start_A i1_end_A expected_out_after expected_delay_ns tolerance_ns
// via $fgetc/$fscanf ('#' lines are comments; expected_delay_ns = -1 means out must not change).
// A final built-in case checks inertial filtering of a short reversal.
// Prints PASS/FAIL per case and "N passed, N failed"; $fatal on any failure.
// Fault injection (flow/verilog_test.sh --fault): -DFAULT instantiates the model with its
// default TPD_RISE doubled (the test must then fail).
`timescale 1ns/1ps
`include "hawkcmp_comparator_params.vh"

module tb_hawkcmp_comparator;
    localparam real SETTLE_NS = 200.0;  // settle before each step
    localparam real WINDOW_NS = 200.0;  // observation window after a step

    reg  [63:0] i1_bits, i2_bits;
    wire        out;
    wire        vdd, vss;

`ifdef FAULT
    hawkcmp_comparator #(.TPD_RISE(`HAWKCMP_TPD_RISE * 2))
        dut (.vdd(vdd), .vss(vss), .i1_bits(i1_bits), .i2_bits(i2_bits), .out(out));
`else
    hawkcmp_comparator
        dut (.vdd(vdd), .vss(vss), .i1_bits(i1_bits), .i2_bits(i2_bits), .out(out));
`endif

    integer fd, n, ncase, npass, nfail, changes;
    reg [8*512-1:0] line, path;
    real i2, i1s, i1e, exp_d, tol, t0, t_change, d;
    integer exp_out;
    reg ok;
    integer c;

    // record the last change of out and count changes
    always @(out) begin
        t_change = $realtime;
        changes  = changes + 1;
    end

    task report(input ok_in, input string msg);
        begin
            if (ok_in) begin npass = npass + 1; $display("PASS case %0d: %0s", ncase, msg); end
            else       begin nfail = nfail + 1; $display("FAIL case %0d: %0s", ncase, msg); end
        end
    endtask

    initial begin
        npass = 0; nfail = 0; ncase = 0; changes = 0;
        i1_bits = $realtobits(0.0); i2_bits = $realtobits(0.0);
        if (!$value$plusargs("cases=%s", path)) path = "tests/cases/verilog_cases.txt";
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open cases file %0s", path);
        forever begin
            c = $fgetc(fd);
            if (c == -1) break;                                   // EOF
            if (c == "#") begin n = $fgets(line, fd); continue; end // comment
            if (c == " " || c == "\t" || c == "\n" || c == "\r") continue;
            n = $ungetc(c, fd);
            n = $fscanf(fd, "%f %f %f %d %f %f", i2, i1s, i1e, exp_out, exp_d, tol);
            if (n != 6) $fatal(1, "bad line in %0s after case %0d (read %0d fields)", path, ncase, n);
            begin
                ncase = ncase + 1;
                i2_bits = $realtobits(i2);
                i1_bits = $realtobits(i1s);
                #(SETTLE_NS);
                changes = 0;
                t0 = $realtime;
                i1_bits = $realtobits(i1e);
                #(WINDOW_NS);
                if (exp_d < 0.0) begin
                    ok = (out === exp_out[0]) && (changes == 0);
                    report(ok, $sformatf("I2=%g I1 %g->%g: out=%b (exp %0d), %0d changes (exp none)",
                                         i2, i1s, i1e, out, exp_out, changes));
                end else begin
                    d  = t_change - t0;
                    ok = (out === exp_out[0]) && (changes == 1) &&
                         (d >= exp_d - tol) && (d <= exp_d + tol);
                    report(ok, $sformatf("I2=%g I1 %g->%g: out=%b (exp %0d), delay %0.3f ns (exp %0.3f +- %0.3f), %0d changes",
                                         i2, i1s, i1e, out, exp_out, (changes > 0) ? d : -1.0, exp_d, tol, changes));
                end
            end
        end
        $fclose(fd);
        if (ncase == 0) $fatal(1, "no cases read from %0s", path);

        // built-in: inertial filtering. A reversal after half the rise delay
        // must never reach out.
        ncase = ncase + 1;
        i2_bits = $realtobits(10e-6); i1_bits = $realtobits(5e-6);
        #(SETTLE_NS);
        changes = 0;
        i1_bits = $realtobits(15e-6);
        #(`HAWKCMP_TPD_RISE * 1e9 / 2.0);
        i1_bits = $realtobits(5e-6);
        #(WINDOW_NS);
        report(out === 1'b0 && changes == 0,
               $sformatf("inertial: pulse of %0.3f ns filtered, out=%b, %0d changes",
                         `HAWKCMP_TPD_RISE * 1e9 / 2.0, out, changes));

        $display("%0d passed, %0d failed", npass, nfail);
        if (nfail != 0) $fatal(1, "%0d case(s) failed", nfail);
        $finish;
    end
endmodule
