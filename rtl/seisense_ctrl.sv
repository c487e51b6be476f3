// seisense controller

module seisense_ctrl #(
    parameter int WORDS = 16,
    localparam int ADDR_BITS = $clog2(WORDS)
) (
    input  logic                 clk,
    input  logic                 rst_n,

    input  logic                 host_ce,
    input  logic                 host_we,
    input  logic [ADDR_BITS-1:0] host_addr,
    input  logic                 host_fill,
    input  logic [15:0]          host_din,
    output logic [15:0]          host_dout,
    output logic                 host_valid,
    output logic                 ready,

    input  logic                 code_override_en,
    input  logic [2:0]           code_override,
    output logic                 cal_done,
    output logic                 cal_fail,
    output logic [2:0]           cal_code,

    output logic                 mem_ce,
    output logic                 mem_we,
    output logic [ADDR_BITS-1:0] mem_addr,
    output logic                 mem_fill,
    output logic [15:0]          mem_din,
    output logic [2:0]           mem_code,
    input  logic [15:0]          mem_dout
);

    // The 16-word macro has no fill pin, so its fill stays low
    localparam logic HAS_FILL = WORDS > 16;

    logic                 cal_ce;
    logic                 cal_we;
    logic [ADDR_BITS-1:0] cal_addr;
    logic                 cal_fill;
    logic [15:0]          cal_din;
    logic [2:0]           cal_req_code;

    logic                 next_ce;
    logic                 next_we;
    logic [ADDR_BITS-1:0] next_addr;
    logic                 next_fill;
    logic [15:0]          next_din;
    logic [2:0]           next_code;

    logic        read_launched;
    logic        read_done;

    logic [1:0]  reset_sync;
    logic        core_rst_n;

    // Synchronize the reset release to the rising edge
    // A release between a falling and a rising edge would otherwise let the calibration step past
    // word 0 before its write was launched.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign core_rst_n = reset_sync[1];

    sense_cal #(.WORDS(WORDS)) calibration (
        .clk      (clk),
        .rst_n    (core_rst_n),
        .mem_dout (mem_dout),
        .req_ce   (cal_ce),
        .req_we   (cal_we),
        .req_addr (cal_addr),
        .req_fill (cal_fill),
        .req_din  (cal_din),
        .req_code (cal_req_code),
        .cal_done (cal_done),
        .cal_fail (cal_fail),
        .cal_code (cal_code)
    );

    assign ready = cal_done;

    // Select the request source
    always_comb begin
        if (cal_done) begin
            next_ce   = host_ce;
            next_we   = host_we;
            next_addr = host_addr;
            next_fill = host_fill && HAS_FILL;
            next_din  = host_din;
            next_code = code_override_en ? code_override : cal_code;
        end else begin
            next_ce   = cal_ce;
            next_we   = cal_we;
            next_addr = cal_addr;
            next_fill = cal_fill;
            next_din  = cal_din;
            next_code = cal_req_code;
        end
    end

    // Launch on the falling edge, so the pins are stable across the rising edge
    always_ff @(negedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            mem_ce        <= 1'b0;
            mem_we        <= 1'b0;
            mem_addr      <= '0;
            mem_fill      <= 1'b0;
            mem_din       <= 16'h0000;
            mem_code      <= 3'd7;
            read_launched <= 1'b0;
        end else begin
            mem_ce        <= next_ce;
            mem_we        <= next_we;
            mem_addr      <= next_addr;
            mem_fill      <= next_fill;
            mem_din       <= next_din;
            mem_code      <= next_code;
            read_launched <= next_ce && !next_we && cal_done;
        end
    end

    // Capture host read data one edge after its access
    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            read_done  <= 1'b0;
            host_valid <= 1'b0;
            host_dout  <= 16'h0000;
        end else begin
            read_done  <= read_launched;
            host_valid <= read_done;
            if (read_done)
                host_dout <= mem_dout;
        end
    end

endmodule
