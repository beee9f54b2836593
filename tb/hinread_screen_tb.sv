// Self-checking testbench of hinread_screen driving the real-number model, one instance per case
`timescale 1ns / 1ps

package hinread_screen_tb_shapes;
    localparam int HEALTHY = 0;
    localparam int LOW_CODES = 1;
    localparam int HIGH_CODES = 2;
    localparam int NEVER = 3;
    localparam int RESET_START = 4;
endpackage

module hinread_screen_case
    import hinread_screen_tb_shapes::*;
#(
    parameter string NAME = "",
    parameter int SHAPE = HEALTHY,
    parameter int COLUMN = 0,
    parameter logic [2:0] CODE = 3'd3,
    parameter int SETTLE_CYCLES = 100,
    parameter real PERIOD = 20.0
) (
    input logic clk
);

    localparam int SCREEN_CYCLES = 2 * (9 * SETTLE_CYCLES + 600);

    logic rst_n, start;
    logic [2:0] code;
    logic [3:0] col;
    logic busy, done;
    logic m_en, m_we;
    logic [3:0] m_a;
    logic [15:0] m_d, m_q;
    logic [2:0] m_ref;
    logic [2:0] lo, hi;
    logic none, gap;

    hinread_screen #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .code(code), .busy(busy), .done(done),
        .m_en(m_en), .m_we(m_we), .m_a(m_a), .m_d(m_d), .m_ref(m_ref), .m_q(m_q),
        .col(col), .lo(lo), .hi(hi), .none(none), .gap(gap)
    );

    hinread_model model (
        .CLK(clk), .EN(m_en), .WE(m_we), .A(m_a), .D(m_d), .Q(m_q), .REF(m_ref), .SLEEP(1'b0), .RET(1'b0)
    );

    int failures = 0;
    bit finished = 0;

    task automatic miss(input string what);
        failures++;
        $display("case %s: MISS at %0t: %s", NAME, $realtime, what);
    endtask

    // Expected report of every column
    logic [7:0] expected [16];
    logic [2:0] want_lo [16];
    logic [2:0] want_hi [16];
    logic want_none [16];
    logic want_gap [16];

    task automatic expect_from_model();
        for (int c = 0; c < 16; c++) begin
            int first, last, count;
            for (int k = 0; k < 8; k++)
                expected[c][k] = model.decide(c, k, 1'b1) === 1'b1 && model.decide(c, k, 1'b0) === 1'b0;
            first = -1;
            last = -1;
            count = 0;
            for (int k = 0; k < 8; k++)
                if (expected[c][k]) begin
                    if (first < 0) first = k;
                    last = k;
                    count++;
                end
            want_none[c] = count == 0;
            want_lo[c] = want_none[c] ? 3'd0 : 3'(first);
            want_hi[c] = want_none[c] ? 3'd0 : 3'(last);
            want_gap[c] = !want_none[c] && (last - first + 1 != count);
        end
    endtask

    // The parameter file must give the shape the case is named for
    task automatic check_shape();
        for (int c = 0; c < 16; c++) begin
            if (c == COLUMN && SHAPE == LOW_CODES) begin
                if (want_none[c] || want_lo[c] == 3'd0 || want_hi[c] != 3'd7)
                    miss($sformatf("column %0d does not fail at the low codes only (mask %b)", c, expected[c]));
            end else if (c == COLUMN && SHAPE == HIGH_CODES) begin
                if (want_none[c] || want_lo[c] != 3'd0 || want_hi[c] == 3'd7)
                    miss($sformatf("column %0d does not fail at the high codes only (mask %b)", c, expected[c]));
            end else if (c == COLUMN && SHAPE == NEVER) begin
                if (!want_none[c])
                    miss($sformatf("column %0d passes at some code (mask %b)", c, expected[c]));
            end else if (expected[c] != 8'hff) begin
                miss($sformatf("column %0d is not healthy (mask %b)", c, expected[c]));
            end
        end
    endtask

    task automatic check_report(input string when);
        for (int c = 0; c < 16; c++) begin
            col = 4'(c);
            #1;
            if (none !== want_none[c] || gap !== want_gap[c]
                || (!want_none[c] && !want_gap[c] && (lo !== want_lo[c] || hi !== want_hi[c])))
                miss($sformatf("%s column %0d: lo %0d hi %0d none %b gap %b, expected lo %0d hi %0d none %b gap %b",
                               when, c, lo, hi, none, gap, want_lo[c], want_hi[c], want_none[c], want_gap[c]));
        end
    endtask

    task automatic check_reset_values();
        if (busy !== 1'b0 || done !== 1'b0 || m_en !== 1'b0 || m_we !== 1'b0)
            miss($sformatf("after reset busy %b done %b m_en %b m_we %b", busy, done, m_en, m_we));
        if (m_ref !== code)
            miss($sformatf("after reset m_ref %0d does not follow code %0d", m_ref, code));
        for (int c = 0; c < 16; c++) begin
            col = 4'(c);
            #1;
            if (lo !== 3'd0 || hi !== 3'd0 || none !== 1'b1 || gap !== 1'b0)
                miss($sformatf("after reset column %0d: lo %0d hi %0d none %b gap %b", c, lo, hi, none, gap));
        end
    endtask

    // Access and reference monitor
    realtime ref_changed = 0.0;
    realtime closest = 1.0e9;
    int accesses = 0;
    int step_accesses = 0;
    int steps = 0;
    logic [2:0] step_codes [$];
    int step_counts [$];
    logic previous_busy = 1'b0;
    logic previous_done = 1'b0;

    function automatic logic [15:0] checkerboard(input logic [3:0] address, input logic invert);
        return (address[0] ^ invert) ? 16'haaaa : 16'h5555;
    endfunction

    always @(m_ref) begin
        if (busy === 1'b1) begin
            if (steps > 0) step_counts.push_back(step_accesses);
            step_codes.push_back(m_ref);
            step_accesses = 0;
            steps++;
        end
        ref_changed = $realtime;
    end

    always @(posedge clk) if (rst_n === 1'b1) begin
        // $isunknown of a concatenation reads 1 in Icarus 13, so the bits are reduced by hand
        if ((^{m_en, busy, done}) === 1'bx)
            miss($sformatf("unknown control: m_en %b busy %b done %b", m_en, busy, done));
        if (m_en === 1'b1) begin
            realtime since;
            int index;
            logic write_expected;
            since = $realtime - ref_changed;
            if (since < closest) closest = since;
            if (since < SETTLE_CYCLES * PERIOD)
                miss($sformatf("access %0.1f cycles after m_ref changed", since / PERIOD));
            if (busy !== 1'b1) miss("access while not busy");

            // checkerboard order within a code: write, read, write inverse, read
            index = step_accesses % 64;
            write_expected = index < 16 || (index >= 32 && index < 48);
            if (m_we !== write_expected || m_a !== 4'(index % 16)
                || (write_expected && m_d !== checkerboard(m_a, index >= 32)))
                miss($sformatf("access %0d of code %0d: we %b a %0d d %h", index, m_ref, m_we, m_a, m_d));
            accesses++;
            step_accesses++;
        end

        #1;
        if (busy === 1'b1 && done !== 1'b0) miss("done high while busy");
        if (previous_busy === 1'b1 && busy === 1'b0 && done !== 1'b1) miss("busy fell without done");
        if (previous_busy === 1'b0 && previous_done === 1'b0 && done === 1'b1) miss("done rose without a screen");
        previous_busy = busy;
        previous_done = done;
    end

    // One screen from a start pulse, with the pre-test code on code
    task automatic screen(output bit completed);
        int cycles;
        completed = 0;
        steps = 0;
        step_codes.delete();
        step_counts.delete();
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        if (busy !== 1'b1 || done !== 1'b0) miss($sformatf("after start busy %b done %b", busy, done));

        cycles = 0;
        while (done !== 1'b1 && cycles < SCREEN_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        #1;
        if (done !== 1'b1) begin
            miss($sformatf("done not raised within %0d cycles", SCREEN_CYCLES));
            return;
        end
        if (busy !== 1'b0) miss("busy still high with done");
        if (m_ref !== CODE) miss($sformatf("m_ref %0d when done rose, applied code %0d", m_ref, CODE));
        step_counts.push_back(step_accesses);

        // codes 0 to 7, then the applied code without accesses
        if (step_codes.size() != 9)
            miss($sformatf("%0d code changes during the screen, expected 9", step_codes.size()));
        for (int k = 0; k < step_codes.size() && k < 9; k++) begin
            logic [2:0] want;
            want = k < 8 ? 3'(k) : CODE;
            if (step_codes[k] !== want)
                miss($sformatf("code change %0d went to %0d, expected %0d", k, step_codes[k], want));
            if (step_counts[k] != (k < 8 ? 64 : 0))
                miss($sformatf("%0d accesses at code %0d", step_counts[k], step_codes[k]));
        end

        repeat (10) @(negedge clk);
        if (done !== 1'b1 || busy !== 1'b0 || m_ref !== CODE)
            miss($sformatf("10 cycles after done: busy %b done %b m_ref %0d", busy, done, m_ref));
        completed = 1;
    endtask

    initial begin
        bit completed;
        string checked;
        rst_n = 1'b0;
        start = SHAPE == RESET_START;
        code = CODE;
        col = 4'd0;
        repeat (4) @(negedge clk);
        expect_from_model();
        check_shape();

        start = 1'b0;
        rst_n = 1'b1;
        if (SHAPE == RESET_START) begin
            // a started screen would raise busy at once and access within SETTLE_CYCLES + 3
            repeat (2 * SETTLE_CYCLES + 50) begin
                @(negedge clk);
                if (busy !== 1'b0 || done !== 1'b0 || m_en !== 1'b0) begin
                    miss($sformatf("screen ran after reset: busy %b done %b m_en %b", busy, done, m_en));
                    break;
                end
            end
            check_reset_values();
            checked = $sformatf("start held in reset ignored for %0d cycles, reset values of every output and column, ",
                                2 * SETTLE_CYCLES + 50);
        end else begin
            repeat (3) @(negedge clk);
            check_reset_values();
            checked = "reset values, ";
        end

        screen(completed);
        if (completed) check_report("after done,");
        checked = {checked, $sformatf("busy and done, codes 0 to 7 and back to %0d, %0d accesses in checkerboard order, ",
                                      CODE, accesses)};
        if (accesses > 0)
            checked = {checked, $sformatf("closest access %0.1f cycles after an m_ref change (at least %0d), ",
                                          closest / PERIOD, SETTLE_CYCLES)};
        $display("case %s (%s, column %0d mask %b): %slo hi none gap of 16 columns against the model: %0d mismatches",
                 NAME, model.PARAMS, COLUMN, expected[COLUMN], checked, failures);
        finished = 1;
    end

endmodule

module hinread_screen_tb;
    import hinread_screen_tb_shapes::*;

    parameter int SETTLE_CYCLES = 100;
    localparam real PERIOD = 20.0;

    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    hinread_screen_case #(.NAME("healthy"), .SHAPE(HEALTHY),
                          .COLUMN(0), .CODE(3'd3), .SETTLE_CYCLES(SETTLE_CYCLES)) healthy (.clk(clk));
    hinread_screen_case #(.NAME("low_codes"), .SHAPE(LOW_CODES),
                          .COLUMN(3), .CODE(3'd5), .SETTLE_CYCLES(SETTLE_CYCLES)) low_codes (.clk(clk));
    hinread_screen_case #(.NAME("high_codes"), .SHAPE(HIGH_CODES),
                          .COLUMN(14), .CODE(3'd2), .SETTLE_CYCLES(SETTLE_CYCLES)) high_codes (.clk(clk));
    hinread_screen_case #(.NAME("never"), .SHAPE(NEVER),
                          .COLUMN(9), .CODE(3'd6), .SETTLE_CYCLES(SETTLE_CYCLES)) never (.clk(clk));
    hinread_screen_case #(.NAME("reset_start"), .SHAPE(RESET_START),
                          .COLUMN(0), .CODE(3'd4), .SETTLE_CYCLES(SETTLE_CYCLES)) reset_start (.clk(clk));

    // Icarus cannot hand a string parameter down through a parameter of the case, so each model
    // gets its file by defparam.
    defparam healthy.model.PARAMS = "tests/cases/screen_healthy.params";
    defparam low_codes.model.PARAMS = "tests/cases/screen_low_codes.params";
    defparam high_codes.model.PARAMS = "tests/cases/screen_high_codes.params";
    defparam never.model.PARAMS = "tests/cases/screen_never.params";
    defparam reset_start.model.PARAMS = "tests/cases/screen_reset_start.params";

    localparam int LIMIT_CYCLES = 4 * (9 * SETTLE_CYCLES + 600) + 2 * SETTLE_CYCLES + 100;

    initial begin
        int total, cycles;
        $timeformat(-9, 1, " ns", 0);
        cycles = 0;
        while (!(healthy.finished && low_codes.finished && high_codes.finished && never.finished
                 && reset_start.finished) && cycles < LIMIT_CYCLES) begin
            @(posedge clk);
            cycles++;
        end

        total = healthy.failures + low_codes.failures + high_codes.failures + never.failures + reset_start.failures;
        if (!healthy.finished) begin total++; $display("case healthy: did not finish"); end
        if (!low_codes.finished) begin total++; $display("case low_codes: did not finish"); end
        if (!high_codes.finished) begin total++; $display("case high_codes: did not finish"); end
        if (!never.finished) begin total++; $display("case never: did not finish"); end
        if (!reset_start.finished) begin total++; $display("case reset_start: did not finish"); end
        $display("failures = %0d", total);
        $finish;
    end

endmodule
