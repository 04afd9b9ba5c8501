// ============================================================================
// minroc_model.sv   Real-number model of the MINROC oscillator
// ============================================================================
// Each half period one ramp starts from the charge that its sampling
// capacitor brings from the summing node, rises at I / C_R until the
// comparator and the steering end it, and the integrator then moves V_TH by
// -(Cs / Cint)(V_peak - V_sum). Switch injection shifts both the start and the
// peak at which the integrator rests. Once settled,
// T = 2 (C_R (V_sum + V_hold) - Cs V_sum - Q_inj) / I and the delays drop out.

`timescale 1ns/1fs

module minroc_model (
    input  wire       en,
    input  wire [6:0] trim,
    output reg        clk
);
    real freq_hz;

    // ------------------------------------------------------------------------
    // Parameters, SI units
    // ------------------------------------------------------------------------
    // Defaults come from the model bench's block runs at tt (27 C, 1.80 V).
    real    current          = 12.016e-6;   // A, current run, at current_code
    integer current_code     = 64;
    real    trim_ratio       = 1.0054;      // string ratio between adjacent codes
    real    ramp_cap         = 1.2738e-12;  // F, ramp run, ramp with Cs and loads
    real    sample_cap       = 0.27603e-12; // F, ramp run, Cs with its top-plate node
    real    integrator_cap   = 0.49991e-12; // F, ramp run, Cint
    real    reference        = 0.600;       // V, current run, V_REF at the op-amp input
    real    offset           = -0.245e-3;   // V, current run, V_sum - V_REF in reset
    real    hold_offset      = 4.707e-3;    // V, cycled runs, resting peak above V_sum
    real    injected_charge  = 2.052e-15;   // C, cycled runs, switch charge at ramp start
    real    comparator_delay = 7.549e-9;    // s, ramp run, ramp crossing V_TH to output
    real    steering_delay   = 3.752e-9;    // s, logic run, comparator output to steering

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    task automatic fail(input string message);
        begin
            $display("minroc_model: error: %s", message);
            $fatal(1);
        end
    endtask

    task automatic set_parameter(input string name, input real value, input string where);
        begin
            if (name == "current")                current = value;
            else if (name == "current_code")      current_code = $rtoi(value);
            else if (name == "trim_ratio")        trim_ratio = value;
            else if (name == "ramp_cap")          ramp_cap = value;
            else if (name == "sample_cap")        sample_cap = value;
            else if (name == "integrator_cap")    integrator_cap = value;
            else if (name == "reference")         reference = value;
            else if (name == "offset")            offset = value;
            else if (name == "hold_offset")       hold_offset = value;
            else if (name == "injected_charge")   injected_charge = value;
            else if (name == "comparator_delay")  comparator_delay = value;
            else if (name == "steering_delay")    steering_delay = value;
            else fail($sformatf("%s: unknown parameter '%s'", where, name));
        end
    endtask

    function automatic string chomp(input string text);
        if (text.len() > 0 && text.substr(text.len() - 1, text.len() - 1) == "\n")
            return text.substr(0, text.len() - 2);
        return text;
    endfunction

    task automatic read_parameters(input string path);
        integer file, count, line_number, matched;
        string  line, name, equals, rest, where;
        real    value;
        begin
            file = $fopen(path, "r");
            if (file == 0)
                fail($sformatf("cannot open parameter file '%s'", path));
            line_number = 0;
            count = 0;
            while (!$feof(file)) begin
                line = "";
                matched = $fgets(line, file);
                line_number = line_number + 1;
                where = $sformatf("%s line %0d", path, line_number);
                name = "";
                equals = "";
                rest = "";
                matched = $sscanf(line, "%s %s %f %s", name, equals, value, rest);
                if (matched <= 0 || name.substr(0, 0) == "#")
                    continue;
                if (matched != 3 || equals != "=")
                    fail($sformatf("%s: expected 'name = value', got '%s'", where,
                                   chomp(line)));
                set_parameter(name, value, where);
                count = count + 1;
            end
            $fclose(file);
            if (count == 0)
                fail($sformatf("parameter file '%s' holds no parameters", path));
        end
    endtask

    task automatic check_parameters;
        begin
            if (current <= 0.0 || ramp_cap <= 0.0 || sample_cap <= 0.0 || integrator_cap <= 0.0)
                fail("current and capacitances must be positive");
            if (sample_cap >= ramp_cap)
                fail("sample_cap must be smaller than ramp_cap, which holds it");
            if (reference <= 0.0 || trim_ratio <= 1.0)
                fail("reference must be positive and trim_ratio above 1");
            if (comparator_delay < 0.0 || steering_delay < 0.0)
                fail("delays must not be negative");
            if (current_code < 0 || current_code > 127)
                fail("current_code must lie in 0 to 127");
        end
    endtask

    string parameter_path;
    reg    parameters_read = 1'b0;

    initial begin
        if ($value$plusargs("minroc_params=%s", parameter_path))
            read_parameters(parameter_path);
        check_parameters;
        parameters_read = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Oscillator
    // ------------------------------------------------------------------------
    real threshold;      // V_TH, V
    real peak;           // held peak of the last ramp, V
    real last_rise;      // ns, -1 before the first rising edge

    function automatic real charging_current(input [6:0] code);
        charging_current = current * trim_ratio ** ($itor(code) - $itor(current_code));
    endfunction

    initial begin
        clk = 1'b0;
        freq_hz = 0.0;
        last_rise = -1.0;
    end

    always begin
        wait (parameters_read && en === 1'b1);
        begin : run
            real sum_level, slope, start, crossing, flip, steer;

            freq_hz = 0.0;
            last_rise = -1.0;
            sum_level = reference + offset;
            threshold = sum_level;

            forever begin
                if ($isunknown(trim)) begin
                    $display("minroc_model: error: trim is %b at %0t", trim, $time);
                    clk = 1'bx;
                    wait (!$isunknown(trim));
                    clk = 1'b0;
                end
                slope = charging_current(trim) / ramp_cap;
                start = (sample_cap * sum_level + injected_charge) / ramp_cap;

                // time from ramp start to the comparator crossing
                crossing = (threshold > start) ? (threshold - start) / slope : 0.0;
                flip = crossing + comparator_delay;
                steer = flip + steering_delay;

                #(flip * 1e9);
                clk = ~clk;
                #(steering_delay * 1e9);

                peak = start + slope * steer;
                threshold = threshold - sample_cap / integrator_cap * (peak - sum_level - hold_offset);
            end
        end
        wait (en !== 1'b1);
    end

    always @(negedge en) begin
        disable run;
        clk = 1'b0;
        freq_hz = 0.0;
        last_rise = -1.0;
    end

    always @(posedge clk) begin
        if (last_rise >= 0.0)
            freq_hz = 1e9 / ($realtime - last_rise);
        last_rise = $realtime;
    end

endmodule
