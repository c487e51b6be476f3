// Macro bench host and controller

// A 100 ps tick hides the few-ps time reversals of a rejected analog step from the Icarus shim,
// which otherwise reports each one as an error. Unit and precision must be equal for the shim.
`timescale 100ps/100ps

module macro_cosim #(
    parameter int WORDS = 16,
    localparam int ADDR_BITS = $clog2(WORDS),
    localparam int FILL_BITS = WORDS > 16 ? 1 : 0
) (
    input  logic [16:0]                      from_spice,
    output logic [1+FILL_BITS+ADDR_BITS:0]   to_spice_access,
    output logic [24:0]                      to_spice
);

    // The 16-word macro reads every word back, the 64-word variant the far words of each block of 16 rows,
    // which its calibration writes four at a time with fill
    localparam int FAR = WORDS - 2;
    localparam int READBACK_READS = WORDS == 16 ? 16 : 8;
    localparam int CHECKER_FIRST = WORDS == 16 ? 0 : FAR;
    localparam int WALK_READS = 42;
    localparam int WALKED_READS = WORDS == 16 ? WALK_READS : 0;
    localparam int SWEEP_CODES = 8;
    localparam int IDD_READS = 2;

    // Clock halves in ticks of 100 ps
    // Outside the 50 MHz window the high half follows the access that the controller launched: the
    // wordline fell at most 2.0 ns after the rising edge on a read and 3.9 ns after it on a write, both
    // at ss, in the CI run of commit 52852f4. The low half holds the precharge, done within 2 ns at ss.
    localparam int CLOCK_START = 30;
    localparam int BY_ACCESS = 0;
    localparam int READ_HIGH = 30;
    localparam int WRITE_HIGH = 45;
    localparam int FAST_LOW = 20;
    localparam int RATED_HIGH = 100;
    localparam int RATED_LOW = 100;

    // Must match the aggressor pulse of the deck
    localparam int AGGRESSOR_PERIOD = 205;

    logic        clk;
    logic [15:0] mem_dout;
    logic        rst_n;

    logic        host_ce;
    logic        host_we;
    logic [ADDR_BITS-1:0] host_addr;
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
    logic [ADDR_BITS-1:0] mem_addr;
    logic        mem_fill;
    logic [15:0] mem_din;
    logic [2:0]  mem_code;

    logic        clock;
    int          clock_high;
    int          clock_low;
    real         clock_rise;

    // Marks for the waveform measurements, launched with the access they tag
    logic        next_score;
    logic        next_idd;
    logic        mark_score;
    logic        mark_idd;
    logic        finished;

    assign clk      = from_spice[16];
    assign mem_dout = from_spice[15:0];

    // Split the outputs into two ports, since the Icarus shim of d_cosim carries at most 32 bits a port.
    // The deck lists them in this order, each port's bits from the top.
    if (FILL_BITS)
        assign to_spice_access = {mem_ce, mem_we, mem_fill, mem_addr};
    else
        assign to_spice_access = {mem_ce, mem_we, mem_addr};
    assign to_spice = {mem_din, mem_code, clock, mark_score, mark_idd, cal_done, cal_fail, finished};

    seisense_ctrl #(.WORDS(WORDS)) controller (
        .clk              (clk),
        .rst_n            (rst_n),
        .host_ce          (host_ce),
        .host_we          (host_we),
        .host_addr        (host_addr),
        .host_fill        (1'b0),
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
        .mem_fill         (mem_fill),
        .mem_din          (mem_din),
        .mem_code         (mem_code),
        .mem_dout         (mem_dout)
    );

    // Generate the bench clock. Both halves are taken at the rising edge, and the sequence below
    // changes them on the returned edge, which lags this one, so a change starts with the next cycle.
    initial begin
        int high;
        int low;

        clock      = 1'b0;
        clock_high = BY_ACCESS;
        clock_low  = FAST_LOW;
        #(CLOCK_START);
        forever begin
            if (clock_high != BY_ACCESS)
                high = clock_high;
            else if (mem_ce && mem_we)
                high = WRITE_HIGH;
            else
                high = READ_HIGH;
            low        = clock_low;
            clock_rise = $realtime;
            clock      = 1'b1;
            #(high);
            clock = 1'b0;
            #(low);
        end
    end

    task automatic clock_period(input int high, input int low);
        clock_high = high;
        clock_low  = low;
    endtask

    // Walk periods in units of 0.5 ns: the time from each walk read to the next. Read r reads word 14 + r%2.
    // The 42 reads land on all 41 phases of the 20.5 ns aggressor period, word 14 on the even phases and
    // word 15 on the odd ones and phase 40, so each word steps by 1 ns and the two together by 0.5 ns. The
    // list is the output of scripts/walk_schedule.py, a search over periods of 5.0 to 7.0 ns for the
    // shortest such walk (225 ns).
    int walk_units [0:WALK_READS-2];
    initial walk_units = '{11, 11, 11, 10, 11, 11, 11, 12, 11, 11, 11, 12, 11, 11,
                           10, 11, 11, 11, 10, 11, 11, 11, 10, 11, 11, 11, 10, 11,
                           11, 11, 10, 11, 11, 14, 11, 11, 11, 12, 11, 11, 10};

    function automatic int walk_period(input int read);
        return read < WALK_READS - 1 ? 5 * walk_units[read] : READ_HIGH + FAST_LOW;
    endfunction

    always_ff @(negedge clk) begin
        mark_score <= next_score;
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
    int          reads_file;
    int          sweep_file;
    real         walk_edge [0:WALK_READS-1];
    int          walked;

    initial begin
        issued  = 0;
        checked = 0;
        errors  = 0;
        cycle   = 0;
        walked  = 0;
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

    // Issue one access after this edge. A scored read is listed with its rising edge in ns, word,
    // data and pattern, for the post-processing.
    task automatic access(input logic write, input int address, input logic [15:0] data,
                          input string label, input logic idd, input logic sweep, input logic [2:0] code);
        logic score;

        score         = label != "" && !write;
        host_ce       <= 1'b1;
        host_we       <= write;
        host_addr     <= address;
        host_din      <= data;
        override_en   <= sweep;
        override_code <= code;
        next_score    <= score;
        next_idd      <= idd;
        if (!write) begin
            expect_data[issued]  = data;
            expect_sweep[issued] = sweep;
            expect_code[issued]  = code;
            issued = issued + 1;
        end
        @(posedge clk);
        // Flushed at once, so that a long run shows how far it has come
        if (score) begin
            $fdisplay(reads_file, "%0.1f %0d %h %s", $realtime / 10.0, address, data, label);
            $fflush(reads_file);
        end
        if (sweep && !write) begin
            $fdisplay(sweep_file, "%0.1f %0d %h %0d", $realtime / 10.0, address, data, code);
            $fflush(sweep_file);
        end
        if (score && label == "walk") begin
            walk_edge[walked] = clock_rise;
            walked = walked + 1;
        end
    endtask

    function automatic logic [15:0] pattern(input int word);
        return word % 2 ? 16'h0000 : 16'hffff;
    endfunction

    // Words 14 and 15 of each block of 16 rows, or every word of the 16-word macro
    function automatic int readback_word(input int read);
        return WORDS == 16 ? read : 14 + 16 * (read / 2) + read % 2;
    endfunction

    function automatic logic [15:0] checkerboard(input int word);
        return word % 2 ? 16'h5555 : 16'haaaa;
    endfunction

    // Largest step, in ns, between the aggressor phases of every step-th walk read from first
    function automatic real phase_step(input int first, input int step);
        real phase [0:WALK_READS-1];
        int  count;
        real largest;
        real nearest;
        real gap;

        count = 0;
        for (int read = first; read < walked; read += step) begin
            phase[count] = walk_edge[read] - AGGRESSOR_PERIOD * $floor(walk_edge[read] / AGGRESSOR_PERIOD);
            count++;
        end
        largest = 0.0;
        for (int index = 0; index < count; index++) begin
            nearest = AGGRESSOR_PERIOD;
            for (int other = 0; other < count; other++) begin
                gap = phase[other] - phase[index];
                if (gap <= 0.0)
                    gap += AGGRESSOR_PERIOD;
                if (gap < nearest)
                    nearest = gap;
            end
            if (nearest > largest)
                largest = nearest;
        end
        return largest / 10.0;
    endfunction

    initial begin
        int first_pass;
        int sweep_first;
        int sweep_code;
        int code_error;
        int waited;

        rst_n    = 1'b0;
        finished = 1'b0;
        host_ce  = 1'b0;
        host_we  = 1'b0;
        host_addr = '0;
        host_din  = 16'h0000;
        override_en   = 1'b0;
        override_code = 3'd0;
        next_score = 1'b0;
        next_idd   = 1'b0;
        mark_score = 1'b0;
        mark_idd   = 1'b0;
        reads_file = $fopen("macro_reads.txt", "w");
        $fdisplay(reads_file, "# edge_ns word data pattern");
        sweep_file = $fopen("macro_sweep.txt", "w");
        $fdisplay(sweep_file, "# edge_ns word data code");

        // Release reset after one edge
        @(posedge clk);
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

        // Read back the calibration pattern, the last two words back to back at 50 MHz
        // The supply current is averaged over those two alone, one word of ones and one of zeros,
        // because every cycle at 20 ns costs four fast ones and further reads repeat the same charge.
        for (int read = 0; read < READBACK_READS - IDD_READS; read++)
            access(1'b0, readback_word(read), pattern(readback_word(read)), "readback", 1'b0, 1'b0, 3'd0);
        clock_period(RATED_HIGH, RATED_LOW);
        for (int read = READBACK_READS - IDD_READS; read < READBACK_READS; read++)
            access(1'b0, readback_word(read), pattern(readback_word(read)), "readback", 1'b1, 1'b0, 3'd0);

        // Write and read a checkerboard
        clock_period(BY_ACCESS, FAST_LOW);
        for (int word = CHECKER_FIRST; word < WORDS; word++)
            access(1'b1, word, checkerboard(word), "", 1'b0, 1'b0, 3'd0);
        for (int word = CHECKER_FIRST; word < WORDS; word++)
            access(1'b0, word, checkerboard(word), "checkerboard", 1'b0, 1'b0, 3'd0);

        // Rewrite the far words, then walk the aggressor edges across their reads
        access(1'b1, FAR, 16'hffff, "", 1'b0, 1'b0, 3'd0);
        access(1'b1, FAR + 1, 16'h0000, "", 1'b0, 1'b0, 3'd0);
        for (int read = 0; read < WALKED_READS; read++) begin
            clock_period(READ_HIGH, walk_period(read) - READ_HIGH);
            access(1'b0, FAR + read % 2, pattern(FAR + read % 2), "walk", 1'b0, 1'b0, 3'd0);
        end

        // Sweep every code on the far words
        clock_period(BY_ACCESS, FAST_LOW);
        for (int code = 0; code < SWEEP_CODES; code++) begin
            access(1'b0, FAR, 16'hffff, "", 1'b0, 1'b1, code);
            access(1'b0, FAR + 1, 16'h0000, "", 1'b0, 1'b1, code);
        end

        // Wait for the last reads to be checked
        host_ce     <= 1'b0;
        host_we     <= 1'b0;
        override_en <= 1'b0;
        next_score  <= 1'b0;
        next_idd    <= 1'b0;
        waited = 0;
        while (checked != issued && waited < 4) begin
            @(posedge clk);
            #1;
            waited++;
        end
        $fclose(reads_file);
        $fclose(sweep_file);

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
        if (WALKED_READS > 0) begin
            $display("walk_word_step_ns = %0.2f", phase_step(0, 2) > phase_step(1, 2) ? phase_step(0, 2) : phase_step(1, 2));
            $display("walk_step_ns = %0.2f", phase_step(0, 1));
        end
        finished = 1'b1;
    end

endmodule
