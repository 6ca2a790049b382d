// derelax real-number model

`timescale 1ns/1fs

module derelax_model (
    input  logic       en,
    input  logic       range_select,
    input  logic [6:0] code,
    output logic       clk
);

    localparam int CODES = 128;
    localparam int MID_CODE = 64;

    // Hold the conditions the clock runs at
    real run_celsius = 27.0;
    real run_vdda = 3.3;
    real run_spread = 1.0;

    // Hold the parameters of one process corner
    bit    loaded = 1'b0;
    bit    plusarg_done = 1'b0;
    string corner;
    real   reference_celsius;
    real   reference_vdda;
    real   capacitance;
    real   temperatures[3];
    real   current[3];
    real   high[3];
    real   low[3];
    real   delay[3];
    int    supply_count;
    real   supplies[3];
    real   current_supply[3];
    real   high_supply[3];
    real   low_supply[3];
    real   dac_temperature[3][CODES];
    real   dac_supply[3][CODES];

    // Hold the second range's own parameters
    real   capacitance_2;
    real   high_2[3];
    real   low_2[3];
    real   delay_2[3];
    real   resistance_2[3];
    real   delay_2_supply[3];
    real   resistance_2_supply[3];

    task automatic set_conditions(input real celsius, input real vdda, input real spread);
        if (!(spread > 0.0))
            $fatal(1, "derelax_model: spread must be positive, got %g", spread);
        run_celsius = celsius;
        run_vdda = vdda;
        run_spread = spread;
    endtask

    // Interpolate over temperature and supply

    function automatic real over_temperature(input real celsius, input real cold, input real room,
                                             input real hot);
        real t0, t1, t2;
        t0 = temperatures[0];
        t1 = temperatures[1];
        t2 = temperatures[2];
        return cold * (celsius - t1) * (celsius - t2) / ((t0 - t1) * (t0 - t2))
             + room * (celsius - t0) * (celsius - t2) / ((t1 - t0) * (t1 - t2))
             + hot  * (celsius - t0) * (celsius - t1) / ((t2 - t0) * (t2 - t1));
    endfunction

    function automatic real over_supply(input real vdda, input real first, input real second,
                                        input real third);
        real x0, x1, y0, y1;
        if (supply_count == 3 && vdda > supplies[1]) begin
            x0 = supplies[1];
            x1 = supplies[2];
            y0 = second;
            y1 = third;
        end else begin
            x0 = supplies[0];
            x1 = supplies[1];
            y0 = first;
            y1 = second;
        end
        return y0 + (y1 - y0) * (vdda - x0) / (x1 - x0);
    endfunction

    // Combine a temperature line with a supply line taken at the reference temperature

    function automatic real shifted(input real celsius, input real vdda, input real cold,
                                    input real room, input real hot, input real first,
                                    input real second, input real third);
        return over_temperature(celsius, cold, room, hot) + over_supply(vdda, first, second, third)
             - over_supply(reference_vdda, first, second, third);
    endfunction

    function automatic real scaled(input real celsius, input real vdda, input real cold,
                                   input real room, input real hot, input real first,
                                   input real second, input real third);
        return over_temperature(celsius, cold, room, hot) * over_supply(vdda, first, second, third)
             / over_supply(reference_vdda, first, second, third);
    endfunction

    // Compute the circuit quantities

    function automatic real dac_ratio(input int code_value, input real celsius, input real vdda);
        return scaled(celsius, vdda, dac_temperature[0][code_value], dac_temperature[1][code_value],
                      dac_temperature[2][code_value], dac_supply[0][code_value],
                      dac_supply[1][code_value], dac_supply[2][code_value]);
    endfunction

    function automatic real charging_current(input int code_value, input real celsius,
                                             input real vdda, input real spread);
        return spread * dac_ratio(code_value, celsius, vdda)
             * scaled(celsius, vdda, current[0], current[1], current[2], current_supply[0],
                      current_supply[1], current_supply[2]);
    endfunction

    // Range 2 takes range 1's supply shift, because its switched units sit in the same cells.
    function automatic real swing(input real celsius, input real vdda, input bit second_range);
        if (second_range)
            return shifted(celsius, vdda, high_2[0], high_2[1], high_2[2], high_supply[0],
                           high_supply[1], high_supply[2])
                 - shifted(celsius, vdda, low_2[0], low_2[1], low_2[2], low_supply[0],
                           low_supply[1], low_supply[2]);
        return shifted(celsius, vdda, high[0], high[1], high[2], high_supply[0], high_supply[1],
                       high_supply[2])
             - shifted(celsius, vdda, low[0], low[1], low[2], low_supply[0], low_supply[1],
                       low_supply[2]);
    endfunction

    function automatic real timing_capacitance(input bit second_range);
        return second_range ? capacitance + capacitance_2 : capacitance;
    endfunction

    // Series resistance of the C2 branch, both transmission gates
    function automatic real switch_resistance(input real celsius, input real vdda);
        return scaled(celsius, vdda, resistance_2[0], resistance_2[1], resistance_2[2],
                      resistance_2_supply[0], resistance_2_supply[1], resistance_2_supply[2]);
    endfunction

    // The capacitor takes the same charge during regeneration at every code, so the delay
    // scales with the inverse of the charging current. The process spread is left out
    // because the measured delay already belongs to its corner. Range 2's delay was measured
    // at each supply, so there only the code's share of the current scales it.
    function automatic real switching_delay(input int code_value, input real celsius,
                                            input real vdda, input bit second_range);
        if (second_range)
            return scaled(celsius, vdda, delay_2[0], delay_2[1], delay_2[2], delay_2_supply[0],
                          delay_2_supply[1], delay_2_supply[2])
                 * charging_current(MID_CODE, celsius, vdda, 1.0)
                 / charging_current(code_value, celsius, vdda, 1.0);
        return over_temperature(celsius, delay[0], delay[1], delay[2])
             * charging_current(MID_CODE, celsius, reference_vdda, 1.0)
             / charging_current(code_value, celsius, vdda, 1.0);
    endfunction

    // The C2 branch lags the emitters by R i2, which hands it less charge at each end of a
    // ramp than the swing asks for. That takes 2 R C2^2 / C_eff off every half period.
    function automatic real switch_shortening(input real celsius, input real vdda,
                                              input bit second_range);
        if (!second_range)
            return 0.0;
        return 4.0 * switch_resistance(celsius, vdda) * capacitance_2 * capacitance_2
             / timing_capacitance(1'b1);
    endfunction

    function automatic real frequency(input int code_value, input real celsius, input real vdda,
                                      input real spread, input bit range_select);
        real charging, voltage, effective, period;
        if (!loaded)
            load_plusarg();
        if (!loaded)
            $fatal(1, "derelax_model: no parameters loaded");
        if (code_value < 0 || code_value >= CODES)
            $fatal(1, "derelax_model: code %0d outside 0 to %0d", code_value, CODES - 1);
        if (!(spread > 0.0))
            $fatal(1, "derelax_model: spread must be positive, got %g", spread);

        // f = I_M / (4 C_eff V_sw), with the delay and the switch added to the period
        charging = charging_current(code_value, celsius, vdda, spread);
        voltage = swing(celsius, vdda, range_select);
        effective = timing_capacitance(range_select);
        period = 2.0 * effective * voltage / charging
               + 4.0 * switching_delay(code_value, celsius, vdda, range_select)
               - switch_shortening(celsius, vdda, range_select);
        if (!(charging > 0.0 && voltage > 0.0 && period > 0.0))
            $fatal(1, "derelax_model: no valid period in range %0d at code %0d, %g C, %g V (I0 %g A, swing %g V)",
                   range_select + 1, code_value, celsius, vdda, charging, voltage);
        return 1.0 / period;
    endfunction

    // Parse the parameter file

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_number(input string text);
        int position = 0;
        int digits = 0;
        int length = text.len();
        if (position < length && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < length && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < length && text[position] == ".") begin
            position++;
            while (position < length && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (position < length && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < length && (text[position] == "+" || text[position] == "-"))
                position++;
            digits = 0;
            while (position < length && is_digit(text[position])) begin
                position++;
                digits++;
            end
            if (digits == 0)
                return 0;
        end
        return position == length;
    endfunction

    function automatic bit is_space(input byte character);
        return character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic bit same(input real a, input real b);
        return magnitude(a - b) <= 1e-9 * (1.0 + magnitude(a));
    endfunction

    function void require_once(input string path, input string key, input int seen);
        if (seen != 1)
            $fatal(1, "derelax_model: %s: key %s found %0d times, needs 1", path, key, seen);
    endfunction

    // Read a parameter file
    // This function is static because Icarus 13 crashes on a queue in an automatic task.
    function void read_parameters(input string path);
        int    file;
        int    line_number;
        string line;
        string words[$];
        string key;
        string where;
        real   values[$];
        real   number;
        int    start;
        int    count;
        int    seen_corner, seen_reference, seen_capacitance, seen_temperatures, seen_current;
        int    seen_high, seen_low, seen_delay, seen_supplies, seen_current_supply;
        int    seen_high_supply, seen_low_supply;
        int    count_current_supply, count_high_supply, count_low_supply;
        int    seen_capacitance_2, seen_high_2, seen_low_2, seen_delay_2, seen_resistance_2;
        int    seen_delay_2_supply, seen_resistance_2_supply;
        int    count_delay_2_supply, count_resistance_2_supply;
        int    dac_temperature_lines, dac_supply_lines;
        real   dac_temperature_label[3];
        real   dac_supply_label[3];
        real   dac_temperature_rows[3][CODES];
        real   dac_supply_rows[3][CODES];
        bit    found;

        loaded = 1'b0;
        plusarg_done = 1'b1;
        seen_corner = 0;
        seen_reference = 0;
        seen_capacitance = 0;
        seen_temperatures = 0;
        seen_current = 0;
        seen_high = 0;
        seen_low = 0;
        seen_delay = 0;
        seen_supplies = 0;
        seen_current_supply = 0;
        seen_high_supply = 0;
        seen_low_supply = 0;
        seen_capacitance_2 = 0;
        seen_high_2 = 0;
        seen_low_2 = 0;
        seen_delay_2 = 0;
        seen_resistance_2 = 0;
        seen_delay_2_supply = 0;
        seen_resistance_2_supply = 0;
        dac_temperature_lines = 0;
        dac_supply_lines = 0;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "derelax_model: cannot open parameter file '%s'", path);

        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            where = $sformatf("%s line %0d", path, line_number);

            // Split the line into words, dropping the comment
            words.delete();
            start = -1;
            for (int position = 0; position <= line.len(); position++) begin
                if (position == line.len() || is_space(line[position]) || line[position] == "#") begin
                    if (start >= 0)
                        words.push_back(line.substr(start, position - 1));
                    start = -1;
                    if (position < line.len() && line[position] == "#")
                        break;
                end else if (start < 0) begin
                    start = position;
                end
            end
            if (words.size() == 0)
                continue;

            // Convert the values
            key = words[0];
            values.delete();
            if (key != "corner") begin
                for (int index = 1; index < words.size(); index++) begin
                    if (!is_number(words[index]))
                        $fatal(1, "derelax_model: %s: key %s has a value '%s' that is not a number",
                               where, key, words[index]);
                    void'($sscanf(words[index], "%f", number));
                    values.push_back(number);
                end
            end
            count = words.size() - 1;

            // Store the values under their key
            if (key == "corner") begin
                seen_corner++;
                if (count != 1)
                    $fatal(1, "derelax_model: %s: key corner needs 1 word, got %0d", where, count);
                corner = words[1];
                if (corner != "tt" && corner != "slow" && corner != "fast")
                    $fatal(1, "derelax_model: %s: key corner must be tt, slow or fast, got '%s'",
                           where, corner);
            end else if (key == "reference") begin
                seen_reference++;
                if (count != 2)
                    $fatal(1, "derelax_model: %s: key reference needs 2 values, got %0d", where, count);
                reference_celsius = values[0];
                reference_vdda = values[1];
            end else if (key == "capacitance" || key == "capacitance_2") begin
                if (count != 1)
                    $fatal(1, "derelax_model: %s: key %s needs 1 value, got %0d", where, key, count);
                if (key == "capacitance") begin
                    seen_capacitance++;
                    capacitance = values[0];
                end else begin
                    seen_capacitance_2++;
                    capacitance_2 = values[0];
                end
            end else if (key == "high_2" || key == "low_2" || key == "delay_2" || key == "resistance_2") begin
                if (count != 3)
                    $fatal(1, "derelax_model: %s: key %s needs 3 values, got %0d", where, key, count);
                if (key == "high_2") begin
                    seen_high_2++;
                    high_2 = '{values[0], values[1], values[2]};
                end else if (key == "low_2") begin
                    seen_low_2++;
                    low_2 = '{values[0], values[1], values[2]};
                end else if (key == "delay_2") begin
                    seen_delay_2++;
                    delay_2 = '{values[0], values[1], values[2]};
                end else begin
                    seen_resistance_2++;
                    resistance_2 = '{values[0], values[1], values[2]};
                end
            end else if (key == "delay_2_supply" || key == "resistance_2_supply") begin
                if (count != 2 && count != 3)
                    $fatal(1, "derelax_model: %s: key %s needs 2 or 3 values, got %0d", where, key, count);
                if (count == 2)
                    values.push_back(values[1]);
                if (key == "delay_2_supply") begin
                    seen_delay_2_supply++;
                    count_delay_2_supply = count;
                    delay_2_supply = '{values[0], values[1], values[2]};
                end else begin
                    seen_resistance_2_supply++;
                    count_resistance_2_supply = count;
                    resistance_2_supply = '{values[0], values[1], values[2]};
                end
            end else if (key == "temperatures" || key == "current" || key == "high" || key == "low"
                         || key == "delay") begin
                if (count != 3)
                    $fatal(1, "derelax_model: %s: key %s needs 3 values, got %0d", where, key, count);
                if (key == "temperatures") begin
                    seen_temperatures++;
                    temperatures = '{values[0], values[1], values[2]};
                end else if (key == "current") begin
                    seen_current++;
                    current = '{values[0], values[1], values[2]};
                end else if (key == "high") begin
                    seen_high++;
                    high = '{values[0], values[1], values[2]};
                end else if (key == "low") begin
                    seen_low++;
                    low = '{values[0], values[1], values[2]};
                end else begin
                    seen_delay++;
                    delay = '{values[0], values[1], values[2]};
                end
            end else if (key == "supplies" || key == "current_supply" || key == "high_supply"
                         || key == "low_supply") begin
                if (count != 2 && count != 3)
                    $fatal(1, "derelax_model: %s: key %s needs 2 or 3 values, got %0d", where, key, count);

                // Pad a two-point line so that the three-slot tables stay defined
                if (count == 2)
                    values.push_back(values[1]);
                if (key == "supplies") begin
                    seen_supplies++;
                    supply_count = count;
                    supplies = '{values[0], values[1], values[2]};
                end else if (key == "current_supply") begin
                    seen_current_supply++;
                    count_current_supply = count;
                    current_supply = '{values[0], values[1], values[2]};
                end else if (key == "high_supply") begin
                    seen_high_supply++;
                    count_high_supply = count;
                    high_supply = '{values[0], values[1], values[2]};
                end else begin
                    seen_low_supply++;
                    count_low_supply = count;
                    low_supply = '{values[0], values[1], values[2]};
                end
            end else if (key == "dac_T") begin
                if (count != 1 + CODES)
                    $fatal(1, "derelax_model: %s: key dac_T needs a temperature and %0d ratios, got %0d values",
                           where, CODES, count);
                if (dac_temperature_lines == 3)
                    $fatal(1, "derelax_model: %s: key dac_T given more than three times", where);
                dac_temperature_label[dac_temperature_lines] = values[0];
                for (int code_value = 0; code_value < CODES; code_value++)
                    dac_temperature_rows[dac_temperature_lines][code_value] = values[1 + code_value];
                dac_temperature_lines++;
            end else if (key == "dac_supply") begin
                if (count != 1 + CODES)
                    $fatal(1, "derelax_model: %s: key dac_supply needs a supply and %0d ratios, got %0d values",
                           where, CODES, count);
                if (dac_supply_lines == 3)
                    $fatal(1, "derelax_model: %s: key dac_supply given more than three times", where);
                dac_supply_label[dac_supply_lines] = values[0];
                for (int code_value = 0; code_value < CODES; code_value++)
                    dac_supply_rows[dac_supply_lines][code_value] = values[1 + code_value];
                dac_supply_lines++;
            end else begin
                $fatal(1, "derelax_model: %s: unknown key '%s'", where, key);
            end
        end
        $fclose(file);

        // Check that every key is present once
        require_once(path, "corner", seen_corner);
        require_once(path, "reference", seen_reference);
        require_once(path, "capacitance", seen_capacitance);
        require_once(path, "temperatures", seen_temperatures);
        require_once(path, "current", seen_current);
        require_once(path, "high", seen_high);
        require_once(path, "low", seen_low);
        require_once(path, "delay", seen_delay);
        require_once(path, "supplies", seen_supplies);
        require_once(path, "current_supply", seen_current_supply);
        require_once(path, "high_supply", seen_high_supply);
        require_once(path, "low_supply", seen_low_supply);
        require_once(path, "capacitance_2", seen_capacitance_2);
        require_once(path, "high_2", seen_high_2);
        require_once(path, "low_2", seen_low_2);
        require_once(path, "delay_2", seen_delay_2);
        require_once(path, "resistance_2", seen_resistance_2);
        require_once(path, "delay_2_supply", seen_delay_2_supply);
        require_once(path, "resistance_2_supply", seen_resistance_2_supply);
        if (dac_temperature_lines != 3)
            $fatal(1, "derelax_model: %s: key dac_T found on %0d lines, needs one a temperature (3)",
                   path, dac_temperature_lines);
        if (dac_supply_lines != supply_count)
            $fatal(1, "derelax_model: %s: key dac_supply found on %0d lines, needs one a supply (%0d)",
                   path, dac_supply_lines, supply_count);

        // Check the counts that depend on the supply points
        if (count_current_supply != supply_count)
            $fatal(1, "derelax_model: %s: key current_supply needs %0d values, got %0d", path,
                   supply_count, count_current_supply);
        if (count_high_supply != supply_count)
            $fatal(1, "derelax_model: %s: key high_supply needs %0d values, got %0d", path,
                   supply_count, count_high_supply);
        if (count_low_supply != supply_count)
            $fatal(1, "derelax_model: %s: key low_supply needs %0d values, got %0d", path,
                   supply_count, count_low_supply);
        if (count_delay_2_supply != supply_count)
            $fatal(1, "derelax_model: %s: key delay_2_supply needs %0d values, got %0d", path,
                   supply_count, count_delay_2_supply);
        if (count_resistance_2_supply != supply_count)
            $fatal(1, "derelax_model: %s: key resistance_2_supply needs %0d values, got %0d", path,
                   supply_count, count_resistance_2_supply);

        // Check the interpolation points
        if (!(temperatures[0] < temperatures[1] && temperatures[1] < temperatures[2]))
            $fatal(1, "derelax_model: %s: key temperatures must rise (%g %g %g)", path,
                   temperatures[0], temperatures[1], temperatures[2]);
        for (int index = 1; index < supply_count; index++)
            if (!(supplies[index - 1] < supplies[index]))
                $fatal(1, "derelax_model: %s: key supplies must rise", path);
        found = 1'b0;
        for (int index = 0; index < supply_count; index++)
            found |= same(supplies[index], reference_vdda);
        if (!found)
            $fatal(1, "derelax_model: %s: key supplies must include the reference supply %g V", path,
                   reference_vdda);
        found = 1'b0;
        for (int index = 0; index < 3; index++)
            found |= same(temperatures[index], reference_celsius);
        if (!found)
            $fatal(1, "derelax_model: %s: key temperatures must include the reference temperature %g C",
                   path, reference_celsius);

        // Check the physical values
        if (!(capacitance > 0.0))
            $fatal(1, "derelax_model: %s: key capacitance must be positive", path);
        if (!(capacitance_2 > 0.0))
            $fatal(1, "derelax_model: %s: key capacitance_2 must be positive", path);
        for (int index = 0; index < 3; index++) begin
            if (!(current[index] > 0.0))
                $fatal(1, "derelax_model: %s: key current must be positive", path);
            if (!(high[index] > low[index]))
                $fatal(1, "derelax_model: %s: keys high and low must give high above low at %g C", path,
                       temperatures[index]);
            if (!(delay[index] >= 0.0))
                $fatal(1, "derelax_model: %s: key delay must not be negative", path);
            if (!(high_2[index] > low_2[index]))
                $fatal(1, "derelax_model: %s: keys high_2 and low_2 must give high above low at %g C",
                       path, temperatures[index]);
            if (!(delay_2[index] >= 0.0))
                $fatal(1, "derelax_model: %s: key delay_2 must not be negative", path);
            if (!(resistance_2[index] >= 0.0))
                $fatal(1, "derelax_model: %s: key resistance_2 must not be negative", path);
        end
        for (int index = 0; index < supply_count; index++) begin
            if (!(current_supply[index] > 0.0))
                $fatal(1, "derelax_model: %s: key current_supply must be positive", path);
            if (!(high_supply[index] > low_supply[index]))
                $fatal(1, "derelax_model: %s: keys high_supply and low_supply must give high above low at %g V",
                       path, supplies[index]);

            // Both are divided by their value at the reference supply
            if (!(delay_2_supply[index] > 0.0))
                $fatal(1, "derelax_model: %s: key delay_2_supply must be positive", path);
            if (!(resistance_2_supply[index] > 0.0))
                $fatal(1, "derelax_model: %s: key resistance_2_supply must be positive", path);
        end

        // Order the DAC lines by temperature and by supply
        for (int index = 0; index < 3; index++) begin
            count = 0;
            for (int line_index = 0; line_index < 3; line_index++)
                if (same(dac_temperature_label[line_index], temperatures[index])) begin
                    count++;
                    for (int code_value = 0; code_value < CODES; code_value++)
                        dac_temperature[index][code_value] = dac_temperature_rows[line_index][code_value];
                end
            if (count != 1)
                $fatal(1, "derelax_model: %s: key dac_T found on %0d lines for %g C, needs 1", path,
                       count, temperatures[index]);
        end
        for (int index = 0; index < supply_count; index++) begin
            count = 0;
            for (int line_index = 0; line_index < supply_count; line_index++)
                if (same(dac_supply_label[line_index], supplies[index])) begin
                    count++;
                    for (int code_value = 0; code_value < CODES; code_value++)
                        dac_supply[index][code_value] = dac_supply_rows[line_index][code_value];
                end
            if (count != 1)
                $fatal(1, "derelax_model: %s: key dac_supply found on %0d lines for %g V, needs 1", path,
                       count, supplies[index]);
        end
        for (int index = 0; index < 3; index++) begin
            if (magnitude(dac_temperature[index][MID_CODE] - 1.0) > 1e-6)
                $fatal(1, "derelax_model: %s: key dac_T must give 1 at code %0d (%g at %g C)", path,
                       MID_CODE, dac_temperature[index][MID_CODE], temperatures[index]);
            if (index < supply_count && magnitude(dac_supply[index][MID_CODE] - 1.0) > 1e-6)
                $fatal(1, "derelax_model: %s: key dac_supply must give 1 at code %0d (%g at %g V)", path,
                       MID_CODE, dac_supply[index][MID_CODE], supplies[index]);
            for (int code_value = 0; code_value < CODES; code_value++) begin
                if (!(dac_temperature[index][code_value] > 0.0))
                    $fatal(1, "derelax_model: %s: key dac_T must be positive (%g C, code %0d)", path,
                           temperatures[index], code_value);
                if (index < supply_count && !(dac_supply[index][code_value] > 0.0))
                    $fatal(1, "derelax_model: %s: key dac_supply must be positive (%g V, code %0d)", path,
                           supplies[index], code_value);
            end
        end

        loaded = 1'b1;
        $display("derelax_model: loaded %s (corner %s, %0d supplies)", path, corner, supply_count);
    endfunction

    task load(input string path);
        read_parameters(path);
    endtask

    // Load the plusarg's file once
    // The first use of the model loads it, so that a call at time zero cannot run ahead of the
    // initial block. An explicit load cancels it.
    function void load_plusarg();
        string path;
        if (!plusarg_done) begin
            plusarg_done = 1'b1;
            if ($value$plusargs("model_params=%s", path))
                read_parameters(path);
        end
    endfunction

    initial load_plusarg();

    // Run the clock
    // Each half period takes the code, range and conditions at its start, so a new code or
    // range acts within half a period. The model holds no start-up transient, so the first
    // half period after en rises or the range changes already has its settled length. An
    // unknown code or range stops the clock at x until both are known again.
    logic phase = 1'b0;

    always begin : oscillator
        phase = 1'b0;
        wait (en === 1'b1);
        forever begin
            // Test each input alone, because Icarus 13 finds a concatenation unknown.
            if ($isunknown(code) || $isunknown(range_select)) begin
                phase = 1'bx;
                wait (!$isunknown(code) && !$isunknown(range_select));
                phase = 1'b0;
            end
            #(0.5e9 / frequency(int'(code), run_celsius, run_vdda, run_spread, range_select));
            phase = ~phase;
        end
    end

    always @(en)
        if (en !== 1'b1)
            disable oscillator;

    assign clk = (en === 1'b1) ? phase : (en === 1'b0) ? 1'b0 : 1'bx;

endmodule
