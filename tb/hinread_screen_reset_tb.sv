// Reset test of hinread_screen: no output bit may be X or Z while rst_n is held low
`timescale 1ns / 1ps

module hinread_screen_reset_tb;

    localparam real PERIOD = 20.0;
    localparam int WIDTH = 35;

    logic clk, rst_n, start;
    logic [2:0] code;
    logic [3:0] col;
    logic [15:0] m_q;
    logic busy, done, m_en, m_we;
    logic [3:0] m_a;
    logic [15:0] m_d;
    logic [2:0] m_ref, lo, hi;
    logic none, gap;

    hinread_screen dut (
        .clk(clk), .rst_n(rst_n), .start(start), .code(code), .busy(busy), .done(done),
        .m_en(m_en), .m_we(m_we), .m_a(m_a), .m_d(m_d), .m_ref(m_ref), .m_q(m_q),
        .col(col), .lo(lo), .hi(hi), .none(none), .gap(gap)
    );

    logic [WIDTH-1:0] outputs;
    assign outputs = {busy, done, m_en, m_we, m_a, m_d, m_ref, lo, hi, none, gap};

    string names [WIDTH];
    logic [WIDTH-1:0] unknown = '0;

    function automatic int count_unknown(input logic [WIDTH-1:0] value);
        int count = 0;
        for (int i = 0; i < WIDTH; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    // Every output bit, with the selected column's report read for each col
    task automatic sample(input string when);
        for (int c = 0; c < 16; c++) begin
            col = 4'(c);
            #1;
            for (int i = 0; i < WIDTH; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                    if (!unknown[i]) $display("%s: %s is %b (col %0d)", when, names[i], outputs[i], c);
                    unknown[i] = 1'b1;
                end
        end
    endtask

    initial begin
        logic [WIDTH-1:0] probe;
        int port, count;

        // bit names, from the concatenation above
        port = WIDTH;
        names[--port] = "busy";
        names[--port] = "done";
        names[--port] = "m_en";
        names[--port] = "m_we";
        for (int i = 3; i >= 0; i--) names[--port] = $sformatf("m_a[%0d]", i);
        for (int i = 15; i >= 0; i--) names[--port] = $sformatf("m_d[%0d]", i);
        for (int i = 2; i >= 0; i--) names[--port] = $sformatf("m_ref[%0d]", i);
        for (int i = 2; i >= 0; i--) names[--port] = $sformatf("lo[%0d]", i);
        for (int i = 2; i >= 0; i--) names[--port] = $sformatf("hi[%0d]", i);
        names[--port] = "none";
        names[--port] = "gap";

        // The counter must see an X or a Z in every bit position, else a stuck output would pass.
        if (count_unknown({WIDTH{1'bx}}) != WIDTH || count_unknown({WIDTH{1'bz}}) != WIDTH
            || count_unknown('0) != 0 || count_unknown('1) != 0)
            $fatal(1, "reset test: the unknown-bit counter is broken");
        for (int i = 0; i < WIDTH; i++) begin
            probe = '0;
            probe[i] = 1'bx;
            if (count_unknown(probe) != 1) $fatal(1, "reset test: bit %0d is not read", i);
        end

        // Reset from time zero, inputs known, no clock edge yet
        clk = 1'b0;
        rst_n = 1'b0;
        start = 1'b0;
        code = 3'd5;
        col = 4'd0;
        m_q = 16'h0000;
        #5;
        sample("reset, before any clock");

        // A few clocks in reset, with start asserted and data toggling
        start = 1'b1;
        repeat (4) begin
            #(PERIOD / 2) clk = 1'b1;
            m_q = ~m_q;
            #(PERIOD / 2) clk = 1'b0;
        end
        #(PERIOD / 4);
        sample("reset, after four clocks");

        $display("reset test: %0d output bits of hinread_screen read for every col, before a clock and after four clocks in reset",
                 WIDTH);
        count = 0;
        for (int i = 0; i < WIDTH; i++) count += unknown[i];
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
