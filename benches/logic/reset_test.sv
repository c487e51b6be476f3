// Controller reset test

`timescale 1ns/1ps

module reset_test #(
    parameter int WORDS = 16
);

    localparam int  ADDR_BITS = $clog2(WORDS);
    localparam real PERIOD_NS = 20.0;
    localparam int  RELEASES = 8;
    localparam int  OUTPUT_BITS = 45 + ADDR_BITS;
    localparam int  WAIT_CYCLES = 64;
    localparam int  IDLE_CYCLES = 16;

    logic clk;
    logic [15:0] mem_dout;
    logic [RELEASES-1:0] rst_n;
    logic [RELEASES-1:0] ready;
    logic [OUTPUT_BITS-1:0] outputs [0:RELEASES-1];
    logic [OUTPUT_BITS-1:0] unknown_seen [0:RELEASES-1];
    event release_edge;

    // Controllers released at different points of the clock cycle
    for (genvar index = 0; index < RELEASES; index++) begin : release_point
        logic        host_ce;
        logic        host_we;
        logic [ADDR_BITS-1:0] host_addr;
        logic        host_fill;
        logic [15:0] host_din;
        logic        override_en;
        logic [2:0]  override_code;
        logic [15:0] host_dout;
        logic        host_valid;
        logic        cal_done;
        logic        cal_fail;
        logic [2:0]  cal_code;
        logic        mem_ce;
        logic        mem_we;
        logic [ADDR_BITS-1:0] mem_addr;
        logic        mem_fill;
        logic [15:0] mem_din;
        logic [2:0]  mem_code;

        seisense_ctrl #(.WORDS(WORDS)) controller (
            .clk              (clk),
            .rst_n            (rst_n[index]),
            .host_ce          (host_ce),
            .host_we          (host_we),
            .host_addr        (host_addr),
            .host_fill        (host_fill),
            .host_din         (host_din),
            .host_dout        (host_dout),
            .host_valid       (host_valid),
            .ready            (ready[index]),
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

        assign outputs[index] = {host_dout, host_valid, ready[index], cal_done, cal_fail, cal_code,
                                 mem_ce, mem_we, mem_fill, mem_addr, mem_din, mem_code};

        // Hold the host port unknown until ready, then idle it
        // The launch registers follow the host port once ready is high, so an unknown host port
        // would then reach the macro pins by design.
        initial begin
            host_ce       = 1'bx;
            host_we       = 1'bx;
            host_addr     = 'x;
            host_fill     = 1'bx;
            host_din      = 16'bx;
            override_en   = 1'bx;
            override_code = 3'bx;
            wait (ready[index] === 1'b1);
            host_ce       = 1'b0;
            host_we       = 1'b0;
            host_addr     = '0;
            host_fill     = 1'b0;
            host_din      = 16'h0000;
            override_en   = 1'b0;
            override_code = 3'd0;
        end
    end

    // Names of the output bits, from the bottom of the concatenation above
    function automatic string output_name(input int bit_index);
        int top;

        top = 19 + ADDR_BITS;
        if (bit_index < 3)
            return $sformatf("mem_code[%0d]", bit_index);
        if (bit_index < 19)
            return $sformatf("mem_din[%0d]", bit_index - 3);
        if (bit_index < top)
            return $sformatf("mem_addr[%0d]", bit_index - 19);
        case (bit_index - top)
            0: return "mem_fill";
            1: return "mem_we";
            2: return "mem_ce";
            3, 4, 5: return $sformatf("cal_code[%0d]", bit_index - top - 3);
            6: return "cal_fail";
            7: return "cal_done";
            8: return "ready";
            9: return "host_valid";
            default: return $sformatf("host_dout[%0d]", bit_index - top - 10);
        endcase
    endfunction

    // Record every output bit that is unknown now
    task automatic check_outputs();
        for (int index = 0; index < RELEASES; index++)
            for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
                if (outputs[index][bit_index] !== 1'b0 && outputs[index][bit_index] !== 1'b1
                    && !unknown_seen[index][bit_index]) begin
                    unknown_seen[index][bit_index] = 1'b1;
                    $display("reset_test: release %0d: %s is %b at %0.1f ns", index, output_name(bit_index),
                             outputs[index][bit_index], $realtime);
                end
    endtask

    // Release each controller at its own point after the rising edge
    for (genvar index = 0; index < RELEASES; index++) begin : release_time
        initial begin
            rst_n[index] = 1'bx;
            #5;
            rst_n[index] = 1'b0;
            @(release_edge);
            #(0.5 + index * PERIOD_NS / RELEASES);
            rst_n[index] = 1'b1;
        end
    end

    initial begin
        int cycles;
        int unknown_outputs;
        int not_ready;

        // Drive every input unknown, the clock too
        clk = 1'bx;
        mem_dout = 16'hxxxx;
        for (int index = 0; index < RELEASES; index++)
            unknown_seen[index] = '0;

        // Assert reset, then start the clock
        #10;
        clk = 1'b0;
        fork
            forever begin
                #(PERIOD_NS / 2);
                clk = ~clk;
            end
        join_none
        repeat (3) @(posedge clk);
        #1;
        $display("reset_test: checking %0d controllers from reset", RELEASES);
        check_outputs();

        // Release reset and check after every edge
        -> release_edge;
        cycles = 0;
        while (ready !== {RELEASES{1'b1}} && cycles < WAIT_CYCLES) begin
            @(clk);
            #1;
            check_outputs();
            if (clk)
                cycles++;
        end
        $display("reset_test: ready after %0d cycles with the memory output unknown", cycles);

        // Keep checking with the host port idle
        repeat (2 * IDLE_CYCLES) begin
            @(clk);
            #1;
            check_outputs();
        end

        unknown_outputs = 0;
        not_ready = 0;
        for (int index = 0; index < RELEASES; index++) begin
            for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
                if (unknown_seen[index][bit_index])
                    unknown_outputs++;
            if (ready[index] !== 1'b1)
                not_ready++;
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        if (not_ready != 0) begin
            $display("reset_test: %0d controllers never became ready", not_ready);
            $fatal(1);
        end
        $finish;
    end

endmodule
