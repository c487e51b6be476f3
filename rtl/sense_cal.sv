// Sense-enable calibration

module sense_cal #(
    parameter int WORDS = 16,
    localparam int ADDR_BITS = $clog2(WORDS)
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic [15:0]          mem_dout,
    output logic                 req_ce,
    output logic                 req_we,
    output logic [ADDR_BITS-1:0] req_addr,
    output logic                 req_fill,
    output logic [15:0]          req_din,
    output logic [2:0]           req_code,
    output logic                 cal_done,
    output logic                 cal_fail,
    output logic [2:0]           cal_code
);

    // The 64-word macro writes the four rows that share addr[3:0] at once while fill is high, so the pattern
    // takes 16 writes in either size
    localparam logic [ADDR_BITS-1:0] WORD_ONES  = ADDR_BITS'(WORDS - 2);
    localparam logic [ADDR_BITS-1:0] WORD_ZEROS = ADDR_BITS'(WORDS - 1);
    localparam logic FILL = WORDS > 16;
    localparam logic [2:0] LAST_FIRST_PASS = 3'd5;

    if (WORDS != 16 && WORDS != 64)
        $error("sense_cal: WORDS must be 16 or 64");

    typedef enum logic [1:0] {WRITE, SEARCH, DRAIN, DONE} state_t;

    state_t      state;
    logic [3:0]  write_addr;
    logic        write_odd;
    logic [2:0]  issue_code;
    logic        issue_zeros;

    // The read launched from this state's request is scored one edge after its access
    logic        flight_valid;
    logic        flight_zeros;
    logic [2:0]  flight_code;
    logic        flight_ok;
    logic        ones_ok;

    assign write_odd = write_addr[0];

    // An unknown bit fails the compare
    assign flight_ok = flight_zeros ? (mem_dout === 16'h0000) : (mem_dout === 16'hffff);

    // Launch requests
    always_comb begin
        req_ce   = 1'b0;
        req_we   = 1'b0;
        req_addr = '0;
        req_fill = 1'b0;
        req_din  = 16'h0000;
        req_code = cal_code;
        case (state)
            WRITE: begin
                req_ce   = 1'b1;
                req_we   = 1'b1;
                req_addr = ADDR_BITS'(write_addr);
                req_fill = FILL;
                req_din  = write_odd ? 16'h0000 : 16'hffff;
            end
            SEARCH: begin
                req_ce   = 1'b1;
                req_addr = issue_zeros ? WORD_ZEROS : WORD_ONES;
                req_code = issue_code;
            end
            default: ;
        endcase
    end

    // Step the search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= WRITE;
            write_addr   <= 4'd0;
            issue_code   <= 3'd0;
            issue_zeros  <= 1'b0;
            flight_valid <= 1'b0;
            flight_zeros <= 1'b0;
            flight_code  <= 3'd0;
            ones_ok      <= 1'b0;
            cal_done     <= 1'b0;
            cal_fail     <= 1'b0;
            cal_code     <= 3'd7;
        end else begin
            flight_valid <= state == SEARCH;
            flight_zeros <= issue_zeros;
            flight_code  <= issue_code;

            case (state)
                WRITE: begin
                    write_addr <= write_addr + 4'd1;
                    if (write_addr == 4'd15)
                        state <= SEARCH;
                end
                SEARCH: begin
                    issue_zeros <= !issue_zeros;
                    if (issue_zeros) begin
                        issue_code <= issue_code + 3'd1;
                        if (issue_code == 3'd7)
                            state <= DRAIN;
                    end
                end
                default: ;
            endcase

            // Score the last access
            if (flight_valid && state != DONE) begin
                if (!flight_zeros) begin
                    ones_ok <= flight_ok;
                end else if (ones_ok && flight_ok) begin
                    state    <= DONE;
                    cal_done <= 1'b1;
                    cal_fail <= flight_code > LAST_FIRST_PASS;
                    cal_code <= flight_code > LAST_FIRST_PASS ? 3'd7 : flight_code + 3'd2;
                end else if (flight_code == 3'd7) begin
                    state    <= DONE;
                    cal_done <= 1'b1;
                    cal_fail <= 1'b1;
                    cal_code <= 3'd7;
                end
            end
        end
    end

endmodule
