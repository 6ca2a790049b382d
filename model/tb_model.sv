// derelax model bench

`timescale 1ns/1fs

module tb_model;

    localparam int CODES = 128;
    localparam int MID_CODE = 64;
    localparam int SKIPPED_PERIODS = 2;
    localparam int COUNTED_PERIODS = 10;
    localparam real CLOCK_LIMIT_PPM = 1.0;

    logic       en = 1'b0;
    logic       range_select = 1'b0;
    logic [6:0] code = 7'(MID_CODE);
    logic       clk;

    derelax_model model (.*);

    string parameters;
    string points;
    real   f[CODES];

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Print the model at each point of the points file
    task automatic print_points(input string path);
        int    file;
        int    line_number;
        int    count;
        int    code_value;
        int    range_value;
        real   celsius;
        real   vdda;
        string line;
        string extra;
        string text;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "tb_model: cannot open points file '%s'", path);
        $display("tb_model: reading points from %s", path);
        line_number = 0;
        count = 0;
        while ($fgets(line, file)) begin
            line_number++;

            // Drop the comment and the line end, and skip blank lines
            text = "";
            for (int position = 0; position < line.len() && line[position] != "#"; position++)
                if (line[position] != 8'd10 && line[position] != 8'd13)
                    text = {text, line.substr(position, position)};
            if ($sscanf(text, "%s", extra) != 1)
                continue;

            if ($sscanf(text, "%d %f %f %d %s", code_value, celsius, vdda, range_value, extra) != 4)
                $fatal(1, "tb_model: %s line %0d: needs 'code celsius vdda range', got '%s'", path,
                       line_number, text);
            if (code_value < 0 || code_value >= CODES)
                $fatal(1, "tb_model: %s line %0d: code %0d outside 0 to %0d", path, line_number,
                       code_value, CODES - 1);
            if (range_value != 1 && range_value != 2)
                $fatal(1, "tb_model: %s line %0d: range %0d is neither 1 nor 2", path, line_number,
                       range_value);
            $display("model_point %0d %.9g %.9g %0d %.9e", code_value, celsius, vdda, range_value,
                     model.frequency(code_value, celsius, vdda, 1.0, range_value == 2));
            count++;
        end
        $fclose(file);
        if (count == 0)
            $fatal(1, "tb_model: %s holds no points", path);
        $display("tb_model: %0d points from %s", count, path);
    endtask

    // Print frequency, DNL and INL over code at the reference conditions
    task automatic print_codes();
        real lsb;
        real dnl;
        real inl;
        real dnl_max;
        real inl_max;

        for (int code_value = 0; code_value < CODES; code_value++)
            f[code_value] = model.frequency(code_value, model.reference_celsius, model.reference_vdda, 1.0,
                                            1'b0);
        lsb = (f[CODES - 1] - f[0]) / (CODES - 1);
        if (!(lsb > 0.0))
            $fatal(1, "tb_model: code %0d is not faster than code 0 (%g Hz, %g Hz)", CODES - 1,
                   f[CODES - 1], f[0]);

        dnl_max = 0.0;
        inl_max = 0.0;
        for (int code_value = 0; code_value < CODES; code_value++) begin
            dnl = code_value == 0 ? 0.0 : (f[code_value] - f[code_value - 1]) / lsb - 1.0;
            inl = (f[code_value] - f[0] - code_value * lsb) / lsb;
            if (magnitude(dnl) > dnl_max)
                dnl_max = magnitude(dnl);
            if (magnitude(inl) > inl_max)
                inl_max = magnitude(inl);
            $display("model_code %0d %.9e %.6f %.6f", code_value, f[code_value], dnl, inl);
        end
        $display("model_dnl_max = %.6f", dnl_max);
        $display("model_inl_max = %.6f", inl_max);
    endtask

    // Count clock periods at mid-code and compare them with the frequency function
    task automatic check_clock(input bit second_range);
        realtime first_edge;
        real     expected_ns;
        real     measured_ns;
        real     error_ppm;

        model.set_conditions(model.reference_celsius, model.reference_vdda, 1.0);
        code = 7'(MID_CODE);
        range_select = second_range;
        #100;
        if (clk !== 1'b0)
            $fatal(1, "tb_model: clk is %b with en low", clk);

        en = 1'b1;
        repeat (SKIPPED_PERIODS) @(posedge clk);
        first_edge = $realtime;
        repeat (COUNTED_PERIODS) @(posedge clk);
        measured_ns = ($realtime - first_edge) / COUNTED_PERIODS;
        expected_ns = 1.0e9 / model.frequency(MID_CODE, model.reference_celsius, model.reference_vdda, 1.0,
                                              second_range);
        error_ppm = (measured_ns / expected_ns - 1.0) * 1.0e6;
        $display("tb_model: range %0d, %0d periods of %.6f ns counted, %.6f ns expected",
                 second_range + 1, COUNTED_PERIODS, measured_ns, expected_ns);
        $display("model_clock_error_ppm_range%0d = %.6f", second_range + 1, error_ppm);
        if (!(magnitude(error_ppm) <= CLOCK_LIMIT_PPM))
            $fatal(1, "tb_model: counted period in range %0d is %.3f ppm off the frequency function",
                   second_range + 1, error_ppm);

        #(expected_ns / 4);
        en = 1'b0;
        #1;
        if (clk !== 1'b0)
            $fatal(1, "tb_model: clk is %b after en fell", clk);
    endtask

    initial begin
        if (!$value$plusargs("model_params=%s", parameters))
            $fatal(1, "tb_model: +model_params=FILE is required");
        wait (model.loaded);
        $display("tb_model: corner %s, reference %g C and %g V", model.corner, model.reference_celsius,
                 model.reference_vdda);

        if ($value$plusargs("points=%s", points))
            print_points(points);
        print_codes();
        check_clock(1'b0);
        check_clock(1'b1);
        $finish;
    end

endmodule
