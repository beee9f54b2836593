// Read-margin screen of the hinread macro.
// On a start request the screen steps the ladder code from 0 to 7, waits SETTLE_CYCLES after each
// step for VREF, writes the checkerboard to every word, reads it back, writes the inverse and reads
// that back. A column passes at a code when every bit it returned was right. The pass masks are
// kept per column, the code that was applied before the test is put back and waited out, and lo, hi,
// none and gap then describe the column selected by col.
//
// The state machine runs on the rising edge and its commands leave on the falling edge, so the
// macro's setup and hold are met by half a period. Read data is taken two rising edges after its
// command, a whole period after the macro captured the address, so the clock period must exceed
// the macro's read access.
module hinread_screen #(
    parameter int SETTLE_CYCLES = 100
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [2:0]  code,
    output logic        busy,
    output logic        done,

    output logic        m_en,
    output logic        m_we,
    output logic [3:0]  m_a,
    output logic [15:0] m_d,
    output logic [2:0]  m_ref,
    input  logic [15:0] m_q,

    input  logic [3:0]  col,
    output logic [2:0]  lo,
    output logic [2:0]  hi,
    output logic        none,
    output logic        gap
);

    // The counter also times the two-edge drain, so it is kept at least two bits wide even for
    // a settle wait of 0 or 1 cycles.
    localparam int WAIT_BITS = $clog2(SETTLE_CYCLES + 1) > 2 ? $clog2(SETTLE_CYCLES + 1) : 2;

    typedef enum logic [2:0] {IDLE, SETTLE, WRITE, READ, DRAIN, RESTORE} state_t;

    state_t state;
    logic [2:0] test_code;
    logic [2:0] saved_code;
    logic inverse;
    logic [3:0] word;
    logic [WAIT_BITS-1:0] wait_count;
    logic [15:0] column_ok;
    logic [7:0] pass [16];

    // Commands, set on the rising edge
    logic cmd_en, cmd_we;
    logic [3:0] cmd_a;
    logic [15:0] cmd_d;

    // Read pipeline: the word whose data arrives at this edge
    logic [1:0] check_valid;
    logic [3:0] check_word [2];

    function automatic logic [15:0] pattern(input logic [3:0] address, input logic invert);
        pattern = (address[0] ^ invert) ? 16'haaaa : 16'h5555;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            test_code <= 3'd0;
            saved_code <= 3'd3;
            inverse <= 1'b0;
            word <= 4'd0;
            wait_count <= '0;
            column_ok <= '1;
            busy <= 1'b0;
            done <= 1'b0;
            cmd_en <= 1'b0;
            cmd_we <= 1'b0;
            cmd_a <= 4'd0;
            cmd_d <= 16'd0;
            check_valid <= 2'b00;
            check_word[0] <= 4'd0;
            check_word[1] <= 4'd0;
            for (int c = 0; c < 16; c++) pass[c] <= 8'd0;
        end else begin
            // read pipeline
            check_valid <= {check_valid[0], state == READ};
            check_word[1] <= check_word[0];
            check_word[0] <= word;
            if (check_valid[1])
                column_ok <= column_ok & ~(m_q ^ pattern(check_word[1], inverse));

            case (state)
                IDLE: begin
                    cmd_en <= 1'b0;
                    cmd_we <= 1'b0;
                    if (start) begin
                        busy <= 1'b1;
                        done <= 1'b0;
                        saved_code <= code;
                        test_code <= 3'd0;
                        inverse <= 1'b0;
                        wait_count <= '0;
                        for (int c = 0; c < 16; c++) pass[c] <= 8'd0;
                        state <= SETTLE;
                    end
                end

                SETTLE: begin
                    cmd_en <= 1'b0;
                    if (wait_count == WAIT_BITS'(SETTLE_CYCLES)) begin
                        word <= 4'd0;
                        column_ok <= '1;
                        state <= WRITE;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end
                end

                WRITE: begin
                    cmd_en <= 1'b1;
                    cmd_we <= 1'b1;
                    cmd_a <= word;
                    cmd_d <= pattern(word, inverse);
                    word <= word + 1'b1;
                    if (word == 4'd15) state <= READ;
                end

                READ: begin
                    cmd_en <= 1'b1;
                    cmd_we <= 1'b0;
                    cmd_a <= word;
                    word <= word + 1'b1;
                    if (word == 4'd15) begin
                        wait_count <= '0;
                        state <= DRAIN;
                    end
                end

                // Two more edges bring in the last read
                DRAIN: begin
                    cmd_en <= 1'b0;
                    cmd_we <= 1'b0;
                    wait_count <= wait_count + 1'b1;
                    if (wait_count == WAIT_BITS'(2)) begin
                        wait_count <= '0;
                        if (!inverse) begin
                            inverse <= 1'b1;
                            word <= 4'd0;
                            state <= WRITE;
                        end else begin
                            for (int c = 0; c < 16; c++) pass[c][test_code] <= column_ok[c];
                            inverse <= 1'b0;
                            if (test_code == 3'd7) begin
                                test_code <= saved_code;
                                state <= RESTORE;
                            end else begin
                                test_code <= test_code + 1'b1;
                                state <= SETTLE;
                            end
                        end
                    end
                end

                RESTORE: begin
                    if (wait_count == WAIT_BITS'(SETTLE_CYCLES)) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                        state <= IDLE;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Commands leave on the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            m_en <= 1'b0;
            m_we <= 1'b0;
            m_a <= 4'd0;
            m_d <= 16'd0;
            m_ref <= 3'd3;
        end else begin
            m_en <= cmd_en;
            m_we <= cmd_we;
            m_a <= cmd_a;
            m_d <= cmd_d;
            m_ref <= busy ? test_code : code;
        end
    end

    // Result of the selected column
    logic [7:0] mask;
    logic [7:0] span;

    always_comb begin
        mask = pass[col];
        lo = 3'd0;
        hi = 3'd0;
        for (int k = 7; k >= 0; k--)
            if (mask[k]) lo = 3'(k);
        for (int k = 0; k < 8; k++)
            if (mask[k]) hi = 3'(k);
        span = 8'd0;
        for (int k = 0; k < 8; k++)
            span[k] = (3'(k) >= lo) && (3'(k) <= hi);
        none = (mask == 8'd0);
        gap = !none && (mask != span);
    end

endmodule
