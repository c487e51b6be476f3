// Calibration logic testbench

`timescale 1ns/1ps

module logic_bench #(
    parameter int WORDS = 16
);

    localparam int ADDR_BITS = $clog2(WORDS);
    localparam int FAR = WORDS - 2;
    localparam logic HAS_FILL = WORDS > 16;

    localparam real PERIOD_NS = 20.0;
    localparam real ACCESS_NS = 2.0;
    localparam real AGGRESSOR_NS = 20.5;
    localparam real PHASE_STEP_NS = 0.25;
    localparam int  PHASE_STEPS = 82;

    // Latch decision window and sense offset
    localparam real WINDOW_V = 0.002;
    localparam int  OFFSET_SIGMA_UV = 12000;

    localparam int  CAL_CYCLES_MAX = 40;
    localparam int  WAIT_CYCLES = 64;
    localparam int  LOG_SIZE = 64;
    localparam int  QUEUE_SIZE = 64;

    localparam int  MODE_MODEL = 0;
    localparam int  MODE_FORCED = 1;

    // Host read checks
    localparam int  CHECK_NONE = 0;
    localparam int  CHECK_DATA = 1;
    localparam int  CHECK_FAR = 2;
    localparam int  CHECK_SWEEP = 3;

    localparam int  CORNERS = 5;
    localparam int  PRINTED_FAILURES = 1000;

    logic        clk;
    logic        rst_n;
    logic        host_ce;
    logic        host_we;
    logic [ADDR_BITS-1:0] host_addr;
    logic        host_fill;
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
    logic [15:0] mem_dout;

    seisense_ctrl #(.WORDS(WORDS)) controller (
        .clk              (clk),
        .rst_n            (rst_n),
        .host_ce          (host_ce),
        .host_we          (host_we),
        .host_addr        (host_addr),
        .host_fill        (host_fill),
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

    read_path_model model ();

    // Clock
    initial begin
        clk = 1'b0;
        forever begin
            #(PERIOD_NS / 2);
            clk = ~clk;
        end
    end

    // Run state
    int          failures;
    int          startups;
    int          seed;
    int          corner;
    string       corner_label;
    string       case_label;
    int          mode;
    real         aggressor_start;
    real         offset_v [0:15];
    int          calibrated_read_errors;
    logic [2:0]  cal_code_last;
    int          first_pass_count [0:CORNERS-1][0:8];
    int          code_error_count [0:CORNERS-1][0:8];
    int          code_error_max;
    int          cal_cycles_max;
    int          resets_during_cal;
    int          offset_sets;
    logic        phase_seen [0:PHASE_STEPS-1];
    int          sweep_bad [0:7];

    // Forced answers of the far words, by code
    logic [15:0] forced_ones  [0:7];
    logic [15:0] forced_zeros [0:7];

    // Behavioural array
    logic [15:0] store [0:WORDS-1];
    logic        launch_host;

    // Calibration accesses, in access order
    int          cal_accesses;
    logic        cal_we   [0:LOG_SIZE-1];
    logic [ADDR_BITS-1:0] cal_addr [0:LOG_SIZE-1];
    logic        cal_fill [0:LOG_SIZE-1];
    logic [15:0] cal_data [0:LOG_SIZE-1];
    logic [2:0]  cal_code_used [0:LOG_SIZE-1];

    // Host accesses expected at the macro, and read data expected at the host
    int          host_issued;
    int          host_accessed;
    logic        expect_we   [0:QUEUE_SIZE-1];
    logic [ADDR_BITS-1:0] expect_addr [0:QUEUE_SIZE-1];
    logic        expect_fill [0:QUEUE_SIZE-1];
    logic [15:0] expect_din  [0:QUEUE_SIZE-1];
    logic [2:0]  expect_code [0:QUEUE_SIZE-1];
    int          answers;
    int          answers_checked;
    logic [15:0] answer_queue [0:QUEUE_SIZE-1];
    int          reads_issued;
    int          read_check [0:QUEUE_SIZE-1];
    logic [15:0] read_data  [0:QUEUE_SIZE-1];
    logic [2:0]  read_code  [0:QUEUE_SIZE-1];

    localparam int CACHE_SIZE = CORNERS * 8 * 2 * PHASE_STEPS;
    real         diff_cache  [0:CACHE_SIZE-1];
    logic        diff_cached [0:CACHE_SIZE-1];

    function automatic string corner_name(input int index);
        case (index)
            0: return "tt";
            1: return "ss";
            2: return "ff";
            3: return "sf";
            default: return "fs";
        endcase
    endfunction

    function automatic logic [15:0] pattern(input int word);
        return word % 2 ? 16'h0000 : 16'hffff;
    endfunction

    // Print the first failures only, so that a broken controller cannot fill the disk
    task automatic fail(input string message);
        failures++;
        if (failures == PRINTED_FAILURES + 1)
            $display("logic_bench: further failures are counted but not printed");
        if (failures <= PRINTED_FAILURES)
            $display("logic_bench: FAIL %s %s start-up %0d: %s", corner_label, case_label, startups, message);
    endtask

    // Differential of the model at the capture instant, where the sense amplifiers' isolated inputs hold what
    // they decide on, at one code, phase step and pattern, cached because a read integrates
    task automatic model_diff(input int code, input int phase_index, input int worst, output real diff_v);
        int key;

        key = ((corner * 8 + code) * 2 + worst) * PHASE_STEPS + phase_index;
        if (diff_cached[key] === 1'b1) begin
            diff_v = diff_cache[key];
        end else begin
            model.read_at_capture(code, phase_index * PHASE_STEP_NS, worst, diff_v);
            diff_cache[key]  = diff_v;
            diff_cached[key] = 1'b1;
        end
    endtask

    // Decide one read of a far word, bit by bit, from the differential at capture less each column's offset
    task automatic far_read(input int address, input logic [2:0] code, output logic [15:0] data);
        real phase;
        int  phase_index;
        real diff_v;
        real signal_v;

        phase = $realtime - aggressor_start;
        phase = phase - AGGRESSOR_NS * $floor(phase / AGGRESSOR_NS);
        phase_index = $rtoi(phase / PHASE_STEP_NS + 0.5) % PHASE_STEPS;
        phase_seen[phase_index] = 1'b1;

        // Both far words hold one value in every column, which is the worst pattern for coupling
        model_diff(code, phase_index, 1, diff_v);

        for (int column = 0; column < 16; column++) begin
            signal_v = store[address][column] ? diff_v : -diff_v;
            if (signal_v - offset_v[column] > WINDOW_V / 2)
                data[column] = 1'b1;
            else if (signal_v - offset_v[column] < -WINDOW_V / 2)
                data[column] = 1'b0;
            else
                data[column] = 1'bx;
        end
    endtask

    // Take the launch source at the falling edge, as the controller does
    always @(negedge clk)
        launch_host <= cal_done === 1'b1;

    // Serve each access at the rising edge
    always @(posedge clk) begin
        logic [15:0] data;
        int          slot;

        if (mem_ce !== 1'b0 && rst_n === 1'b1) begin
            if (^{mem_ce, mem_we, mem_addr, mem_fill, mem_code} === 1'bx || (mem_we && ^mem_din === 1'bx)) begin
                fail($sformatf("unknown access ce=%b we=%b addr=%h fill=%b code=%b din=%h", mem_ce, mem_we, mem_addr,
                               mem_fill, mem_code, mem_din));
            end else if (mem_fill && !HAS_FILL) begin
                fail("fill raised on the 16-word macro, which has no fill pin");
            end else begin
                if (mem_we && mem_fill) begin
                    // Fill writes the four rows that share addr[3:0], and a read ignores it
                    for (int block = 0; block < WORDS / 16; block++)
                        store[mem_addr % 16 + 16 * block] = mem_din;
                    data = mem_din;
                end else if (mem_we) begin
                    store[mem_addr] = mem_din;
                    data = mem_din;
                end else if (mem_addr >= FAR && mode == MODE_FORCED && !launch_host) begin
                    data = mem_addr == FAR ? forced_ones[mem_code] : forced_zeros[mem_code];
                end else if (mem_addr >= FAR && mode == MODE_MODEL) begin
                    far_read(mem_addr, mem_code, data);
                end else begin
                    data = store[mem_addr];
                end
                if (!mem_we)
                    mem_dout <= #(ACCESS_NS) data;

                if (!launch_host) begin
                    if (cal_accesses < LOG_SIZE) begin
                        cal_we[cal_accesses]        = mem_we;
                        cal_addr[cal_accesses]      = mem_addr;
                        cal_fill[cal_accesses]      = mem_fill;
                        cal_data[cal_accesses]      = data;
                        cal_code_used[cal_accesses] = mem_code;
                    end
                    cal_accesses++;
                end else if (host_accessed >= host_issued) begin
                    fail($sformatf("access to word %0d that the host did not request", mem_addr));
                end else begin
                    slot = host_accessed % QUEUE_SIZE;
                    if (mem_we !== expect_we[slot] || mem_addr !== expect_addr[slot] || mem_code !== expect_code[slot]
                        || mem_fill !== expect_fill[slot] || (mem_we && mem_din !== expect_din[slot]))
                        fail($sformatf("host access %0d reached the macro as we=%b word %0d fill %b code %0d din %h, expected we=%b word %0d fill %b code %0d din %h",
                                       host_accessed, mem_we, mem_addr, mem_fill, mem_code, mem_din, expect_we[slot],
                                       expect_addr[slot], expect_fill[slot], expect_code[slot], expect_din[slot]));
                    if (!mem_we) begin
                        answer_queue[answers % QUEUE_SIZE] = data;
                        answers++;
                    end
                    host_accessed++;
                end
            end
        end
    end

    // Check host read data as it is returned
    always @(posedge clk) begin
        int slot;

        if (rst_n === 1'b1 && host_valid !== 1'b0) begin
            if (host_valid !== 1'b1)
                fail("host_valid unknown");
            else if (answers_checked >= answers)
                fail("host_valid without a host read");
            else begin
                slot = answers_checked % QUEUE_SIZE;
                if (host_dout !== answer_queue[slot])
                    fail($sformatf("host read %0d returned %h where the macro gave %h", answers_checked, host_dout,
                                   answer_queue[slot]));
                if (read_check[slot] == CHECK_DATA && host_dout !== read_data[slot])
                    fail($sformatf("host read %0d returned %h, expected %h", answers_checked, host_dout,
                                   read_data[slot]));
                if (read_check[slot] == CHECK_FAR && host_dout !== read_data[slot])
                    calibrated_read_errors++;
                if (read_check[slot] == CHECK_SWEEP && host_dout !== read_data[slot])
                    sweep_bad[read_code[slot]]++;
                answers_checked++;
            end
        end
    end

    // Issue one host access after a rising edge, and wait for the next
    task automatic host_access(input logic write, input int address, input logic [15:0] data,
                               input logic use_override, input logic [2:0] code, input int check,
                               input logic fill = 1'b0);
        int slot;

        if (!write) begin
            read_check[reads_issued % QUEUE_SIZE] = check;
            read_data[reads_issued % QUEUE_SIZE]  = data;
            read_code[reads_issued % QUEUE_SIZE]  = use_override ? code : cal_code;
            reads_issued++;
        end

        slot = host_issued % QUEUE_SIZE;
        expect_we[slot]   = write;
        expect_addr[slot] = address;
        expect_fill[slot] = fill && HAS_FILL;
        expect_din[slot]  = data;
        expect_code[slot] = use_override ? code : cal_code;
        host_issued++;

        host_ce       = 1'b1;
        host_we       = write;
        host_addr     = address;
        host_fill     = fill;
        host_din      = data;
        override_en   = use_override;
        override_code = code;
        @(posedge clk);
        #1;
    endtask

    task automatic host_idle();
        host_ce       = 1'b0;
        host_we       = 1'b0;
        host_addr     = '0;
        host_fill     = 1'b0;
        host_din      = 16'h0000;
        override_en   = 1'b0;
        override_code = 3'd0;
    endtask

    // Fill the array with noise, so that a missed calibration write shows
    task automatic scramble();
        for (int word = 0; word < WORDS; word++)
            store[word] = $random(seed);
        cal_accesses = 0;
    endtask

    // Release reset at a point inside the cycle that is never a clock edge
    task automatic release_reset();
        @(posedge clk);
        #(($unsigned($random(seed)) % 19) + 0.5);
        rst_n = 1'b1;
    endtask

    // Apply the calibration rule to the logged answers, and check the order of the accesses
    task automatic check_calibration(input int cycles, input int intended_first);
        int first_pass;
        int expected_code;
        int code;
        int read_index;
        logic complete;

        if (cycles > CAL_CYCLES_MAX)
            fail($sformatf("calibration took %0d cycles", cycles));
        if (cycles > cal_cycles_max)
            cal_cycles_max = cycles;

        if (cal_accesses > LOG_SIZE) begin
            fail($sformatf("%0d calibration accesses", cal_accesses));
            return;
        end

        for (int word = 0; word < 16; word++)
            if (word >= cal_accesses || !cal_we[word] || cal_addr[word] != word || cal_fill[word] !== HAS_FILL
                || cal_data[word] !== pattern(word))
                fail($sformatf("calibration access %0d is not the write of word %0d%s", word, word,
                               HAS_FILL ? " with fill" : ""));
        for (int word = 0; word < WORDS; word++)
            if (store[word] !== pattern(word))
                fail($sformatf("word %0d holds %h after calibration", word, store[word]));

        for (int index = 16; index < cal_accesses; index++) begin
            read_index = index - 16;
            if (cal_we[index] || cal_addr[index] != FAR + read_index % 2 || cal_code_used[index] != read_index / 2)
                fail($sformatf("calibration access %0d is we=%b word %0d code %0d, expected the read of word %0d at code %0d",
                               index, cal_we[index], cal_addr[index], cal_code_used[index], FAR + read_index % 2,
                               read_index / 2));
        end

        // First code whose two reads are both exact, an unknown bit failing
        first_pass = 8;
        complete = 1'b1;
        for (code = 0; code < 8 && first_pass == 8; code++) begin
            if (17 + 2 * code >= cal_accesses) begin
                complete = 1'b0;
                break;
            end
            if (cal_data[16 + 2 * code] === 16'hffff && cal_data[17 + 2 * code] === 16'h0000)
                first_pass = code;
        end
        if (!complete) begin
            fail($sformatf("calibration ended after %0d accesses, before it had read code %0d", cal_accesses, code));
            return;
        end

        if (intended_first >= 0 && first_pass != intended_first)
            fail($sformatf("the forced answers pass first at %0d but the log gives %0d", intended_first, first_pass));

        expected_code = first_pass > 5 ? 7 : first_pass + 2;
        if (cal_code !== expected_code)
            fail($sformatf("first pass %0d gave code %0d, expected %0d", first_pass, cal_code, expected_code));
        if (cal_fail !== (first_pass > 5))
            fail($sformatf("first pass %0d gave cal_fail %b", first_pass, cal_fail));
        if (ready !== 1'b1)
            fail("ready low after calibration");

        if (mode == MODE_MODEL)
            first_pass_count[corner][first_pass]++;
    endtask

    // Host traffic after calibration: read-back, writes, far reads and the code override
    task automatic host_traffic();
        logic [15:0] shadow [0:FAR-1];
        logic [15:0] data;
        int          word;
        logic [2:0]  code;
        int          waited;
        int          sweep_first;
        int          sweep_code;
        int          code_error;

        for (int index = 0; index < FAR; index++)
            shadow[index] = pattern(index);

        // Read back the near words
        for (int index = 0; index < FAR; index++)
            host_access(1'b0, index, pattern(index), 1'b0, 3'd0, CHECK_DATA);

        // Write and read random near words
        for (int index = 0; index < 4; index++) begin
            word = $unsigned($random(seed)) % FAR;
            data = $random(seed);
            shadow[word] = data;
            host_access(1'b1, word, data, 1'b0, 3'd0, CHECK_NONE);
            host_access(1'b0, word, data, 1'b0, 3'd0, CHECK_DATA);
        end

        // Write a near word with fill, which the 16-word macro takes as a plain write, and read the rows it reached
        // Below word 14 every row of the fill is a near word.
        word = $unsigned($random(seed)) % 14;
        data = $random(seed);
        host_access(1'b1, word, data, 1'b0, 3'd0, CHECK_NONE, 1'b1);
        for (int block = 0; block < (HAS_FILL ? WORDS / 16 : 1); block++) begin
            shadow[word + 16 * block] = data;
            host_access(1'b0, word + 16 * block, data, 1'b0, 3'd0, CHECK_DATA);
        end

        // Read the far words at the calibrated code
        for (int index = 0; index < 4; index++)
            host_access(1'b0, FAR + index % 2, pattern(FAR + index % 2), 1'b0, 3'd0, CHECK_FAR);

        // Sweep every code on the far words through the override
        for (int index = 0; index < 8; index++)
            sweep_bad[index] = 0;
        for (int index = 0; index < 16; index++)
            host_access(1'b0, FAR + index % 2, pattern(FAR + index % 2), 1'b1, index / 2, CHECK_SWEEP);

        // Write and read a near word under the override
        code = $random(seed);
        host_access(1'b1, 3, 16'h1234, 1'b1, code, CHECK_NONE);
        shadow[3] = 16'h1234;
        host_access(1'b0, 3, 16'h1234, 1'b1, ~code, CHECK_DATA);

        // Wait for the last reads
        host_idle();
        waited = 0;
        while ((answers_checked != answers || host_accessed != host_issued) && waited < 4) begin
            @(posedge clk);
            #1;
            waited++;
        end
        if (host_accessed != host_issued)
            fail($sformatf("%0d host accesses issued, %0d reached the macro", host_issued, host_accessed));
        if (answers_checked != answers)
            fail($sformatf("%0d host reads served, %0d returned", answers, answers_checked));

        for (int index = 0; index < FAR; index++)
            if (store[index] !== shadow[index])
                fail($sformatf("word %0d holds %h after host writes, expected %h", index, store[index], shadow[index]));
        if (cal_code !== cal_code_last)
            fail($sformatf("cal_code moved from %0d to %0d during host traffic", cal_code_last, cal_code));

        // Apply the calibration rule to the sweep
        if (mode == MODE_MODEL) begin
            sweep_first = 8;
            for (int index = 7; index >= 0; index--)
                if (sweep_bad[index] == 0)
                    sweep_first = index;
            sweep_code = sweep_first > 5 ? 7 : sweep_first + 2;
            code_error = cal_code > sweep_code ? cal_code - sweep_code : sweep_code - cal_code;
            code_error_count[corner][code_error]++;
            if (code_error > code_error_max)
                code_error_max = code_error;
        end
    endtask

    // One start-up from reset, with an optional reset part way through calibration
    task automatic startup(input int reset_at, input int intended_first);
        int   cycles;
        logic reset_pending;

        // Hold the host inputs unknown until ready, since the controller must ignore them
        rst_n         = 1'b0;
        host_ce       = 1'bx;
        host_we       = 1'bx;
        host_addr     = 'x;
        host_fill     = 1'bx;
        host_din      = 16'bx;
        override_en   = 1'bx;
        override_code = 3'bx;
        mem_dout = 16'hxxxx;
        aggressor_start = PHASE_STEP_NS * ($unsigned($random(seed)) % PHASE_STEPS);
        scramble();
        host_issued = 0;
        host_accessed = 0;
        answers = 0;
        answers_checked = 0;
        reads_issued = 0;
        repeat (2) @(posedge clk);
        if (cal_done !== 1'b0 || mem_ce !== 1'b0 || host_valid !== 1'b0)
            fail($sformatf("in reset cal_done=%b mem_ce=%b host_valid=%b", cal_done, mem_ce, host_valid));
        release_reset();

        cycles = 0;
        reset_pending = reset_at > 0;
        while (cal_done !== 1'b1 && cycles < WAIT_CYCLES) begin
            @(posedge clk);
            #1;
            cycles++;

            // Reset once part way through, then start over
            if (reset_pending && cycles == reset_at && cal_done !== 1'b1) begin
                reset_pending = 1'b0;
                #(($unsigned($random(seed)) % 18) + 0.5);
                rst_n = 1'b0;
                #1;
                if (cal_done !== 1'b0 || mem_ce !== 1'b0)
                    fail($sformatf("reset at cycle %0d left cal_done=%b mem_ce=%b", reset_at, cal_done, mem_ce));
                repeat ($unsigned($random(seed)) % 3 + 1) @(posedge clk);
                scramble();
                release_reset();
                cycles = 0;
                resets_during_cal++;
            end

            if (cal_done === 1'b0 && (host_valid !== 1'b0 || ready !== 1'b0))
                fail($sformatf("host_valid=%b ready=%b during calibration", host_valid, ready));
        end

        if (cal_done !== 1'b1) begin
            fail($sformatf("no cal_done within %0d cycles (cal_done=%b)", WAIT_CYCLES, cal_done));
            startups++;
            return;
        end

        host_idle();
        check_calibration(cycles, intended_first);
        cal_code_last = cal_code;
        host_traffic();
        startups++;
    endtask

    // Force the answers of the far words: exact from the first passing code up, a given fault below it
    task automatic force_answers(input int first, input int kind);
        for (int code = 0; code < 8; code++) begin
            forced_ones[code]  = 16'hffff;
            forced_zeros[code] = 16'h0000;
            if (code < first) begin
                case (kind)
                    0: forced_ones[code]  = 16'hfffe;
                    1: forced_zeros[code] = 16'h0100;
                    2: forced_ones[code]  = 16'b1111_1111_11x1_1111;
                    3: forced_zeros[code] = 16'b0000_x000_0000_0000;
                    default: begin
                        forced_ones[code]  = 16'hxxxx;
                        forced_zeros[code] = 16'hxxxx;
                    end
                endcase
            end
        end
    endtask

    initial begin
        string params;
        int    per_corner;
        int    reset_at;
        int    phases;

        failures = 0;
        startups = 0;
        calibrated_read_errors = 0;
        code_error_max = 0;
        cal_cycles_max = 0;
        resets_during_cal = 0;
        offset_sets = 0;
        for (int index = 0; index < PHASE_STEPS; index++)
            phase_seen[index] = 1'b0;
        seed = 20461;
        host_idle();
        rst_n = 1'b0;
        launch_host = 1'b0;
        if (!$value$plusargs("params=%s", params))
            params = "model/params";
        if (!$value$plusargs("startups=%d", per_corner))
            per_corner = 1000;
        for (int index = 0; index < CORNERS; index++)
            for (int code = 0; code <= 8; code++) begin
                first_pass_count[index][code] = 0;
                code_error_count[index][code] = 0;
            end

        // Forced answers: first pass at every code, none, wrong and unknown bits, each also with a reset
        mode = MODE_FORCED;
        corner = 0;
        corner_label = "forced";
        for (int offset = 0; offset < 16; offset++)
            offset_v[offset] = 0.0;
        for (int kind = 0; kind < 5; kind++) begin
            for (int first = 0; first <= 8; first++) begin
                if (kind > 0 && first != 1 && first != 6 && first != 8)
                    continue;
                case_label = $sformatf("kind %0d first %0d", kind, first);
                force_answers(first, kind);
                startup(0, first);
                startup(17 + $unsigned($random(seed)) % 16, first);
            end
        end
        $display("logic_bench: forced cases done, %0d start-ups, %0d failures", startups, failures);

        // Model answers at every corner, with sense offsets, aggressor phases and resets
        mode = MODE_MODEL;
        for (corner = 0; corner < CORNERS; corner++) begin
            corner_label = corner_name(corner);
            model.load({params, "/", corner_label, ".txt"});
            for (int run = 0; run < per_corner; run++) begin
                case_label = "model";
                for (int column = 0; column < 16; column++)
                    offset_v[column] = run % 8 == 0 ? 0.0 : $dist_normal(seed, 0, OFFSET_SIGMA_UV) * 1.0e-6;
                if (run % 8 != 0)
                    offset_sets++;
                reset_at = run % 4 == 3 ? 1 + $unsigned($random(seed)) % 34 : 0;
                startup(reset_at, -1);
                if ((run + 1) % 50 == 0)
                    $display("logic_bench: %s %0d of %0d start-ups, %0d failures", corner_label, run + 1, per_corner,
                             failures);
            end
            $display("logic_bench: %s first passing codes 0..7, none: %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                     corner_label, first_pass_count[corner][0], first_pass_count[corner][1],
                     first_pass_count[corner][2], first_pass_count[corner][3], first_pass_count[corner][4],
                     first_pass_count[corner][5], first_pass_count[corner][6], first_pass_count[corner][7],
                     first_pass_count[corner][8]);
            $display("logic_bench: %s code error against the sweep 0..7 steps: %0d %0d %0d %0d %0d %0d %0d %0d",
                     corner_label, code_error_count[corner][0], code_error_count[corner][1],
                     code_error_count[corner][2], code_error_count[corner][3], code_error_count[corner][4],
                     code_error_count[corner][5], code_error_count[corner][6], code_error_count[corner][7]);
        end

        phases = 0;
        for (int index = 0; index < PHASE_STEPS; index++)
            if (phase_seen[index])
                phases++;

        $display("startups = %0d", startups);
        $display("resets_during_cal = %0d", resets_during_cal);
        $display("offset_sets = %0d", offset_sets);
        $display("aggressor_phases = %0d", phases);
        $display("cal_cycles_max = %0d", cal_cycles_max);
        $display("calibrated_read_errors = %0d", calibrated_read_errors);
        $display("code_error_max = %0d", code_error_max);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
