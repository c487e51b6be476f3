// Read-path model probe for the unit tests

`timescale 1ns / 1ps

module read_path_probe;

    read_path_model model ();

    string params, trace;
    integer code, worst, ramp;
    real phase_ns, diff_v, capture_v, time_ns;

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "read_path_probe: no +params=FILE");
        if (!$value$plusargs("code=%d", code)) code = 0;
        if (!$value$plusargs("worst=%d", worst)) worst = 1;
        if (!$value$plusargs("phase=%f", phase_ns)) phase_ns = 0.0;
        if (!$value$plusargs("ramp=%d", ramp)) ramp = 1;
        model.load(params);

        // Read or trace, then time the differential to 100 mV
        if (!$value$plusargs("trace=%s", trace)) trace = "";
        if (trace.len() > 0) model.trace(code, phase_ns, worst, trace, diff_v);
        else model.read(code, phase_ns, worst, diff_v);
        $display("diff_v = %.9e", diff_v);
        $display("eta_xt = %.9e", model.eta_xt);
        $display("eta_gb = %.9e", model.eta_gb);
        $display("ground_low_v = %.9e", model.ground_low);
        $display("ground_high_v = %.9e", model.ground_high);

        // Read again up to the capture instant, after the figures above, which each read overwrites
        model.read_at_capture(code, phase_ns, worst, capture_v);
        $display("diff_capture_v = %.9e", capture_v);
        if (ramp) begin
            model.time_to(0.1, phase_ns, worst, time_ns);
            $display("t100_ns = %.9e", time_ns);
        end
        $finish;
    end

endmodule
