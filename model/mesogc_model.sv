// mesogc macro model

`timescale 1ns/1ps

module mesogc_model #(
    parameter real setup_ns = 0.484
) (
    input  logic        CLK,
    input  logic [3:0]  ADDR,
    input  logic        REN,
    input  logic        WEN,
    input  logic        LP,
    input  logic [15:0] DIN,
    output logic [15:0] DOUT
);

    // Parameter file names
    localparam int PARAMETER_COUNT = 31;
    string parameter_names [PARAMETER_COUNT] = '{
        "temperature_c", "vdd_v", "clk_to_rwl_ns",
        "se_delay_fast_ns", "se_delay_lp_ns", "pulse_ns",
        "cell_current_ua", "bitline_ff", "reference_ratio",
        "preamp_gain_fast", "preamp_tau_fast_ns", "preamp_gain_lp", "preamp_tau_lp_ns",
        "latch_tau_fast_ns", "latch_swing_fast_mv", "latch_tau_lp_ns", "latch_swing_lp_mv",
        "output_delay_ns", "storage_ff", "written_one_v", "written_zero_v",
        "leak_one_floor_pa", "leak_one_pa", "leak_one_slope_per_c",
        "leak_zero_floor_pa", "leak_zero_pa", "leak_zero_slope_per_c",
        "disturb_one_uv", "disturb_zero_uv", "fail_one_v", "fail_zero_v"
    };
    real parameter_values [PARAMETER_COUNT];
    int parameter_counts [PARAMETER_COUNT];

    real temperature_c, vdd_v, clk_to_rwl_ns;
    real se_delay_fast_ns, se_delay_lp_ns, pulse_ns;
    real cell_current_ua, bitline_ff, reference_ratio;
    real preamp_gain_fast, preamp_tau_fast_ns, preamp_gain_lp, preamp_tau_lp_ns;
    real latch_tau_fast_ns, latch_swing_fast_mv, latch_tau_lp_ns, latch_swing_lp_mv;
    real output_delay_ns, storage_ff, written_one_v, written_zero_v;
    real leak_one_floor_pa, leak_one_pa, leak_one_slope_per_c;
    real leak_zero_floor_pa, leak_zero_pa, leak_zero_slope_per_c;
    real disturb_one_uv, disturb_zero_uv, fail_one_v, fail_zero_v;

    bit loaded = 0;
    int violations = 0;

    // Read side timing for benches
    event read_wordline;
    realtime read_wordline_ns = -1.0;
    realtime read_clock_ns = -1.0;

    // Storage
    logic [15:0] stored_data [16];
    bit row_written [16];
    realtime written_at_ns [16];
    int reads_since_write [16];

    // Low-power read in progress
    int busy_edges = 0;

    // Last change of each input
    realtime address_changed_ns = -1.0e9;
    realtime read_enable_changed_ns = -1.0e9;
    realtime write_enable_changed_ns = -1.0e9;
    realtime low_power_changed_ns = -1.0e9;
    realtime data_in_changed_ns = -1.0e9;

    initial DOUT = 'x;

    // Bitline and preamp

    function automatic real bitline_slew_v_per_ns();
        // uA over fF is V/ns
        return cell_current_ua / bitline_ff;
    endfunction

    function automatic real ramp_slope_v_per_ns();
        real share;
        share = reference_ratio < 1.0 - reference_ratio ? reference_ratio : 1.0 - reference_ratio;
        return share * bitline_slew_v_per_ns();
    endfunction

    function automatic real preamp_ramp_v(input real gain, input real tau_ns,
                                          input real slope, input real time_ns);
        return gain * slope * (time_ns - tau_ns * (1.0 - $exp(-time_ns / tau_ns)));
    endfunction

    function automatic real preamp_settle_v(input real gain, input real tau_ns, input real slope,
                                            input real end_ns, input real time_ns);
        real final_v;
        final_v = gain * slope * end_ns;
        return final_v - (final_v - preamp_ramp_v(gain, tau_ns, slope, end_ns))
                         * $exp(-(time_ns - end_ns) / tau_ns);
    endfunction

    function automatic real se_delay_ns(input bit low_power);
        return low_power ? se_delay_lp_ns : se_delay_fast_ns;
    endfunction

    function automatic real preamp_at_se_v(input bit low_power);
        real gain, tau_ns, slope, se_ns, end_ns;
        gain = low_power ? preamp_gain_lp : preamp_gain_fast;
        tau_ns = low_power ? preamp_tau_lp_ns : preamp_tau_fast_ns;
        slope = ramp_slope_v_per_ns();
        se_ns = se_delay_ns(low_power);
        end_ns = se_ns < pulse_ns ? se_ns : pulse_ns;
        if (se_ns <= end_ns)
            return preamp_ramp_v(gain, tau_ns, slope, se_ns);
        return preamp_settle_v(gain, tau_ns, slope, end_ns, se_ns);
    endfunction

    // Latch and access

    function automatic real latch_ns(input bit low_power);
        real tau_ns, swing_v, latch;
        tau_ns = low_power ? latch_tau_lp_ns : latch_tau_fast_ns;
        swing_v = 1.0e-3 * (low_power ? latch_swing_lp_mv : latch_swing_fast_mv);
        latch = tau_ns * $ln(swing_v / preamp_at_se_v(low_power));
        return latch > 0.0 ? latch : 0.0;
    endfunction

    function automatic real access_ns(input bit low_power);
        return se_delay_ns(low_power) + latch_ns(low_power) + output_delay_ns;
    endfunction

    // Leakage and retention

    function automatic real leak_one_at_pa(input real temperature);
        return leak_one_floor_pa + leak_one_pa * $exp(leak_one_slope_per_c * (temperature - 27.0));
    endfunction

    function automatic real leak_zero_at_pa(input real temperature);
        return leak_zero_floor_pa + leak_zero_pa * $exp(leak_zero_slope_per_c * (temperature - 27.0));
    endfunction

    // A state whose net leakage pushes it away from its fail level is held,
    // as a negative floor does to a cold '1'.
    localparam real held_us = 1.0e30;

    // pA over fF is mV/us
    function automatic real droop_one_v_per_us(input real temperature);
        real leak_pa;
        leak_pa = leak_one_at_pa(temperature);
        return leak_pa > 0.0 ? 1.0e-3 * leak_pa / storage_ff : 0.0;
    endfunction

    function automatic real rise_zero_v_per_us(input real temperature);
        real leak_pa;
        leak_pa = leak_zero_at_pa(temperature);
        return leak_pa > 0.0 ? 1.0e-3 * leak_pa / storage_ff : 0.0;
    endfunction

    function automatic real retention_one_us(input real temperature);
        real droop;
        droop = droop_one_v_per_us(temperature);
        return droop > 0.0 ? (written_one_v - fail_one_v) / droop : held_us;
    endfunction

    function automatic real retention_zero_us(input real temperature);
        real rise;
        rise = rise_zero_v_per_us(temperature);
        return rise > 0.0 ? (fail_zero_v - written_zero_v) / rise : held_us;
    endfunction

    function automatic real retention_us(input real temperature_c);
        real one_us, zero_us;
        one_us = retention_one_us(temperature_c);
        zero_us = retention_zero_us(temperature_c);
        return one_us < zero_us ? one_us : zero_us;
    endfunction

    // Storage level of one bit

    function automatic real storage_level_v(input bit value, input realtime written_ns,
                                            input int reads, input realtime now_ns);
        real held_us;
        held_us = 1.0e-3 * (now_ns - written_ns);
        if (value)
            return written_one_v - droop_one_v_per_us(temperature_c) * held_us
                   - 1.0e-6 * disturb_one_uv * reads;
        return written_zero_v + rise_zero_v_per_us(temperature_c) * held_us
               + 1.0e-6 * disturb_zero_uv * reads;
    endfunction

    // Stands in for $isunknown, which reports a concatenation of known bits as unknown in Icarus 13
    function automatic bit unknown(input logic [15:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic logic read_bit(input logic value, input realtime written_ns,
                                      input int reads, input realtime now_ns);
        real level;
        if (value !== 1'b0 && value !== 1'b1)
            return 1'bx;
        level = storage_level_v(value, written_ns, reads, now_ns);
        if (value)
            return level <= fail_one_v ? 1'b0 : 1'b1;
        return level >= fail_zero_v ? 1'b1 : 1'b0;
    endfunction

    // Parameter file

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    // Accept a plain decimal number with an optional exponent only, because
    // $sscanf and atoreal both take a leading number and ignore the rest.
    function automatic bit is_number(input string text);
        int position, digits;
        position = 0;
        digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            digits = 0;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
            if (digits == 0)
                return 0;
        end
        return position == text.len();
    endfunction

    function automatic bit is_space(input byte character);
        return character == " " || character == "\t" || character == "\n" || character == 8'd13;
    endfunction

    function automatic int parameter_index(input string name);
        foreach (parameter_names[index])
            if (parameter_names[index] == name)
                return index;
        return -1;
    endfunction

    function automatic real parameter_value(input string name);
        return parameter_values[parameter_index(name)];
    endfunction

    task automatic read_parameter_line(input string path, input int number, input string line);
        string fields [3];
        string value_text;
        int count, position, index;
        real value;
        count = 0;
        position = 0;

        // Split at blanks up to a comment
        while (position < line.len() && line[position] != "#") begin
            if (is_space(line[position])) begin
                position++;
            end else begin
                int first;
                first = position;
                while (position < line.len() && line[position] != "#" && !is_space(line[position]))
                    position++;
                if (count < 3)
                    fields[count] = line.substr(first, position - 1);
                count++;
            end
        end
        if (count == 0)
            return;

        if (count != 2)
            $fatal(1, "mesogc_model: %s:%0d: expected a name and a value: %s", path, number, line);
        index = parameter_index(fields[0]);
        if (index < 0)
            $fatal(1, "mesogc_model: %s:%0d: unknown name %s", path, number, fields[0]);
        if (!is_number(fields[1]))
            $fatal(1, "mesogc_model: %s:%0d: %s is not a number: %s", path, number, fields[0], fields[1]);
        if (parameter_counts[index] > 0)
            $fatal(1, "mesogc_model: %s:%0d: %s given twice", path, number, fields[0]);

        // Scan a plain copy, because atoreal on a string array element crashes vvp
        value_text = fields[1];
        if ($sscanf(value_text, "%f", value) != 1)
            $fatal(1, "mesogc_model: %s:%0d: cannot scan %s", path, number, value_text);
        parameter_values[index] = value;
        parameter_counts[index]++;
    endtask

    task automatic read_parameters();
        string path, line, text;
        int handle, number;

        if (!$value$plusargs("mesogc_params=%s", path))
            $fatal(1, "mesogc_model: no parameter file, give +mesogc_params=PATH");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "mesogc_model: cannot open parameter file %s", path);

        number = 0;
        while ($fgets(line, handle) > 0) begin
            number++;
            read_parameter_line(path, number, line);
        end
        $fclose(handle);

        foreach (parameter_names[index])
            if (parameter_counts[index] == 0)
                $fatal(1, "mesogc_model: %s: %s missing", path, parameter_names[index]);

        // Copy into named values
        temperature_c = parameter_value("temperature_c");
        vdd_v = parameter_value("vdd_v");
        clk_to_rwl_ns = parameter_value("clk_to_rwl_ns");
        se_delay_fast_ns = parameter_value("se_delay_fast_ns");
        se_delay_lp_ns = parameter_value("se_delay_lp_ns");
        pulse_ns = parameter_value("pulse_ns");
        cell_current_ua = parameter_value("cell_current_ua");
        bitline_ff = parameter_value("bitline_ff");
        reference_ratio = parameter_value("reference_ratio");
        preamp_gain_fast = parameter_value("preamp_gain_fast");
        preamp_tau_fast_ns = parameter_value("preamp_tau_fast_ns");
        preamp_gain_lp = parameter_value("preamp_gain_lp");
        preamp_tau_lp_ns = parameter_value("preamp_tau_lp_ns");
        latch_tau_fast_ns = parameter_value("latch_tau_fast_ns");
        latch_swing_fast_mv = parameter_value("latch_swing_fast_mv");
        latch_tau_lp_ns = parameter_value("latch_tau_lp_ns");
        latch_swing_lp_mv = parameter_value("latch_swing_lp_mv");
        output_delay_ns = parameter_value("output_delay_ns");
        storage_ff = parameter_value("storage_ff");
        written_one_v = parameter_value("written_one_v");
        written_zero_v = parameter_value("written_zero_v");
        leak_one_floor_pa = parameter_value("leak_one_floor_pa");
        leak_one_pa = parameter_value("leak_one_pa");
        leak_one_slope_per_c = parameter_value("leak_one_slope_per_c");
        leak_zero_floor_pa = parameter_value("leak_zero_floor_pa");
        leak_zero_pa = parameter_value("leak_zero_pa");
        leak_zero_slope_per_c = parameter_value("leak_zero_slope_per_c");
        disturb_one_uv = parameter_value("disturb_one_uv");
        disturb_zero_uv = parameter_value("disturb_zero_uv");
        fail_one_v = parameter_value("fail_one_v");
        fail_zero_v = parameter_value("fail_zero_v");

        // Temperature override
        if ($value$plusargs("mesogc_temp=%s", text)) begin
            if (!is_number(text))
                $fatal(1, "mesogc_model: +mesogc_temp=%s is not a number", text);
            void'($sscanf(text, "%f", temperature_c));
        end
    endtask

    // Reject values the equations cannot use
    task automatic check_parameters();
        if (bitline_ff <= 0.0 || storage_ff <= 0.0)
            $fatal(1, "mesogc_model: bitline_ff and storage_ff must be positive");
        if (preamp_tau_fast_ns <= 0.0 || preamp_tau_lp_ns <= 0.0)
            $fatal(1, "mesogc_model: preamp time constants must be positive");
        if (clk_to_rwl_ns < 0.0 || se_delay_fast_ns < 0.0 || se_delay_lp_ns < 0.0
            || pulse_ns <= 0.0 || output_delay_ns < 0.0)
            $fatal(1, "mesogc_model: read delays must not be negative");
        if (!(preamp_at_se_v(1'b0) > 0.0) || !(preamp_at_se_v(1'b1) > 0.0))
            $fatal(1, "mesogc_model: no preamp signal at SE (fast %g V, low-power %g V)",
                   preamp_at_se_v(1'b0), preamp_at_se_v(1'b1));
        if (leak_one_pa < 0.0 || leak_zero_pa < 0.0)
            $fatal(1, "mesogc_model: leakage currents must not be negative");
        if (fail_zero_v <= written_zero_v || fail_one_v >= written_one_v)
            $fatal(1, "mesogc_model: fail levels must lie between the written levels");
    endtask

    initial begin
        read_parameters();
        check_parameters();
        loaded = 1;
        $display("mesogc_model: %0.1f C, access fast %0.3f ns, low-power %0.3f ns, retention %0.1f us",
                 temperature_c, access_ns(1'b0), access_ns(1'b1), retention_us(temperature_c));
    end

    // Port rules

    always @(ADDR) address_changed_ns = $realtime;
    always @(REN) read_enable_changed_ns = $realtime;
    always @(WEN) write_enable_changed_ns = $realtime;
    always @(LP) low_power_changed_ns = $realtime;
    always @(DIN) data_in_changed_ns = $realtime;

    task automatic violation(input string message);
        violations++;
        $display("mesogc_model: port rule: %s at %0.3f ns", message, $realtime);
    endtask

    task automatic check_setup(input string port, input realtime changed_ns);
        realtime before_ns;
        before_ns = $realtime - changed_ns;
        if (before_ns > 0.0 && before_ns < setup_ns)
            violation($sformatf("%s changed %0.3f ns before the rising CLK edge, setup is %0.3f ns",
                                port, before_ns, setup_ns));
    endtask

    // Read pulse and data out
    task automatic drive_read(input logic [15:0] data, input bit low_power);
        #(clk_to_rwl_ns);
        read_wordline_ns = $realtime;
        -> read_wordline;
        #(access_ns(low_power));
        DOUT = data;
    endtask

    task automatic read_row(input logic [3:0] row, input bit low_power);
        logic [15:0] data;
        if (unknown(row)) begin
            data = 'x;
        end else if (!row_written[row]) begin
            data = 'x;
        end else begin
            for (int column = 0; column < 16; column++)
                data[column] = read_bit(stored_data[row][column], written_at_ns[row],
                                        reads_since_write[row], $realtime);
            reads_since_write[row]++;
        end
        read_clock_ns = $realtime;
        fork
            drive_read(data, low_power);
        join_none
    endtask

    // A write to an unknown address may have hit any row, so every row reads X after it
    task automatic write_row(input logic [3:0] row, input logic [15:0] data);
        if (unknown(row)) begin
            for (int index = 0; index < 16; index++)
                row_written[index] = 0;
            return;
        end
        stored_data[row] = data;
        row_written[row] = 1;
        written_at_ns[row] = $realtime;
        reads_since_write[row] = 0;
    endtask

    // Registered operation
    always @(posedge CLK) begin
        if (loaded) begin
            check_setup("ADDR", address_changed_ns);
            check_setup("REN", read_enable_changed_ns);
            check_setup("WEN", write_enable_changed_ns);
            check_setup("LP", low_power_changed_ns);
            check_setup("DIN", data_in_changed_ns);

            if (busy_edges > 0) begin
                busy_edges--;
                if (REN !== 1'b0 || WEN !== 1'b0)
                    violation("REN or WEN high during a low-power read");
            end else if (unknown({REN, WEN}) || (REN === 1'b1 && unknown(LP))) begin
                violation("REN, WEN or LP unknown");
            end else if (REN) begin
                read_row(ADDR, LP);
                if (LP)
                    busy_edges = 2;
            end else if (WEN) begin
                write_row(ADDR, DIN);
            end
        end
    end

endmodule
