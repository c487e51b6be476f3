// Stand-in for the read-path model

// This module only holds the place of read_path_model for the logic bench until the fitted model
// lands. Its parameters are estimates from the architecture's budgets, not fits to any simulation.
`timescale 1ns/1ps

module read_path_model;

    localparam real STEP_NS = 0.001;
    localparam real AGGRESSOR_NS = 20.5;
    localparam int  WAVE_POINTS = 20500;
    localparam int  SETTLE_PERIODS = 3;

    // Shared return
    localparam real RETURN_L = 3.0e-9;
    localparam real RETURN_R = 1.73;
    localparam real RETURN_C = 10.0e-12;
    localparam real AGGRESSOR_A = 0.020;
    localparam real AGGRESSOR_EDGE_NS = 1.0;

    real vdd;
    real wordline_ns;
    real wordline_rise_ns;
    real access_threshold;
    real sae_code0_ns;
    real sae_step_ns;
    real read_current_a;
    real bitline_f;
    real bounce_loss_per_v;
    real eta_worst;
    real eta_best;
    real ground_v [0:WAVE_POINTS-1];
    logic loaded = 1'b0;

    function automatic real aggressor_current(input real time_ns);
        real local_ns;

        local_ns = time_ns - AGGRESSOR_NS * $floor(time_ns / AGGRESSOR_NS);
        if (local_ns < AGGRESSOR_EDGE_NS)
            return AGGRESSOR_A * local_ns / AGGRESSOR_EDGE_NS;
        if (local_ns < AGGRESSOR_NS / 2)
            return AGGRESSOR_A;
        if (local_ns < AGGRESSOR_NS / 2 + AGGRESSOR_EDGE_NS)
            return AGGRESSOR_A * (1.0 - (local_ns - AGGRESSOR_NS / 2) / AGGRESSOR_EDGE_NS);
        return 0.0;
    endfunction

    // Integrate node G over whole aggressor periods and keep the last one
    task automatic settle_return();
        real v_node;
        real i_inductor;
        real dt;
        int  point;

        dt = STEP_NS * 1.0e-9;
        v_node = 0.0;
        i_inductor = 0.0;
        for (int period = 0; period < SETTLE_PERIODS; period++) begin
            for (point = 0; point < WAVE_POINTS; point++) begin
                if (period == SETTLE_PERIODS - 1)
                    ground_v[point] = v_node;
                i_inductor = i_inductor + dt * (v_node - RETURN_R * i_inductor) / RETURN_L;
                v_node = v_node + dt * (aggressor_current(point * STEP_NS) - i_inductor) / RETURN_C;
            end
        end
    endtask

    task load(input string path);
        int    file;
        int    count;
        string key;
        real   value;
        int    seen;

        file = $fopen(path, "r");
        if (file == 0) begin
            $display("read_path_model: cannot open %s", path);
            $fatal(1);
        end

        seen = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", key, value);
            if (count != 2) begin
                if (!$feof(file)) begin
                    $display("read_path_model: unreadable line in %s", path);
                    $fatal(1);
                end
                break;
            end
            seen++;

            // Icarus compares strings in a case statement wrongly, so an if chain is used
            if (key == "vdd")
                vdd = value;
            else if (key == "wordline_ns")
                wordline_ns = value;
            else if (key == "wordline_rise_ns")
                wordline_rise_ns = value;
            else if (key == "access_threshold")
                access_threshold = value;
            else if (key == "sae_code0_ns")
                sae_code0_ns = value;
            else if (key == "sae_step_ns")
                sae_step_ns = value;
            else if (key == "read_current_ua")
                read_current_a = value * 1.0e-6;
            else if (key == "bitline_ff")
                bitline_f = value * 1.0e-15;
            else if (key == "bounce_loss_per_v")
                bounce_loss_per_v = value;
            else if (key == "eta_worst")
                eta_worst = value;
            else if (key == "eta_best")
                eta_best = value;
            else begin
                $display("read_path_model: unknown parameter %s in %s", key, path);
                $fatal(1);
            end
        end
        $fclose(file);
        if (seen != 11) begin
            $display("read_path_model: %0d of 11 parameters in %s", seen, path);
            $fatal(1);
        end

        settle_return();
        loaded = 1'b1;
        $display("read_path_model: stand-in loaded %s", path);
    endtask

    // Discharge the low bit line from the clock edge to the sense enable of this code
    // The phase is the time of the access clock edge after the aggressor's rising edge.
    task read(input integer code, input real phase_ns, input integer worst, output real diff_v);
        real sae_ns;
        real time_ns;
        real wordline;
        real drive;
        real ground;
        real fall_v;
        int  point;

        if (!loaded) begin
            $display("read_path_model: read before load");
            $fatal(1);
        end

        sae_ns = sae_code0_ns + code * sae_step_ns;
        fall_v = 0.0;
        for (time_ns = 0.0; time_ns < sae_ns; time_ns += STEP_NS) begin
            wordline = (time_ns - wordline_ns) / wordline_rise_ns + 0.5;
            if (wordline > 1.0)
                wordline = 1.0;
            if (wordline > access_threshold) begin
                point = $rtoi((phase_ns + time_ns) / STEP_NS) % WAVE_POINTS;
                ground = ground_v[point];
                drive = (wordline - access_threshold) / (1.0 - access_threshold);
                fall_v += read_current_a * drive * (1.0 - bounce_loss_per_v * ground) * STEP_NS * 1.0e-9 / bitline_f;
            end
        end

        if (fall_v > vdd / 2)
            fall_v = vdd / 2;
        diff_v = fall_v / (1.0 + (worst != 0 ? eta_worst : eta_best));
    endtask

endmodule
