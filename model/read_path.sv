// Read-path model of seisense

`timescale 1ns / 1ps

module read_path_model;

    localparam integer MAX_LEVELS = 32;
    localparam integer MAX_POINTS = 4096;
    localparam integer CODES = 8;

    // Settle the return in 10 ps steps, then integrate the access in 0.5 ps steps from the first wordline point.
    // The storage node is stepped by its exact exponential, since its time constant is only a few ps.
    localparam real STEP = 0.5e-12;
    localparam real SETTLE_STEP = 10.0e-12;
    localparam real TRACE_STEP = 2.0e-12;

    // Corner and return, in SI units
    real vdd;
    integer cells;
    real inductance_0, capacitance_0, resistance_0;
    real aggressor_amps, aggressor_edge, aggressor_width, aggressor_period;

    // Capacitances of one column and of the storage node
    real c_bl, c_bl_isolated, c_ib, c_ib_isolated, c_storage;

    // Coupling of the high line to the other columns' falling lines, best (0) and worst (1) pattern
    real c_fall [0:1];
    real c_fall_isolated [0:1];

    // Current coefficients at each wordline level
    integer levels;
    real level_wordline [0:MAX_LEVELS-1];
    real level_a0 [0:MAX_LEVELS-1];
    real level_a1 [0:MAX_LEVELS-1];
    real level_a2 [0:MAX_LEVELS-1];
    real level_b1 [0:MAX_LEVELS-1];

    // Isolation, capture by the isolated inputs and sense enable of each code, after the clock edge
    real iso_time [0:CODES-1];
    real capture_time [0:CODES-1];
    real sae_time [0:CODES-1];

    // Wordline of the selected row, from the clock edge
    integer points;
    real wordline_time [0:MAX_POINTS-1];
    real wordline_volts [0:MAX_POINTS-1];

    // Figures of the last read
    real eta_xt, eta_gb, wordline_half, ground_low, ground_high;
    integer loaded = 0;

    task automatic load(input string path);
        integer file, count, code;
        string line, key;
        real first, second, third, fourth, fifth;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "read_path_model: cannot open %s", path);
        levels = 0;
        points = 0;
        for (code = 0; code < CODES; code = code + 1) begin
            iso_time[code] = -1.0;
            capture_time[code] = -1.0;
            sae_time[code] = -1.0;
        end
        c_bl = 0.0;
        c_bl_isolated = 0.0;
        c_ib = -1.0;
        c_ib_isolated = -1.0;
        c_fall[0] = -1.0;
        c_fall[1] = -1.0;
        c_fall_isolated[0] = -1.0;
        c_fall_isolated[1] = -1.0;
        c_storage = 0.0;
        cells = 0;

        // Read one keyword and its values a line
        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            key = "";
            if (count > 0) count = $sscanf(line, "%s %f %f %f %f %f", key, first, second, third, fourth, fifth);
            if (count <= 0 || key.len() == 0 || key.substr(0, 0) == "#") continue;
            if (key == "vdd") vdd = first;
            else if (key == "cells") cells = $rtoi(first);
            else if (key == "inductance") inductance_0 = first;
            else if (key == "capacitance") capacitance_0 = first;
            else if (key == "resistance") resistance_0 = first;
            else if (key == "aggressor") begin
                if (count != 5) $fatal(1, "read_path_model: %s: the aggressor needs four numbers: %s", path, line);
                aggressor_amps = first;
                aggressor_edge = second;
                aggressor_width = third;
                aggressor_period = fourth;
            end
            else if (key == "c_bl") c_bl = first;
            else if (key == "c_bl_isolated") c_bl_isolated = first;
            else if (key == "c_ib") c_ib = first;
            else if (key == "c_ib_isolated") c_ib_isolated = first;
            else if (key == "c_fall" || key == "c_fall_isolated") begin
                if (count != 3) $fatal(1, "read_path_model: %s: %s needs the worst and the best coupling: %s", path, key, line);
                if (key == "c_fall") begin
                    c_fall[1] = first;
                    c_fall[0] = second;
                end else begin
                    c_fall_isolated[1] = first;
                    c_fall_isolated[0] = second;
                end
            end
            else if (key == "c_storage") c_storage = first;
            else if (key == "level") begin
                if (count != 6) $fatal(1, "read_path_model: %s: a level needs five numbers: %s", path, line);
                if (levels == MAX_LEVELS) $fatal(1, "read_path_model: %s: more than %0d levels", path, MAX_LEVELS);
                level_wordline[levels] = first;
                level_a0[levels] = second;
                level_a1[levels] = third;
                level_a2[levels] = fourth;
                level_b1[levels] = fifth;
                levels = levels + 1;
            end
            else if (key == "timing") begin
                if (count != 5 || first < 0 || first >= CODES) $fatal(1, "read_path_model: %s: bad timing line: %s", path, line);
                iso_time[$rtoi(first)] = second;
                capture_time[$rtoi(first)] = third;
                sae_time[$rtoi(first)] = fourth;
            end
            else if (key == "wordline") begin
                if (count != 3) $fatal(1, "read_path_model: %s: bad wordline point: %s", path, line);
                if (points == MAX_POINTS) $fatal(1, "read_path_model: %s: more than %0d wordline points", path, MAX_POINTS);
                wordline_time[points] = first;
                wordline_volts[points] = second;
                points = points + 1;
            end
            else if (key != "corner") $fatal(1, "read_path_model: %s: unknown keyword %s", path, key);
        end
        $fclose(file);

        // Refuse a file that leaves anything out
        if (cells < 1 || c_bl <= 0 || c_bl_isolated <= 0 || c_ib < 0 || c_ib_isolated < 0 || c_storage <= 0
                || c_fall[0] < 0 || c_fall[1] < 0 || c_fall_isolated[0] < 0 || c_fall_isolated[1] < 0
                || inductance_0 <= 0 || capacitance_0 <= 0 || aggressor_period <= 0)
            $fatal(1, "read_path_model: %s lacks the return or the capacitances", path);
        if (levels < 2 || points < 2) $fatal(1, "read_path_model: %s has %0d levels and %0d wordline points", path, levels, points);
        for (code = 0; code < CODES; code = code + 1)
            if (sae_time[code] <= 0 || iso_time[code] <= 0 || capture_time[code] < 0) $fatal(1, "read_path_model: %s has no timing of code %0d", path, code);
        half_wordline();
        loaded = 1;
    endtask

    // Take the wordline's 50% point, from which t of the analysis is counted
    task automatic half_wordline;
        integer index;
        wordline_half = -1.0;
        for (index = 1; index < points && wordline_half < 0; index = index + 1)
            if (wordline_volts[index] >= 0.5 * vdd && wordline_volts[index - 1] < 0.5 * vdd)
                wordline_half = wordline_time[index - 1] + (0.5 * vdd - wordline_volts[index - 1])
                    * (wordline_time[index] - wordline_time[index - 1]) / (wordline_volts[index] - wordline_volts[index - 1]);
        if (wordline_half < 0) $fatal(1, "read_path_model: the wordline never reaches half of vdd");
    endtask

    // Interpolate the wordline, searching on from the point that the last call found
    integer wordline_cursor;

    function automatic real wordline_at(input real time_s);
        if (time_s <= wordline_time[0]) return wordline_volts[0];
        if (time_s >= wordline_time[points - 1]) return wordline_volts[points - 1];
        if (wordline_time[wordline_cursor] > time_s) wordline_cursor = 0;
        while (wordline_time[wordline_cursor + 1] < time_s) wordline_cursor = wordline_cursor + 1;
        return wordline_volts[wordline_cursor] + (wordline_volts[wordline_cursor + 1] - wordline_volts[wordline_cursor])
            * (time_s - wordline_time[wordline_cursor]) / (wordline_time[wordline_cursor + 1] - wordline_time[wordline_cursor]);
    endfunction

    // Trapezoidal pulse whose rising edge starts phase before the clock edge
    function automatic real aggressor_at(input real time_s, input real phase);
        real into;
        into = time_s + phase;
        into = into - aggressor_period * $floor(into / aggressor_period);
        if (into < aggressor_edge) return aggressor_amps * into / aggressor_edge;
        if (into < aggressor_edge + aggressor_width) return aggressor_amps;
        if (into < 2.0 * aggressor_edge + aggressor_width)
            return aggressor_amps * (1.0 - (into - aggressor_edge - aggressor_width) / aggressor_edge);
        return 0.0;
    endfunction

    // Interpolate the fit between levels; below the lowest the access device is off
    task automatic coefficients(input real wordline, output real a0, output real a1, output real a2, output real b1);
        integer index;
        real share;
        b1 = level_b1[0];
        a0 = 0.0;
        a1 = 0.0;
        a2 = 0.0;
        if (wordline >= level_wordline[levels - 1]) begin
            a0 = level_a0[levels - 1];
            a1 = level_a1[levels - 1];
            a2 = level_a2[levels - 1];
            b1 = level_b1[levels - 1];
        end else if (wordline >= level_wordline[0]) begin
            index = 1;
            while (wordline > level_wordline[index]) index = index + 1;
            share = (wordline - level_wordline[index - 1]) / (level_wordline[index] - level_wordline[index - 1]);
            a0 = level_a0[index - 1] + share * (level_a0[index] - level_a0[index - 1]);
            a1 = level_a1[index - 1] + share * (level_a1[index] - level_a1[index - 1]);
            a2 = level_a2[index - 1] + share * (level_a2[index] - level_a2[index - 1]);
            b1 = level_b1[index - 1] + share * (level_b1[index] - level_b1[index - 1]);
        end
    endtask

    // Ground-bounce degradation factor of the analysis, t counted from the wordline's 50% point
    function automatic real ground_bounce_factor(input real time_s);
        real a0, a1, a2, b1, k1, k2, inductance, capacitance, lambda, omega, since;
        a0 = level_a0[levels - 1];
        a1 = level_a1[levels - 1];
        a2 = level_a2[levels - 1];
        b1 = level_b1[levels - 1];
        inductance = cells * inductance_0;
        capacitance = capacitance_0 / cells;
        k1 = a0 * b1 / (a1 + b1);
        k2 = a0 * (a1 - a2) * b1 * b1 / ((a1 + b1) * (a1 + b1));
        lambda = (a1 - a2) * b1 / (2.0 * (a1 + b1)) / capacitance;
        omega = 1.0 / $sqrt(inductance * capacitance);
        since = time_s - wordline_half;
        if (since <= 0 || k1 <= 0) return 0.0;
        return k2 / (k1 * since) * inductance * (1.0 - $exp(-lambda * since) * $cos(omega * since));
    endfunction

    // Integrate one access from a whole aggressor period before the clock edge until stop, or until the
    // differential reaches threshold when threshold is positive. Times are in seconds from the clock edge.
    integer trace_file = 0;

    task automatic integrate(input real phase, input integer worst, input real iso, input real stop, input real threshold,
                             output real difference, output real crossed);
        real c_xt, c_line, inductance, capacitance, resistance, time_s, fine_from, next_trace;
        real bit_line, bit_line_bar, storage, ground, current_l, wordline;
        real a0, a1, a2, b1, access, drive, determinant, rate, settled;
        real slope_bl, slope_blb, slope_ground, step;

        if (!loaded) $fatal(1, "read_path_model: read before load");

        // Scale the return for one cell of the row
        inductance = cells * inductance_0;
        capacitance = capacitance_0 / cells;
        resistance = cells * resistance_0;

        // Start from the precharged lines and the return at rest
        time_s = -aggressor_period;
        fine_from = wordline_time[0] < 0.0 ? wordline_time[0] : 0.0;
        next_trace = fine_from;
        current_l = aggressor_at(time_s, phase) / cells;
        ground = resistance * current_l;
        storage = ground;
        bit_line = vdd;
        bit_line_bar = vdd;
        ground_low = 1.0e9;
        ground_high = -1.0e9;
        crossed = -1.0;
        wordline_cursor = 0;

        while (time_s < stop && crossed < 0) begin
            step = time_s < fine_from ? SETTLE_STEP : STEP;
            // Take the wordline at the middle of the step, so that its edge is not late by a whole step
            wordline = wordline_at(time_s + 0.5 * step);
            coefficients(wordline, a0, a1, a2, b1);

            // Linear currents, equations (8) and (9)
            access = a0 - a1 * storage + a2 * ground;
            drive = b1 * (storage - ground);

            // Bit lines, equations (1) and (2)
            // Switch to the isolated capacitances when iso rises, because the sense amplifier's inputs
            // then leave the lines and they fall faster until sae.
            if (time_s < iso) begin
                c_line = c_bl;
                c_xt = c_ib + c_fall[worst];
            end else begin
                c_line = c_bl_isolated;
                c_xt = c_ib_isolated + c_fall_isolated[worst];
            end
            determinant = (c_line + c_xt) * (c_line + c_xt) - c_xt * c_xt;
            slope_blb = -access * (c_line + c_xt) / determinant;
            slope_bl = -access * c_xt / determinant;

            // Node G, equation (4) with the series resistance and the aggressor
            slope_ground = (drive + aggressor_at(time_s, phase) / cells - current_l) / capacitance;

            // Storage node, equation (3), relaxing towards its level for the present G
            rate = (a1 + b1) / c_storage;
            settled = (a0 + (a2 + b1) * ground) / (a1 + b1);
            storage = settled + (storage - settled) * $exp(-rate * step);

            bit_line = bit_line + step * slope_bl;
            bit_line_bar = bit_line_bar + step * slope_blb;
            ground = ground + step * slope_ground;

            // Update the inductor from the new ground, which keeps the ring's energy
            current_l = current_l + step * (ground - resistance * current_l) / inductance;
            time_s = time_s + step;

            if (time_s >= 0 && ground < ground_low) ground_low = ground;
            if (time_s >= 0 && ground > ground_high) ground_high = ground;
            // Place the crossing inside the step, so that the time does not jump by whole steps
            if (threshold > 0 && bit_line - bit_line_bar >= threshold)
                crossed = time_s - step * (bit_line - bit_line_bar - threshold) / (step * (slope_bl - slope_blb));
            if (trace_file != 0 && time_s >= next_trace) begin
                $fdisplay(trace_file, "%.6e %.6e %.6e %.6e %.6e", time_s * 1e9, bit_line - bit_line_bar,
                          ground_bounce_factor(time_s), ground, wordline);
                next_trace = next_trace + TRACE_STEP;
            end
        end

        difference = bit_line - bit_line_bar;
        eta_xt = 2.0 * (c_ib + c_fall[worst]) / c_bl;
        eta_gb = ground_bounce_factor(time_s);
    endtask

    // Bit-line differential at the sense enable of a code, stored 1, best or worst neighbours
    task automatic read(input integer code, input real phase_ns, input integer worst, output real diff_v);
        real crossed;
        if (code < 0 || code >= CODES) $fatal(1, "read_path_model: code %0d", code);
        integrate(phase_ns * 1e-9, worst, iso_time[code], sae_time[code], 0.0, diff_v, crossed);
    endtask

    // Bit-line differential at the capture instant of a code, when the sense amplifier's isolated inputs stop
    // following the lines, stored 1, best or worst neighbours. The amplifier decides on what its inputs hold
    // then, and not on the lines at sae, which go on splitting after the isolation.
    task automatic read_at_capture(input integer code, input real phase_ns, input integer worst, output real diff_v);
        real crossed;
        if (code < 0 || code >= CODES) $fatal(1, "read_path_model: code %0d", code);
        integrate(phase_ns * 1e-9, worst, iso_time[code], capture_time[code], 0.0, diff_v, crossed);
    endtask

    // Read as above, and write time (ns), differential (V), eta_gb, node G (V) and wordline (V) to a file
    task automatic trace(input integer code, input real phase_ns, input integer worst, input string path,
                         output real diff_v);
        trace_file = $fopen(path, "w");
        if (trace_file == 0) $fatal(1, "read_path_model: cannot write %s", path);
        $fdisplay(trace_file, "# time_ns diff_v eta_gb ground_v wordline_v");
        read(code, phase_ns, worst, diff_v);
        $fclose(trace_file);
        trace_file = 0;
    endtask

    // Time from the wordline's 50% point to a differential of threshold_v, with the sense amplifier attached
    task automatic time_to(input real threshold_v, input real phase_ns, input integer worst, output real time_ns);
        real difference, crossed;
        integrate(phase_ns * 1e-9, worst, 1.0, 1.0e-8, threshold_v, difference, crossed);
        if (crossed < 0) $fatal(1, "read_path_model: the differential never reaches %g V", threshold_v);
        time_ns = (crossed - wordline_half) * 1e9;
    endtask

endmodule
