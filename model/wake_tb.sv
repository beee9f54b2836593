// The model's VREF through the ladder bench's stimulus: code 0, code 7, then a SLEEP pulse
`timescale 1ns / 1ps

module hinread_model_wake_tb;

    localparam int GRID_NS = 10;
    localparam int SPAN_NS = 2500;

    logic [2:0] code = 3'd0;
    logic sleep = 1'b0;
    logic [15:0] q;
    int step_ns, sleep_ns, wake_ns;

    hinread_model model (
        .CLK(1'b0), .EN(1'b0), .WE(1'b0), .A(4'd0), .D(16'd0), .Q(q), .REF(code), .SLEEP(sleep), .RET(1'b0)
    );

    initial begin
        if (!$value$plusargs("step_ns=%d", step_ns) || !$value$plusargs("sleep_ns=%d", sleep_ns)
            || !$value$plusargs("wake_ns=%d", wake_ns) || !(0 < step_ns && step_ns < sleep_ns && sleep_ns < wake_ns))
            $fatal(1, "give +step_ns, +sleep_ns and +wake_ns in that order of time");
        #(step_ns) code = 3'd7;
        #(sleep_ns - step_ns) sleep = 1'b1;
        #(wake_ns - sleep_ns) sleep = 1'b0;
        for (int after = 0; after <= SPAN_NS; after += GRID_NS) begin
            $display("wake after_ns=%0d vref_v=%.6f", after, model.reference_now());
            #(GRID_NS);
        end
        $finish;
    end

endmodule
