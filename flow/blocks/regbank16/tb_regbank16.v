// Gate-level testbench of regbank16 (the routed netlist with the hs333 Verilog models, iverilog -gspecify).
// Every check compares with !== (an X or Z fails) and counts errors; the run ends with
//   "TB PASS <n> checks" or "TB FAIL <e> of <n> checks" (the verdict reads only that line).
// Inputs of the clk domain change 2 ns after a rising edge of clk (the SDC's input delay at 10 ns),
// outputs are sampled 2 ns before the next rising edge.
`timescale 1ns / 1ps
module tb_regbank16;
    reg         clk = 1'b0, clk2 = 1'b0, cap = 1'b0, se = 1'b0;
    reg  [15:0] we = 16'h0000, d = 16'h0000;
    wire [15:0] q, sq;
    integer     errors = 0, checks = 0, i;
    reg  [15:0] expq, exps;

    regbank16 dut (.clk(clk), .clk2(clk2), .we(we), .d(d), .cap(cap), .se(se), .q(q), .sq(sq));

    task check(input [15:0] got, input [15:0] exp, input [8*40-1:0] what);
        begin
            checks = checks + 1;
            if (got !== exp) begin
                errors = errors + 1;
                $display("TB ERROR t=%0t %0s: got %h expected %h", $time, what, got, exp);
            end
        end
    endtask

    // one clk cycle: rising edge at +0, inputs at +2, falling edge at +5, back to the start at +10
    task cycle;
        begin
            #2 clk = 1'b1; #5 clk = 1'b0; #3;
        end
    endtask
    task cycle2;
        begin
            #2 clk2 = 1'b1; #5 clk2 = 1'b0; #3;
        end
    endtask

    initial begin
        // clocks idle low; enables set during the low phase before the first edge
        #10;
        // load: every register enabled
        we = 16'hffff; d = 16'ha5c3;
        cycle;
        check(q, 16'ha5c3, "load all");
        // gated off: no enable, new data, several edges: q holds
        we = 16'h0000; d = 16'h5a3c;
        cycle; cycle; cycle;
        check(q, 16'ha5c3, "gated off, 3 edges");
        // each register alone: only bit i may change (a clock gate whose enable is stuck fails here)
        expq = 16'ha5c3;
        for (i = 0; i < 16; i = i + 1) begin
            we = 16'h0001 << i; d = ~expq;
            cycle;
            expq[i] = ~expq[i];
            check(q, expq, "single enable");
        end
        // hold: data changes while the clock is high (master closed) and low (slave closed): q holds
        we = 16'hffff; d = ~expq;
        // d back to the old value 1 ns after the edge (the SDC's input delay at 5 ns, where OpenSTA checks
        // the hold of d against the gated clock's insertion delay)
        #1 clk = 1'b1; #1 d = expq;
        #2 d = 16'h0f0f;                    // and toggles while the clock is high
        #2 clk = 1'b0; #1 d = 16'hf0f0;     // and while it is low (slave closed)
        #1 check(q, ~expq, "hold after edge");
        expq = ~expq;
        #2 we = 16'h0000; d = 16'h1234;
        cycle;
        check(q, expq, "hold, gated off again");
        // shadow register (clk2 domain): capture, hold with cap=0, scan enable forces the capture
        cap = 1'b1;
        cycle2;
        check(sq, expq, "shadow capture");
        exps = expq;
        cap = 1'b0;
        we = 16'hffff; d = ~expq;
        cycle;
        expq = ~expq;
        check(q, expq, "load for shadow test");
        cycle2;
        check(sq, exps, "shadow gated off");
        se = 1'b1;
        cycle2;
        check(sq, expq, "shadow scan enable");
        se = 1'b0;
        if (errors == 0) $display("TB PASS %0d checks", checks);
        else $display("TB FAIL %0d of %0d checks", errors, checks);
        $finish;
    end
endmodule
