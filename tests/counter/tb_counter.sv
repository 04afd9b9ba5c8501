// ============================================================================
// tb_counter.sv   Counter readings against the oscillator model
// ============================================================================
`timescale 1ns / 1ps

module tb_counter;

    localparam real WINDOW_NS   = 100_000.0;
    localparam real SETTLE_NS   = 40_000.0;
    localparam real NEAR_NS     = 0.002;
    localparam real TICK_NS     = 1_000.0;
    // The start bit comes on the third rising CLK edge after GATE falls
    localparam int  WIDTH       = 16;
    localparam int  START_EDGES = 3;
    localparam int  FRAME_WAIT  = 40;
    localparam int  IDLE_CHECK  = 8;

    // GATE placement against CLK
    typedef enum int {ASYNC, RISE_AFTER, RISE_BEFORE, FALL_AFTER, FALL_BEFORE} placement_t;

    logic       en   = 1'b0;
    logic [6:0] trim = 7'd64;
    logic       test = 1'b0;
    logic       gate = 1'b0;
    wire        clk;
    wire        sdo;

    minroc_model   oscillator (.en(en), .trim(trim), .clk(clk));
    minroc_counter dut        (.clk(clk), .test(test), .gate(gate), .sdo(sdo));

    int  checks      = 0;
    int  failures    = 0;
    real count_error = 0.0;

    // ------------------------------------------------------------------------
    // Reference counts
    // ------------------------------------------------------------------------
    // reference counts the rising CLK edges that see GATE high, which is what
    // the counter must report. edges_since counts every rising edge since the
    // last GATE edge, for the frame latency. edge_after_gate is the first
    // rising edge after GATE last moved, for the printed gaps.
    int      reference       = 0;
    int      edges_since     = 0;
    realtime last_rise       = 0.0;
    realtime last_period     = 0.0;
    realtime edge_after_gate = 0.0;
    bit      gate_moved      = 1'b0;
    real     period_now      = 0.0;
    real     period_step     = 0.0;

    always @(gate)
        gate_moved = 1'b1;

    always @(posedge clk) begin
        if (gate === 1'b1)
            reference++;
        if (gate_moved)
            edge_after_gate = $realtime;
        gate_moved  = 1'b0;
        edges_since++;

        period_now = $realtime - last_rise;
        if (last_period > 0.0 && period_now - last_period > period_step)
            period_step = period_now - last_period;
        if (last_period > 0.0 && last_period - period_now > period_step)
            period_step = last_period - period_now;
        last_period = period_now;
        last_rise   = $realtime;
    end

    // SDO must stay low while a window is open
    bit window_open = 1'b0;
    int window_noise = 0;

    always @(negedge clk)
        if (window_open && sdo !== 1'b0)
            window_noise++;

    // ------------------------------------------------------------------------
    // Check helpers
    // ------------------------------------------------------------------------
    function automatic void check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL  %s", what);
        end
    endfunction

    // Signed gap from a GATE edge to the nearer CLK edge, negative when GATE
    // moved first
    function automatic real edge_gap(input real when, input real previous,
                                     input real next);
        return (when - previous < next - when) ? when - previous : when - next;
    endfunction

    // Frame read
    // The tester samples SDO on falling CLK edges and waits for the start
    // bit, then takes 16 bits MSB first.
    task automatic read_frame(output bit found, output int latency, output int value,
                              output int unknown_bits);
        found        = 1'b0;
        latency      = -1;
        value        = 0;
        unknown_bits = 0;

        for (int wait_cycles = 0; wait_cycles < FRAME_WAIT; wait_cycles++) begin
            @(negedge clk);
            if (sdo === 1'b1) begin
                found   = 1'b1;
                latency = edges_since;
                break;
            end
            if (sdo !== 1'b0)
                unknown_bits++;
        end
        if (!found)
            return;

        for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
            @(negedge clk);
            if (sdo !== 1'b0 && sdo !== 1'b1)
                unknown_bits++;
            value = (value << 1) | (sdo === 1'b1);
        end
    endtask

    task automatic idle_low(output int high_bits);
        high_bits = 0;
        repeat (IDLE_CHECK) begin
            @(negedge clk);
            if (sdo !== 1'b0)
                high_bits++;
        end
    endtask

    // ------------------------------------------------------------------------
    // One window
    // ------------------------------------------------------------------------
    task automatic measure(input int code, input placement_t placement, input real phase_ns);
        real     frequency_sum = 0.0;
        int      frequency_samples = 0;
        realtime rise_time, fall_time, rise_before, fall_before;
        real     rise_gap, fall_gap, frequency, expected, error, lead;
        bit      found;
        int      latency, value, unknown_bits, high_bits;
        string   label;

        trim = code[6:0];
        #(SETTLE_NS);

        // An edge placed before a CLK edge leads the predicted edge by twice
        // the largest period step seen, so that it is still before it.
        period_step = 0.0;
        repeat (64) @(posedge clk);
        lead = NEAR_NS + 2.0 * period_step;

        // The tester's own time base places every edge that is not aimed at CLK
        #(TICK_NS - $realtime + TICK_NS * $floor($realtime / TICK_NS) + phase_ns);

        // GATE rising
        case (placement)
            RISE_AFTER: begin
                @(posedge clk);
                #(NEAR_NS);
            end
            RISE_BEFORE: begin
                @(posedge clk);
                #(last_period - lead);
            end
            default: ;
        endcase
        rise_before = last_rise;
        reference   = 0;
        gate        = 1'b1;
        window_open = 1'b1;
        window_noise = 0;
        rise_time   = $realtime;

        // Model frequency over the window
        repeat (10) begin
            #(WINDOW_NS / 11.0);
            frequency_sum += oscillator.freq_hz;
            frequency_samples++;
        end
        rise_gap = edge_gap(rise_time, rise_before, edge_after_gate);

        // GATE falling
        case (placement)
            FALL_AFTER: begin
                #(rise_time + WINDOW_NS - $realtime - 0.5 * last_period);
                @(posedge clk);
                #(NEAR_NS);
            end
            FALL_BEFORE: begin
                #(rise_time + WINDOW_NS - $realtime - 1.5 * last_period);
                @(posedge clk);
                #(last_period - lead);
            end
            default:
                #(rise_time + WINDOW_NS - $realtime);
        endcase
        fall_before = last_rise;
        gate        = 1'b0;
        fall_time   = $realtime;
        edges_since = 0;
        window_open = 1'b0;

        read_frame(found, latency, value, unknown_bits);
        idle_low(high_bits);
        fall_gap = edge_gap(fall_time, fall_before, edge_after_gate);

        frequency = frequency_sum / frequency_samples;
        expected  = frequency * (fall_time - rise_time) * 1e-9;
        error     = (value > expected) ? value - expected : expected - value;
        if (found && error > count_error)
            count_error = error;

        label = $sformatf("trim %0d %s", code, placement.name());
        $display("%-22s f = %.4f MHz  window = %.4f us  count = %0d  reference = %0d  expected = %.2f  rise gap = %.4f ns  fall gap = %.4f ns",
                 label, frequency * 1e-6, (fall_time - rise_time) * 1e-3, value, reference,
                 expected, rise_gap, fall_gap);

        check(frequency > 1.0e6,                   {label, ": model clock is running"});
        check(rise_gap != 0.0 && fall_gap != 0.0,  {label, ": no GATE edge on a CLK edge"});
        check(window_noise == 0,                   {label, ": SDO low while GATE is high"});
        check(found,                               {label, ": start bit seen"});
        check(latency == START_EDGES,              $sformatf("%s: start bit after %0d rising edges, expected %0d", label, latency, START_EDGES));
        check(unknown_bits == 0,                   {label, ": no unknown bit on SDO"});
        check(value == reference,                  $sformatf("%s: count %0d equals the %0d edges seen", label, value, reference));
        check(error <= 1.0,                        $sformatf("%s: count within one of %.2f", label, expected));
        check(high_bits == 0,                      {label, ": SDO low after the frame"});
    endtask

    // ------------------------------------------------------------------------
    // TEST low
    // ------------------------------------------------------------------------
    task automatic window_in_reset();
        int high_bits = 0;

        test = 1'b0;
        #(SETTLE_NS);
        gate = 1'b1;
        repeat (20) begin
            #(WINDOW_NS / 20.0);
            if (sdo !== 1'b0)
                high_bits++;
        end
        gate = 1'b0;
        repeat (FRAME_WAIT) begin
            @(negedge clk);
            if (sdo !== 1'b0)
                high_bits++;
        end
        check(high_bits == 0, "TEST low: SDO held low through a window");
        test = 1'b1;
    endtask

    task automatic reset_in_frame();
        bit start_seen = 1'b0;

        // TEST falls a quarter period after the start bit is sampled, while
        // SDO is still high
        #(SETTLE_NS);
        gate = 1'b1;
        #(WINDOW_NS);
        gate = 1'b0;
        for (int wait_cycles = 0; wait_cycles < FRAME_WAIT && !start_seen; wait_cycles++) begin
            @(negedge clk);
            start_seen = (sdo === 1'b1);
        end
        #(0.25 * last_period);
        check(start_seen && sdo === 1'b1, "TEST falling in a frame: SDO high before");
        test = 1'b0;
        #(NEAR_NS);
        check(sdo === 1'b0, "TEST falling in a frame: SDO low at once");
        repeat (FRAME_WAIT) @(negedge clk);
        check(sdo === 1'b0, "TEST falling in a frame: SDO stays low");
        test = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        #(137.0);
        en = 1'b1;
        #(SETTLE_NS);
        test = 1'b1;

        measure(0,   ASYNC,       311.7);
        measure(64,  ASYNC,       58.3);
        measure(127, ASYNC,       1207.9);
        measure(32,  ASYNC,       777.7);
        measure(96,  ASYNC,       4.1);
        measure(64,  RISE_AFTER,  0.0);
        measure(64,  RISE_BEFORE, 0.0);
        measure(64,  FALL_AFTER,  123.457);
        measure(64,  FALL_BEFORE, 654.321);

        window_in_reset();
        measure(64,  ASYNC,       500.003);
        reset_in_frame();
        measure(127, ASYNC,       93.3);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("count_error = %.4f", count_error);
        $display("counter bench finished");
        $finish;
    end

    // Stop a hung run by simulated time
    initial begin
        #(3_000_000.0);
        $display("error: counter bench overran its simulated time");
        $fatal(1);
    end

endmodule
