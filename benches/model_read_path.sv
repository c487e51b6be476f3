// Model bench top

`timescale 1ns / 1ps

module model_read_path;

    read_path_model model ();

    string params, trace;
    integer code;
    real phase_ns, worst_v, best_v, capture_v, worst_ns, best_ns;

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "model_read_path: no +params=FILE");
        if (!$value$plusargs("code=%d", code)) $fatal(1, "model_read_path: no +code=N");
        if (!$value$plusargs("phase=%f", phase_ns)) $fatal(1, "model_read_path: no +phase=NS");
        model.load(params);
        $display("model_read_path: %s, code %0d, clock edge %.3f ns after the aggressor's rising edge", params, code, phase_ns);

        // Read at sae, worst then best neighbours, and trace both reads when asked
        if (!$value$plusargs("trace=%s", trace)) trace = "";
        if (trace.len() > 0) model.trace(code, phase_ns, 1, {trace, "_worst.txt"}, worst_v);
        else model.read(code, phase_ns, 1, worst_v);
        $display("diff_worst_v = %.6e", worst_v);
        $display("eta_xt_worst = %.6e", model.eta_xt);
        $display("eta_gb = %.6e", model.eta_gb);
        $display("ground_low_v = %.6e", model.ground_low);
        $display("ground_high_v = %.6e", model.ground_high);
        if (trace.len() > 0) model.trace(code, phase_ns, 0, {trace, "_best.txt"}, best_v);
        else model.read(code, phase_ns, 0, best_v);
        $display("diff_best_v = %.6e", best_v);
        $display("eta_xt_best = %.6e", model.eta_xt);

        // Read up to the capture instant, where the sense amplifier's inputs hold what it decides on
        model.read_at_capture(code, phase_ns, 1, capture_v);
        $display("diff_capture_v = %.6e", capture_v);

        // Time to 100 mV from the wordline's 50% point
        model.time_to(0.1, phase_ns, 1, worst_ns);
        $display("t100_worst_ns = %.6e", worst_ns);
        model.time_to(0.1, phase_ns, 0, best_ns);
        $display("t100_best_ns = %.6e", best_ns);
        $finish;
    end

endmodule
