// The model's VREF through the SLEEP run of the characterisation: a SLEEP pulse at each code in turn
`timescale 1ns / 1ps

module hinread_model_wake_tb;

    localparam int GRID_NS = 10;

    logic [2:0] code = 3'd0;
    logic sleep = 1'b0;
    logic [15:0] q;
    int slot_ns, rise_ns, fall_ns;

    hinread_model model (
        .CLK(1'b0), .EN(1'b0), .WE(1'b0), .A(4'd0), .D(16'd0), .Q(q), .REF(code), .SLEEP(sleep), .RET(1'b0)
    );

    initial begin
        if (!$value$plusargs("slot_ns=%d", slot_ns) || !$value$plusargs("rise_ns=%d", rise_ns)
            || !$value$plusargs("fall_ns=%d", fall_ns) || !(0 < rise_ns && rise_ns < fall_ns && fall_ns < slot_ns))
            $fatal(1, "give +slot_ns, +rise_ns and +fall_ns, SLEEP rising and falling inside the slot");
        for (int k = 0; k < 8; k++) begin
            code = 3'(k);
            #(rise_ns) sleep = 1'b1;
            #(fall_ns - rise_ns) sleep = 1'b0;
            for (int after = 0; after < slot_ns - fall_ns; after += GRID_NS) begin
                $display("wake code=%0d after_ns=%0d vref_v=%.6f", k, after, model.reference_now());
                #(GRID_NS);
            end
        end
        $finish;
    end

endmodule
