// Macro bench host and controller

// A 100 ps tick hides the few-ps time reversals of a rejected analog step from the Icarus shim,
// which otherwise reports each one as an error. Unit and precision must be equal for the shim.
`timescale 100ps/100ps

module macro_cosim (
    input  logic [16:0] from_spice,
    output logic [30:0] to_spice
);

    localparam int WALK_READS = 42;
    localparam int SWEEP_CODES = 8;

    logic        clk;
    logic [15:0] mem_dout;
    logic        rst_n;

    logic        host_ce;
    logic        host_we;
    logic [3:0]  host_addr;
    logic [15:0] host_din;
    logic [15:0] host_dout;
    logic        host_valid;
    logic        ready;
    logic        override_en;
    logic [2:0]  override_code;
    logic        cal_done;
    logic        cal_fail;
    logic [2:0]  cal_code;

    logic        mem_ce;
    logic        mem_we;
    logic [3:0]  mem_addr;
    logic [15:0] mem_din;
    logic [2:0]  mem_code;

    // Marks for the waveform measurements, launched with the access they tag
    logic        next_score;
    logic        next_ones;
    logic        next_idd;
    logic        mark_score;
    logic        mark_ones;
    logic        mark_idd;
    logic        finished;

    assign clk      = from_spice[16];
    assign mem_dout = from_spice[15:0];
    assign to_spice = {mem_ce, mem_we, mem_addr, mem_din, mem_code,
                       mark_score, mark_ones, mark_idd, cal_done, cal_fail, finished};

    seisense_ctrl controller (
        .clk              (clk),
        .rst_n            (rst_n),
        .host_ce          (host_ce),
        .host_we          (host_we),
        .host_addr        (host_addr),
        .host_din         (host_din),
        .host_dout        (host_dout),
        .host_valid       (host_valid),
        .ready            (ready),
        .code_override_en (override_en),
        .code_override    (override_code),
        .cal_done         (cal_done),
        .cal_fail         (cal_fail),
        .cal_code         (cal_code),
        .mem_ce           (mem_ce),
        .mem_we           (mem_we),
        .mem_addr         (mem_addr),
        .mem_din          (mem_din),
        .mem_code         (mem_code),
        .mem_dout         (mem_dout)
    );

    always_ff @(negedge clk) begin
        mark_score <= next_score;
        mark_ones  <= next_ones;
        mark_idd   <= next_idd;
    end

    // Expected read data, in issue order
    logic [15:0] expect_data  [0:255];
    logic        expect_sweep [0:255];
    logic [2:0]  expect_code  [0:255];
    int          issued;
    int          checked;
    int          errors;
    int          sweep_bad [0:SWEEP_CODES-1];
    int          cycle;
    int          release_cycle;
    int          cal_cycles;

    initial begin
        issued  = 0;
        checked = 0;
        errors  = 0;
        cycle   = 0;
        for (int code = 0; code < SWEEP_CODES; code++)
            sweep_bad[code] = 0;
    end

    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (host_valid) begin
            int bad;
            bad = 0;
            for (int bit_index = 0; bit_index < 16; bit_index++)
                if (host_dout[bit_index] !== expect_data[checked][bit_index])
                    bad++;
            if (expect_sweep[checked])
                sweep_bad[expect_code[checked]] += bad;
            else
                errors += bad;
            if (bad != 0)
                $display("macro_host: read %0d (word data %h) returned %b%s", checked, expect_data[checked], host_dout,
                         expect_sweep[checked] ? " in the sweep" : "");
            checked <= checked + 1;
        end
    end

    // Issue one access after this edge
    task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data,
                          input logic score, input logic idd, input logic sweep, input logic [2:0] code);
        host_ce       <= 1'b1;
        host_we       <= write;
        host_addr     <= address;
        host_din      <= data;
        override_en   <= sweep;
        override_code <= code;
        next_score    <= score && !write;
        next_ones     <= !write && data == 16'hffff;
        next_idd      <= idd;
        if (!write) begin
            expect_data[issued]  = data;
            expect_sweep[issued] = sweep;
            expect_code[issued]  = code;
            issued = issued + 1;
        end
        @(posedge clk);
    endtask

    task automatic idle(input int cycles);
        host_ce     <= 1'b0;
        host_we     <= 1'b0;
        override_en <= 1'b0;
        next_score  <= 1'b0;
        next_ones   <= 1'b0;
        next_idd    <= 1'b0;
        repeat (cycles) @(posedge clk);
    endtask

    function automatic logic [15:0] pattern(input int word);
        return word % 2 ? 16'h0000 : 16'hffff;
    endfunction

    function automatic logic [15:0] checkerboard(input int word);
        return word % 2 ? 16'h5555 : 16'haaaa;
    endfunction

    initial begin
        int first_pass;
        int sweep_first;
        int sweep_code;
        int code_error;

        rst_n    = 1'b0;
        finished = 1'b0;
        host_ce  = 1'b0;
        host_we  = 1'b0;
        host_addr = 4'd0;
        host_din  = 16'h0000;
        override_en   = 1'b0;
        override_code = 3'd0;
        next_score = 1'b0;
        next_ones  = 1'b0;
        next_idd   = 1'b0;
        mark_score = 1'b0;
        mark_ones  = 1'b0;
        mark_idd   = 1'b0;

        // Release reset between edges
        repeat (2) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        release_cycle = cycle;
        $display("macro_host: reset released at cycle %0d", release_cycle);

        // Wait for calibration
        while (!cal_done && cycle - release_cycle < 64) begin
            @(posedge clk);
            #1;
        end
        cal_cycles = cal_done ? cycle - release_cycle : 999;
        $display("macro_host: calibration done=%0b fail=%0b code=%0d after %0d cycles", cal_done, cal_fail, cal_code,
                 cal_cycles);
        first_pass = cal_fail ? 8 : cal_code - 2;

        // Read back the calibration pattern, back to back
        for (int word = 0; word < 16; word++)
            access(1'b0, word, pattern(word), 1'b1, 1'b1, 1'b0, 3'd0);

        // Write and read a checkerboard
        for (int word = 0; word < 16; word++)
            access(1'b1, word, checkerboard(word), 1'b0, 1'b0, 1'b0, 3'd0);
        for (int word = 0; word < 16; word++)
            access(1'b0, word, checkerboard(word), 1'b1, 1'b0, 1'b0, 3'd0);

        // Rewrite the far words, then walk the aggressor edges across their reads
        access(1'b1, 4'd14, 16'hffff, 1'b0, 1'b0, 1'b0, 3'd0);
        access(1'b1, 4'd15, 16'h0000, 1'b0, 1'b0, 1'b0, 3'd0);
        for (int read = 0; read < WALK_READS; read++)
            access(1'b0, 4'd14 + read % 2, pattern(14 + read % 2), 1'b1, 1'b0, 1'b0, 3'd0);

        // Sweep every code on the far words
        for (int code = 0; code < SWEEP_CODES; code++) begin
            access(1'b0, 4'd14, 16'hffff, 1'b0, 1'b0, 1'b1, code);
            access(1'b0, 4'd15, 16'h0000, 1'b0, 1'b0, 1'b1, code);
        end
        idle(3);

        // Apply the calibration rule to the sweep
        sweep_first = 8;
        for (int code = SWEEP_CODES - 1; code >= 0; code--)
            if (sweep_bad[code] == 0)
                sweep_first = code;
        sweep_code = sweep_first > 5 ? 7 : sweep_first + 2;
        code_error = sweep_first > 5 ? 8 : (cal_code > sweep_code ? cal_code - sweep_code : sweep_code - cal_code);
        for (int code = 0; code < SWEEP_CODES; code++)
            $display("macro_host: sweep code %0d failing bits %0d", code, sweep_bad[code]);
        if (checked != issued) begin
            $display("macro_host: %0d reads issued but %0d returned", issued, checked);
            errors += 16 * (issued - checked);
        end
        if (!cal_done || cal_fail)
            errors += 1;

        $display("errors = %0d", errors);
        $display("cal_cycles = %0d", cal_cycles);
        $display("cal_code = %0d", cal_code);
        $display("first_pass_code = %0d", first_pass);
        $display("sweep_first_code = %0d", sweep_first);
        $display("code_error = %0d", code_error);
        $display("code0_fail_bits = %0d", sweep_bad[0]);
        finished = 1'b1;
    end

endmodule
