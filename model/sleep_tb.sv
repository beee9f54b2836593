// Reads of the model around SLEEP and RET at code 3, one case a run (+case=NAME)
`timescale 1ns / 1ps

module hinread_model_sleep_tb;

    localparam real PERIOD = 20.0;
    localparam int REST_CYCLES = 500;

    logic clk = 1'b0;
    logic en = 1'b0, we = 1'b0, sleep = 1'b0, ret = 1'b0;
    logic [3:0] a = '0;
    logic [15:0] d = '0, q;
    string name;

    hinread_model model (.CLK(clk), .EN(en), .WE(we), .A(a), .D(d), .Q(q), .REF(3'd3), .SLEEP(sleep), .RET(ret));

    always #(PERIOD / 2) clk = ~clk;

    // One access on the next rising edge, Q shown one cycle later
    task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data,
                          input string label);
        real edge_reference;
        @(negedge clk);
        en = 1'b1;
        we = write;
        a = address;
        d = data;
        @(posedge clk);
        edge_reference = model.reference_now();
        @(negedge clk);
        en = 1'b0;
        we = 1'b0;
        @(posedge clk);
        $display("%s %0s word=%0d q=%h edge_vref_v=%.6f at_ns=%.1f", label, write ? "write" : "read", address, q,
                 edge_reference, $realtime - PERIOD);
    endtask

    // SLEEP or RET high for REST_CYCLES, falling on a rising edge, then the read of word 0 on the
    // rising edge wait_cycles later
    task automatic rest_then_read(input logic retain, input int wait_cycles);
        @(posedge clk);
        if (retain) ret = 1'b1;
        else sleep = 1'b1;
        repeat (REST_CYCLES) @(posedge clk);
        $display("asleep vref_v=%.6f", model.reference_now());
        sleep = 1'b0;
        ret = 1'b0;
        repeat (wait_cycles - 1) @(posedge clk);
        access(1'b0, 4'd0, '0, "after");
    endtask

    initial begin
        if (!$value$plusargs("case=%s", name)) $fatal(1, "no case given (+case=NAME)");
        access(1'b1, 4'd0, 16'h5555, "setup");
        access(1'b1, 4'd1, 16'haaaa, "setup");
        repeat (2) @(posedge clk);
        access(1'b0, 4'd0, '0, "before");

        // Icarus does not compare strings in a case statement
        if (name == "sleep_200ns") rest_then_read(1'b0, 10);
        else if (name == "sleep_2us") rest_then_read(1'b0, 100);
        else if (name == "ret_200ns") rest_then_read(1'b1, 10);
        else if (name == "ret_2us") rest_then_read(1'b1, 100);
        else if (name == "ret_during_read") begin
            // RET rises 1 ns after the read's clock edge, ahead of LAT
            @(negedge clk);
            en = 1'b1;
            a = 4'd1;
            @(posedge clk);
            #1 ret = 1'b1;
            @(negedge clk);
            en = 1'b0;
            @(posedge clk);
            $display("during read word=1 q=%h lat_vref_v=%.6f at_ns=%.1f", q, model.vref, $realtime - PERIOD);
            repeat (REST_CYCLES) @(posedge clk);
            $display("asleep vref_v=%.6f", model.reference_now());
            ret = 1'b0;
            repeat (99) @(posedge clk);
            access(1'b0, 4'd1, '0, "after");
        end else if (name == "ret_write") begin
            @(posedge clk);
            ret = 1'b1;
            repeat (10) @(posedge clk);
            access(1'b1, 4'd0, 16'h1234, "retained");
            repeat (REST_CYCLES) @(posedge clk);
            ret = 1'b0;
            repeat (99) @(posedge clk);
            access(1'b0, 4'd0, '0, "after");
        end else if (name == "sleep_write_in_wake") begin
            @(posedge clk);
            sleep = 1'b1;
            repeat (REST_CYCLES) @(posedge clk);
            sleep = 1'b0;
            repeat (9) @(posedge clk);
            access(1'b1, 4'd0, 16'h1234, "early");
            repeat (100) @(posedge clk);
            access(1'b0, 4'd0, '0, "after");
        end else $fatal(1, "unknown case %s", name);
        $finish;
    end

endmodule
