// Read access of the model: the checkerboard in words 0 and 1, read as the transistor bench reads it
`timescale 1ps / 1fs

module hinread_model_read_tb;

    localparam realtime PERIOD = 20000.0;

    logic clk = 1'b0;
    logic en = 1'b0, we = 1'b0;
    logic [3:0] a = '0;
    logic [15:0] d = '0, q;
    realtime rise, changed;

    hinread_model model (.CLK(clk), .EN(en), .WE(we), .A(a), .D(d), .Q(q), .REF(3'd3), .SLEEP(1'b0), .RET(1'b0));

    always #(PERIOD / 2) clk = ~clk;
    always @(posedge clk) rise = $realtime;
    always @(q[0]) changed = $realtime;

    task automatic cycle(input logic enable, input logic write, input logic [3:0] address, input logic [15:0] data);
        @(negedge clk);
        en = enable;
        we = write;
        a = address;
        d = data;
    endtask

    task automatic read(input logic [3:0] address, input logic expected);
        realtime start;
        cycle(1'b1, 1'b0, address, '0);
        @(posedge clk);
        start = $realtime;
        @(negedge clk);
        @(posedge clk);
        if (q[0] !== expected) begin
            $display("model read of word %0d returned %b, expected %b", address, q[0], expected);
            $fatal(1, "model read wrong");
        end
        if (changed > start) $display("model_access_ns = %.4f", (changed - start) / 1000.0);
    endtask

    initial begin
        cycle(1'b1, 1'b1, 4'd0, 16'h5555);
        cycle(1'b1, 1'b1, 4'd1, 16'haaaa);
        cycle(1'b0, 1'b0, 4'd0, '0);
        cycle(1'b0, 1'b0, 4'd0, '0);
        read(4'd0, 1'b1);
        read(4'd1, 1'b0);
        read(4'd0, 1'b1);
        $finish;
    end

endmodule
