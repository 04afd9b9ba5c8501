// ============================================================================
// minroc_counter.sv   Test-mode cycle counter with serial readout
// ============================================================================

module minroc_counter (
    input  wire clk,
    input  wire test,
    input  wire gate,
    output wire sdo
);

    localparam int WIDTH = 16;

    // Reset synchroniser
    // TEST low clears every flop at once. Release waits for two CLK edges,
    // so that every flop leaves reset on the same edge.
    logic reset_meta, reset_n;

    always_ff @(posedge clk or negedge test) begin
        if (!test) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // GATE synchroniser and edge detect
    logic gate_meta, gate_sync, gate_last;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            gate_meta <= 1'b0;
            gate_sync <= 1'b0;
            gate_last <= 1'b0;
        end else begin
            gate_meta <= gate;
            gate_sync <= gate_meta;
            gate_last <= gate_sync;
        end
    end

    wire gate_rise = gate_sync & ~gate_last;
    wire gate_fall = ~gate_sync & gate_last;

    // Cycle counter
    // The count is the number of rising CLK edges that sample GATE high. It
    // holds at all ones instead of wrapping.
    logic [WIDTH-1:0] count;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            count <= '0;
        else if (gate_rise)
            count <= WIDTH'(1);
        else if (gate_sync && count != '1)
            count <= count + 1'b1;
    end

    // Serial shifter
    // The frame starts on the third rising CLK edge after GATE falls with a
    // start bit (1), then carries the count MSB first, one bit per cycle.
    // Bits change on rising edges, so the tester samples SDO on falling edges.
    // SDO is low outside the frame.
    logic [WIDTH:0] frame;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            frame <= '0;
        else if (gate_fall)
            frame <= {1'b1, count};
        else
            frame <= {frame[WIDTH-1:0], 1'b0};
    end

    assign sdo = frame[WIDTH];

endmodule
