// The screen on the model: pass window of column 0, and the model's RBL - VREF at LAT at every code
`timescale 1ns / 1ps

module hinread_model_window_tb;

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic busy, done, m_en, m_we, none, gap;
    logic [3:0] m_a;
    logic [15:0] m_d, m_q;
    logic [2:0] m_ref, lo, hi;

    hinread_screen screen (
        .clk(clk), .rst_n(rst_n), .start(start), .code(3'd3), .busy(busy), .done(done),
        .m_en(m_en), .m_we(m_we), .m_a(m_a), .m_d(m_d), .m_ref(m_ref), .m_q(m_q),
        .col(4'd0), .lo(lo), .hi(hi), .none(none), .gap(gap)
    );
    hinread_model model (
        .CLK(clk), .EN(m_en), .WE(m_we), .A(m_a), .D(m_d), .Q(m_q), .REF(m_ref), .SLEEP(1'b0), .RET(1'b0)
    );

    always #10 clk = ~clk;

    initial begin
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        fork
            wait (done === 1'b1);
            begin
                #50ms;
                $fatal(1, "the screen did not finish");
            end
        join_any
        $display("window lo=%0d hi=%0d none=%0d gap=%0d", lo, hi, none, gap);
        for (int k = 0; k < 8; k++)
            for (int b = 0; b < 2; b++)
                $display("margin code=%0d bit=%0d rbl_minus_vref_mv=%.3f pass=%0d", k, b,
                         (model.bitline(0, b[0], model.t_lat) - model.tap[k] + model.droop) * 1.0e3,
                         model.decide(0, k, b[0]) === b[0]);
        $finish;
    end

endmodule
