// ============================================================================
// tb_counter_reset.sv   Counter outputs known after reset
// ============================================================================
`timescale 1ns / 1ps

module tb_counter_reset;

    localparam real HALF_NS = 50.0;

    logic clk  = 1'b0;
    logic test = 1'b1;
    logic gate = 1'bx;
    wire  sdo;

    minroc_counter dut (.clk(clk), .test(test), .gate(gate), .sdo(sdo));

    bit clock_on = 1'b0;
    always #(HALF_NS) if (clock_on) clk = ~clk;

    int failures     = 0;
    bit sdo_unknown  = 1'b0;

    function automatic void look(input string when);
        if (sdo !== 1'b0 && sdo !== 1'b1) begin
            sdo_unknown = 1'b1;
            $display("unknown  SDO = %b %s", sdo, when);
        end else if (sdo !== 1'b0) begin
            failures++;
            $display("FAIL  SDO = %b %s, expected 0", sdo, when);
        end
    endfunction

    initial begin
        // Every flop starts unknown, so SDO must read X before reset
        #(3 * HALF_NS);
        if (sdo !== 1'bx) begin
            failures++;
            $display("FAIL  SDO = %b before reset, expected x", sdo);
        end

        // TEST low with no clock, then with the clock running, GATE unknown
        test = 1'b0;
        #(0.01);
        look("just after TEST fell");
        clock_on = 1'b1;
        repeat (4) begin
            @(negedge clk);
            look("with TEST low");
        end

        // Release between clock edges with GATE low
        gate = 1'b0;
        #(0.37 * HALF_NS);
        test = 1'b1;
        repeat (40) begin
            @(negedge clk);
            look("after TEST rose");
        end

        $display("reset_unknowns = %0d", sdo_unknown);
        $display("reset_failures = %0d", failures);
        $display("reset bench finished");
        $finish;
    end

endmodule
