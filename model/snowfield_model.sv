// snowfield-dac real-number model

module snowfield_model;

    localparam int  ELEMENTS      = 15;
    localparam int  GAIN_POINTS   = 64;
    localparam int  MAX_FIELDS    = 4;
    localparam int  RESET_CYCLES  = 4;
    localparam int  ITERATIONS    = 8;
    localparam real CLOCK_HZ      = 2.8224e6;
    localparam real BAND_LOW_HZ   = 20.0;
    localparam real BAND_HIGH_HZ  = 20.0e3;
    localparam real BOLTZMANN     = 1.380649e-23;
    localparam real ZERO_CELSIUS  = 273.15;
    localparam real PI            = 3.14159265358979323846;
    localparam real TWO_POWER_53  = 9007199254740992.0;

    // Encoder
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [14:0] therm = '0;
    logic        test_hold = 1'b0;
    logic [14:0] sel;

    dwa_encoder encoder (
        .clk       (clk),
        .rst_n     (rst_n),
        .therm     (therm),
        .test_hold (test_hold),
        .test_one  (1'b0),
        .test_sel  (4'd15),
        .sel       (sel)
    );

    // Parameters, side 0 is P and side 1 is N
    real units [2][ELEMENTS];
    real feedback [2];
    real reference_v;
    real gain_levels_v [GAIN_POINTS];
    real gain_db [GAIN_POINTS];
    real offset_v;
    real settle_residue;
    real opamp_noise_v;
    real opamp_sampled_v;
    real temperature_c;
    int  level_points;
    int  gain_points;
    bit  seen [string];

    // Run settings
    string parameter_path;
    string code_path;
    string output_path;
    bit    fixed_order;
    bit    thermal;
    longint unsigned seed;
    int    codes [$];

    // Derived constants
    real sampling [2];
    real charge_sigma [2];
    real transfer_sigma [2];
    real trapped_sigma [2];
    real opamp_sigma;

    // State after the last transfer, island = x - y across CF
    real island [2];
    real output_side [2];
    logic [63:0] random_state;

    // Split a line at blanks
    function automatic int split(input string line, output string fields [MAX_FIELDS]);
        int   count = 0;
        int   start = -1;
        byte  character;
        bit   blank;
        for (int i = 0; i <= line.len(); i++) begin
            character = (i < line.len()) ? line.getc(i) : 8'h20;
            blank = character == 8'h20 || character == 8'h09 || character == 8'h0a || character == 8'h0d;
            if (!blank && start < 0)
                start = i;
            if (blank && start >= 0) begin
                if (count < MAX_FIELDS)
                    fields[count] = line.substr(start, i - 1);
                count++;
                start = -1;
            end
        end
        return count;
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_index(input string text);
        if (text.len() == 0 || text.len() > 3)
            return 1'b0;
        for (int i = 0; i < text.len(); i++)
            if (!is_digit(text.getc(i)))
                return 1'b0;
        return 1'b1;
    endfunction

    // Accept a decimal number and nothing after it
    function automatic bit is_number(input string text);
        int i = 0;
        int digits = 0;
        int exponent_digits = 0;
        if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-"))
            i++;
        while (i < text.len() && is_digit(text.getc(i))) begin
            i++;
            digits++;
        end
        if (i < text.len() && text.getc(i) == ".") begin
            i++;
            while (i < text.len() && is_digit(text.getc(i))) begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (i < text.len() && (text.getc(i) == "e" || text.getc(i) == "E")) begin
            i++;
            if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-"))
                i++;
            while (i < text.len() && is_digit(text.getc(i))) begin
                i++;
                exponent_digits++;
            end
            if (exponent_digits == 0)
                return 1'b0;
        end
        return i == text.len();
    endfunction

    function automatic bit is_finite(input real value);
        return value == value && value < 1.0e300 && value > -1.0e300;
    endfunction

    function automatic bit is_array(input string name);
        return name == "units_p" || name == "units_n" || name == "gain_levels_v" || name == "gain_db";
    endfunction

    // Store one parameter
    task automatic store(input string where, input string name, input int index, input real value);
        string key;
        key = is_array(name) ? $sformatf("%s %0d", name, index) : name;
        if (seen.exists(key))
            $fatal(1, "snowfield_model: %s: '%s' is given twice", where, key);
        seen[key] = 1'b1;

        case (name)
            "units_p", "units_n": begin
                if (index >= ELEMENTS)
                    $fatal(1, "snowfield_model: %s: %s has elements 0 to %0d, not %0d", where, name, ELEMENTS - 1, index);
                units[name == "units_p" ? 0 : 1][index] = value;
            end
            "gain_levels_v", "gain_db": begin
                if (index >= GAIN_POINTS)
                    $fatal(1, "snowfield_model: %s: %s holds at most %0d points", where, name, GAIN_POINTS);
                if (name == "gain_db") begin
                    gain_db[index] = value;
                    gain_points++;
                end else begin
                    gain_levels_v[index] = value;
                    level_points++;
                end
            end
            "feedback_p":      feedback[0] = value;
            "feedback_n":      feedback[1] = value;
            "reference_v":     reference_v = value;
            "offset_v":        offset_v = value;
            "settle_residue":  settle_residue = value;
            "opamp_noise_v":   opamp_noise_v = value;
            "opamp_sampled_v": opamp_sampled_v = value;
            "temperature_c":   temperature_c = value;
            default:
                $fatal(1, "snowfield_model: %s: unknown parameter '%s'", where, name);
        endcase
    endtask

    task automatic require(input string key);
        if (!seen.exists(key))
            $fatal(1, "snowfield_model: %s: no '%s'", parameter_path, key);
    endtask

    // Read the parameter file
    task automatic read_parameters();
        int    file;
        int    line_number = 0;
        int    count;
        int    index;
        string line;
        string fields [MAX_FIELDS];
        string where;

        file = $fopen(parameter_path, "r");
        if (file == 0)
            $fatal(1, "snowfield_model: cannot open the parameter file '%s'", parameter_path);
        while ($fgets(line, file) > 0) begin
            line_number++;
            where = $sformatf("%s:%0d", parameter_path, line_number);
            count = split(line, fields);
            if (count == 0 || fields[0].getc(0) == "#")
                continue;
            if (count != (is_array(fields[0]) ? 3 : 2))
                $fatal(1, "snowfield_model: %s: cannot read '%s'", where, line);
            index = 0;
            if (count == 3) begin
                if (!is_index(fields[1]))
                    $fatal(1, "snowfield_model: %s: '%s' is not an index", where, fields[1]);
                index = fields[1].atoi();
            end
            if (!is_number(fields[count - 1]))
                $fatal(1, "snowfield_model: %s: '%s' is not a number", where, fields[count - 1]);
            store(where, fields[0], index, fields[count - 1].atoreal());
        end
        $fclose(file);

        // Require every name and index
        for (int k = 0; k < ELEMENTS; k++) begin
            require($sformatf("units_p %0d", k));
            require($sformatf("units_n %0d", k));
        end
        require("feedback_p");
        require("feedback_n");
        require("reference_v");
        require("offset_v");
        require("settle_residue");
        require("opamp_noise_v");
        require("opamp_sampled_v");
        require("temperature_c");
        if (gain_points == 0 || gain_points != level_points)
            $fatal(1, "snowfield_model: %s: %0d gain_db and %0d gain_levels_v points, expected an equal number above 0",
                   parameter_path, gain_points, level_points);
        for (int i = 0; i < gain_points; i++) begin
            require($sformatf("gain_db %0d", i));
            require($sformatf("gain_levels_v %0d", i));
        end
    endtask

    // Check the parameter ranges
    task automatic check_parameters();
        for (int side = 0; side < 2; side++) begin
            for (int k = 0; k < ELEMENTS; k++)
                if (!(units[side][k] > 0.0) || !is_finite(units[side][k]))
                    $fatal(1, "snowfield_model: unit %0d of side %s must be positive", k, side == 0 ? "P" : "N");
            if (!(feedback[side] > 0.0) || !is_finite(feedback[side]))
                $fatal(1, "snowfield_model: feedback_%s must be positive", side == 0 ? "p" : "n");
        end
        if (!(reference_v > 0.0) || !is_finite(reference_v))
            $fatal(1, "snowfield_model: reference_v must be positive");
        if (!(settle_residue >= 0.0 && settle_residue < 1.0))
            $fatal(1, "snowfield_model: settle_residue must lie in 0 to 1");
        if (!(opamp_noise_v >= 0.0) || !is_finite(opamp_noise_v))
            $fatal(1, "snowfield_model: opamp_noise_v must not be negative");
        if (!(opamp_sampled_v >= 0.0) || !is_finite(opamp_sampled_v))
            $fatal(1, "snowfield_model: opamp_sampled_v must not be negative");
        if (!(temperature_c > -ZERO_CELSIUS) || !is_finite(temperature_c))
            $fatal(1, "snowfield_model: temperature_c must lie above absolute zero");
        if (!is_finite(offset_v))
            $fatal(1, "snowfield_model: offset_v must be finite");
        for (int i = 0; i < gain_points; i++) begin
            if (!is_finite(gain_db[i]) || !is_finite(gain_levels_v[i]))
                $fatal(1, "snowfield_model: gain point %0d must be finite", i);
            if (i > 0 && !(gain_levels_v[i] > gain_levels_v[i - 1]))
                $fatal(1, "snowfield_model: gain_levels_v must ascend, point %0d does not", i);
        end
    endtask

    // Read the codes
    task automatic read_codes();
        int    file;
        int    line_number = 0;
        int    count;
        string line;
        string fields [MAX_FIELDS];

        file = $fopen(code_path, "r");
        if (file == 0)
            $fatal(1, "snowfield_model: cannot open the code file '%s'", code_path);
        while ($fgets(line, file) > 0) begin
            line_number++;
            count = split(line, fields);
            if (count == 0 || fields[0].getc(0) == "#")
                continue;
            if (count != 1 || !is_index(fields[0]) || fields[0].atoi() > ELEMENTS)
                $fatal(1, "snowfield_model: %s:%0d: '%s' is not a code 0 to %0d", code_path, line_number, line, ELEMENTS);
            codes.push_back(fields[0].atoi());
        end
        $fclose(file);
        if (codes.size() == 0)
            $fatal(1, "snowfield_model: %s holds no codes", code_path);
    endtask

    // Read a 0 or 1 plusarg
    function automatic bit switch_plusarg(input string name, input bit default_value);
        string text;
        if (!$value$plusargs({name, "=%s"}, text))
            return default_value;
        if (text != "0" && text != "1")
            $fatal(1, "snowfield_model: +%s must be 0 or 1, not '%s'", name, text);
        return text == "1";
    endfunction

    task automatic read_plusargs();
        string text;
        byte   digit;
        if (!$value$plusargs("parameters=%s", parameter_path))
            $fatal(1, "snowfield_model: no +parameters=FILE");
        if (!$value$plusargs("codes=%s", code_path))
            $fatal(1, "snowfield_model: no +codes=FILE");
        if (!$value$plusargs("output=%s", output_path))
            $fatal(1, "snowfield_model: no +output=FILE");
        fixed_order = switch_plusarg("fixed_order", 1'b0);
        thermal = switch_plusarg("thermal", 1'b1);
        seed = 1;
        if ($value$plusargs("seed=%s", text)) begin
            if (text.len() == 0 || text.len() > 18)
                $fatal(1, "snowfield_model: +seed must be a whole number of at most 18 digits, not '%s'", text);
            for (int i = 0; i < text.len(); i++)
                if (!is_digit(text.getc(i)))
                    $fatal(1, "snowfield_model: +seed must be a whole number, not '%s'", text);
            seed = 0;
            for (int i = 0; i < text.len(); i++) begin
                digit = text.getc(i) - "0";
                seed = seed * 10 + 64'(digit);
            end
        end
    endtask

    // Seed xorshift64* through splitmix64, so nearby seeds start far apart
    task automatic seed_generator(input longint unsigned value);
        logic [63:0] mixed;
        mixed = value + 64'h9E37_79B9_7F4A_7C15;
        mixed = (mixed ^ (mixed >> 30)) * 64'hBF58_476D_1CE4_E5B9;
        mixed = (mixed ^ (mixed >> 27)) * 64'h94D0_49BB_1331_11EB;
        mixed = mixed ^ (mixed >> 31);
        random_state = (mixed == 64'd0) ? 64'd1 : mixed;
    endtask

    function automatic real uniform();
        logic [63:0] product;
        random_state = random_state ^ (random_state >> 12);
        random_state = random_state ^ (random_state << 25);
        random_state = random_state ^ (random_state >> 27);
        product = random_state * 64'h2545_F491_4F6C_DD1D;
        return (real'(product >> 11) + 0.5) / TWO_POWER_53;
    endfunction

    // Draw a Gaussian sample by Box-Muller
    function automatic real gaussian(input real sigma);
        real radius;
        real angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        return sigma * radius * $cos(angle);
    endfunction

    // Interpolate the op-amp gain in dB, flat past the table
    function automatic real gain(input real level);
        real db;
        int  upper;
        if (level <= gain_levels_v[0]) begin
            db = gain_db[0];
        end else if (level >= gain_levels_v[gain_points - 1]) begin
            db = gain_db[gain_points - 1];
        end else begin
            upper = 1;
            while (gain_levels_v[upper] < level)
                upper++;
            db = gain_db[upper - 1] + (gain_db[upper] - gain_db[upper - 1])
                 * (level - gain_levels_v[upper - 1]) / (gain_levels_v[upper] - gain_levels_v[upper - 1]);
        end
        return 10.0 ** (db / 20.0);
    endfunction

    // Set the noise levels
    task automatic derive_constants();
        real kt;
        kt = BOLTZMANN * (temperature_c + ZERO_CELSIUS);
        for (int side = 0; side < 2; side++) begin
            sampling[side] = 0.0;
            for (int k = 0; k < ELEMENTS; k++)
                sampling[side] += units[side][k];
            charge_sigma[side] = $sqrt(kt / sampling[side]);
            transfer_sigma[side] = $sqrt(kt * sampling[side] / (feedback[side] * (sampling[side] + feedback[side])));

            // The op-amp's noise sampled with the island splits evenly between the sides
            trapped_sigma[side] = $sqrt(transfer_sigma[side] ** 2 + opamp_sampled_v ** 2 / 2.0);
        end
        opamp_sigma = opamp_noise_v * $sqrt((CLOCK_HZ / 2.0) / (BAND_HIGH_HZ - BAND_LOW_HZ));
    endtask

    // Convert one selection
    function automatic real transfer(input logic [14:0] selected, input real chop);
        real charge_noise;
        real charge;
        real level;
        real island_difference;
        real input_difference;
        real output_difference;
        real settled;
        real summing;
        real trapped;
        real sign;

        // Charge the units and share with CF
        for (int side = 0; side < 2; side++) begin
            sign = (side == 0) ? 1.0 : -1.0;
            charge_noise = thermal ? gaussian(charge_sigma[side]) : 0.0;
            charge = 0.0;
            for (int k = 0; k < ELEMENTS; k++) begin
                level = sign * (selected[k] ? reference_v / 2.0 : -reference_v / 2.0);
                charge += units[side][k] * (level + charge_noise);
            end
            island[side] = (feedback[side] * island[side] - charge) / (sampling[side] + feedback[side]);
        end

        // Close the loop through gain and offset
        island_difference = island[0] - island[1];
        output_difference = -island_difference;
        input_difference = 0.0;
        for (int i = 0; i < ITERATIONS; i++) begin
            input_difference = -output_difference / gain(output_difference) + chop * offset_v;
            output_difference = input_difference - island_difference;
        end

        // Settle and trap the transfer kT/C and the op-amp's sampled noise on CF
        for (int side = 0; side < 2; side++) begin
            summing = (side == 0) ? input_difference / 2.0 : -input_difference / 2.0;
            settled = summing - island[side];
            output_side[side] = settled + settle_residue * (output_side[side] - settled);
            trapped = thermal ? gaussian(trapped_sigma[side]) : 0.0;
            output_side[side] += trapped;
            island[side] -= trapped;
        end

        return output_side[0] - output_side[1];
    endfunction

    initial begin
        int  file;
        int  code;
        real chop;
        real differential;
        string order;
        string noise;

        read_plusargs();
        read_parameters();
        check_parameters();
        read_codes();
        derive_constants();
        seed_generator(seed);
        test_hold = fixed_order;
        island = '{0.0, 0.0};
        output_side = '{0.0, 0.0};

        file = $fopen(output_path, "w");
        if (file == 0)
            $fatal(1, "snowfield_model: cannot write the output file '%s'", output_path);

        // Reset the encoder, releasing while the clock is low
        repeat (RESET_CYCLES) begin
            #1 clk = 1'b1;
            #1 clk = 1'b0;
        end
        #1 rst_n = 1'b1;

        // Present code n before the edge that registers it, so the selection
        // read after that edge belongs to output line n.
        chop = 1.0;
        foreach (codes[n]) begin
            code = codes[n];
            for (int i = 0; i < ELEMENTS; i++)
                therm[i] = i < code;
            #1 clk = 1'b1;
            #1;
            differential = transfer(sel, chop);
            if (thermal)
                differential += gaussian(opamp_sigma);
            $fdisplay(file, "%.12e", differential);
            chop = -chop;
            clk = 1'b0;
        end

        $fclose(file);
        order = fixed_order ? "fixed" : "DWA";
        noise = thermal ? "on" : "off";
        $display("snowfield_model: %0d codes, %s order, noise %s, seed %0d, written to %s",
                 codes.size(), order, noise, seed, output_path);
        $finish;
    end

endmodule
