// Real-number model of the hinread macro, with the macro's pins.
// Each column keeps its read bitline as a real voltage. A read releases it at PRE_B, discharges it
// from RWL onward through the read port of a stored 0 (or lets the stored 1 leak), and the pair
// integrates RBL - VREF - trip onto its output from the fall of EQ to LAT, whose sign the latch
// passes to Q one LAT-to-Q delay later. VREF follows the ladder tap of REF with the reference's time
// constant and dips by the sensing droop while the tails are on. In SLEEP or retention (RET) the
// ladder's string floats and VREF rises toward VDD, and it returns to the tap once both fall; an
// access then, or within the wake time after, gives X on Q and a warning. Every figure comes from the
// parameter file written by model/characterise.py at one corner.
`timescale 1ps / 1fs

module hinread_model #(
    parameter string PARAMS = "",
    parameter real STEP_PS = 10.0,
    parameter real WAKE_NS = 2000.0
) (
    input  logic        CLK,
    input  logic        EN,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  logic [2:0]  REF,
    input  logic        SLEEP,
    input  logic        RET
);

    localparam int WORDS = 16;
    localparam int BITS = 16;

    // Characterised figures (SI units)
    real vdd;
    real t_pre, t_rwl, t_eq, t_lat, t_q, t_write;
    real read_slope [BITS];
    real read_kick [BITS];
    real leak_slope [BITS];
    real leak_kick [BITS];
    real tap [8];
    real droop, tau_ref;
    real tau_sleep [8];
    real tau_wake [8];
    real gm, c_out, trip;

    // State
    logic [BITS-1:0] memory [WORDS];
    real rbl [BITS];
    real pair [BITS];
    real vref;
    real vref_target;
    real vref_start;
    real vref_tau;
    realtime ref_changed;
    realtime woken = -1.0e18;
    logic loaded = 1'b0;
    logic ref_unknown = 1'b0;
    logic busy = 1'b0;
    logic asleep = 1'b0;
    logic requested = 1'b0;

    // Parameter file
    function automatic void fail(input string message);
        $display("hinread_model: %s", message);
        $fatal(1, "hinread_model: %s", message);
    endfunction

    // Leading character of a word that $sscanf has placed right-justified
    function automatic logic [7:0] leading(input logic [8*64:1] word);
        for (int i = 64; i >= 1; i--)
            if (word[8*i -: 8] != 8'd0) return word[8*i -: 8];
        return 8'd0;
    endfunction

    localparam int FIGURES = 40;
    function automatic logic [8*64:1] figure_name(input int index);
        case (index)
            0: return "vdd";
            1: return "t_pre";
            2: return "t_rwl";
            3: return "t_eq";
            4: return "t_lat";
            5: return "t_q";
            6: return "t_write";
            7: return "read_slope";
            8: return "read_kick";
            9: return "leak_slope";
            10: return "leak_kick";
            11: return "tap0";
            12: return "tap1";
            13: return "tap2";
            14: return "tap3";
            15: return "tap4";
            16: return "tap5";
            17: return "tap6";
            18: return "tap7";
            19: return "droop";
            20: return "tau_ref";
            21: return "gm";
            22: return "c_out";
            23: return "trip";
            24: return "tau_sleep0";
            25: return "tau_sleep1";
            26: return "tau_sleep2";
            27: return "tau_sleep3";
            28: return "tau_sleep4";
            29: return "tau_sleep5";
            30: return "tau_sleep6";
            31: return "tau_sleep7";
            32: return "tau_wake0";
            33: return "tau_wake1";
            34: return "tau_wake2";
            35: return "tau_wake3";
            36: return "tau_wake4";
            37: return "tau_wake5";
            38: return "tau_wake6";
            default: return "tau_wake7";
        endcase
    endfunction

    function automatic int figure_index(input logic [8*64:1] name);
        for (int i = 0; i < FIGURES; i++)
            if (name == figure_name(i)) return i;
        return -1;
    endfunction

    // A column's own figure, applied once the whole file is read so that order does not matter
    real column_value [BITS][4];
    logic column_set [BITS][4];

    function automatic void load(input string path);
        int file, status, column, index, slot;
        logic [8*256:1] line;
        logic [8*64:1] name, field, extra;
        real value;
        real values [FIGURES];
        logic [FIGURES-1:0] found;
        string missing;
        found = '0;
        foreach (column_set[c, f]) column_set[c][f] = 1'b0;
        file = $fopen(path, "r");
        if (file == 0) fail($sformatf("cannot open parameter file '%s'", path));
        while ($fgets(line, file) != 0) begin
            name = '0;
            status = $sscanf(line, "%s", name);
            if (status != 1 || leading(name) == "#") continue;
            if (name == "column") begin
                status = $sscanf(line, "%s %d %s %g %s", name, column, field, value, extra);
                if (status != 4 || column < 0 || column >= BITS)
                    fail($sformatf("%s: unreadable line: %0s", path, line));
                case (field)
                    "read_slope": slot = 0;
                    "read_kick": slot = 1;
                    "leak_slope": slot = 2;
                    "leak_kick": slot = 3;
                    default: fail($sformatf("%s: unknown column figure '%0s'", path, field));
                endcase
                if (column_set[column][slot])
                    fail($sformatf("%s: column %0d %0s given twice", path, column, field));
                column_value[column][slot] = value;
                column_set[column][slot] = 1'b1;
                continue;
            end
            status = $sscanf(line, "%s %g %s", name, value, extra);
            if (status != 2) fail($sformatf("%s: unreadable line: %0s", path, line));
            index = figure_index(name);
            if (index < 0) fail($sformatf("%s: unknown figure '%0s'", path, name));
            if (found[index]) fail($sformatf("%s: figure %0s given twice", path, name));
            values[index] = value;
            found[index] = 1'b1;
        end
        $fclose(file);
        if (!(&found)) begin
            missing = "";
            for (int i = 0; i < FIGURES; i++)
                if (!found[i]) missing = {missing, $sformatf(" %0s", figure_name(i))};
            fail($sformatf("%s: figures missing:%s", path, missing));
        end
        vdd = values[0];
        t_pre = values[1];
        t_rwl = values[2];
        t_eq = values[3];
        t_lat = values[4];
        t_q = values[5];
        t_write = values[6];
        for (int c = 0; c < BITS; c++) begin
            read_slope[c] = column_set[c][0] ? column_value[c][0] : values[7];
            read_kick[c] = column_set[c][1] ? column_value[c][1] : values[8];
            leak_slope[c] = column_set[c][2] ? column_value[c][2] : values[9];
            leak_kick[c] = column_set[c][3] ? column_value[c][3] : values[10];
        end
        for (int k = 0; k < 8; k++) tap[k] = values[11 + k];
        droop = values[19];
        tau_ref = values[20];
        gm = values[21];
        c_out = values[22];
        trip = values[23];
        for (int k = 0; k < 8; k++) begin
            tau_sleep[k] = values[24 + k];
            tau_wake[k] = values[32 + k];
            if (tau_sleep[k] <= 0.0 || tau_wake[k] <= 0.0)
                fail($sformatf("%s: figures out of order or not positive", path));
        end
        if (vdd <= 0.0 || c_out <= 0.0 || gm <= 0.0 || tau_ref <= 0.0 || t_lat <= t_eq || t_eq <= t_rwl)
            fail($sformatf("%s: figures out of order or not positive", path));
    endfunction

    // Seconds to simulation time
    function automatic realtime at(input real seconds);
        return seconds * 1.0e12;
    endfunction

    // RBL of one column, t seconds after CLK, for the stored bit
    function automatic real bitline(input int column, input logic bit_value, input real t);
        real level;
        if (t < t_rwl) return vdd;
        if (bit_value) level = vdd - leak_kick[column] - leak_slope[column] * (t - t_rwl);
        else level = vdd - read_kick[column] - read_slope[column] * (t - t_rwl);
        return level < 0.0 ? 0.0 : (level > vdd ? vdd : level);
    endfunction

    // Pair output at LAT: gm / c_out times the integral of RBL - VREF - trip from EQ to LAT
    function automatic real integrate(input int column, input logic bit_value, input real reference);
        real total, t, step;
        step = STEP_PS * 1.0e-12;
        total = 0.0;
        for (t = t_eq; t < t_lat; t += step)
            total += (bitline(column, bit_value, t + step / 2.0) - reference - trip) * step;
        return gm / c_out * total;
    endfunction

    // Settled read of one bit at a code, for testbenches that want the expected result
    function automatic logic decide(input int column, input int code, input logic bit_value);
        return integrate(column, bit_value, tap[code] - droop) > 0.0;
    endfunction

    function automatic real reference_now();
        real elapsed;
        elapsed = ($realtime - ref_changed) * 1.0e-12;
        return vref_target + (vref_start - vref_target) * $exp(-elapsed / vref_tau);
    endfunction

    // Why an access is refused, or empty: SLEEP or RET not low, or within the wake time after both fell
    function automatic string refusal();
        realtime since;
        if (SLEEP !== 1'b0 || RET !== 1'b0) return $sformatf("SLEEP %b RET %b", SLEEP, RET);
        since = $realtime - woken;
        if (since < WAKE_NS * 1.0e3)
            return $sformatf("%.1f ns after SLEEP and RET fell, within the %.0f ns wake", since / 1.0e3, WAKE_NS);
        return "";
    endfunction

    initial begin
        string path;
        path = PARAMS;
        void'($value$plusargs("params=%s", path));
        if (path == "") fail("no parameter file given (parameter PARAMS or +params=FILE)");
        load(path);
        for (int w = 0; w < WORDS; w++) memory[w] = '0;
        foreach (rbl[c]) rbl[c] = vdd;
        foreach (pair[c]) pair[c] = 0.0;
        ref_unknown = ^{REF, SLEEP, RET} === 1'bx;
        requested = SLEEP === 1'b1 || RET === 1'b1;
        asleep = requested;
        vref_target = asleep ? vdd : ref_unknown ? tap[3] : tap[REF];
        vref_start = vref_target;
        vref_tau = tau_ref;
        vref = vref_target;
        ref_changed = 0;
        Q = '0;
        loaded = 1'b1;
    end

    // Reference
    // The macro lets its ladder sleep only once the one-shot is idle, so a running access keeps its
    // reference. An unknown REF, SLEEP or RET makes every later read unknown until all are set again.
    always @(REF or SLEEP or RET or busy) if (loaded) begin
        logic sleeping;
        ref_unknown = ^{REF, SLEEP, RET} === 1'bx;
        sleeping = (SLEEP !== 1'b0 || RET !== 1'b0) && !busy;
        vref_start = reference_now();
        ref_changed = $realtime;
        if (sleeping) begin
            vref_target = vdd;
            vref_tau = ref_unknown ? tau_sleep[7] : tau_sleep[REF];
        end else if (!ref_unknown) begin
            vref_tau = asleep ? tau_wake[REF] : (vref_target != tap[REF] ? tau_ref : vref_tau);
            vref_target = tap[REF];
        end
        asleep = sleeping;
    end

    // Wake time runs from the later fall of SLEEP and RET; an unknown level counts as high
    always @(SLEEP or RET) if (loaded) begin
        logic now_requested;
        now_requested = SLEEP !== 1'b0 || RET !== 1'b0;
        if (requested && !now_requested) woken = $realtime;
        requested = now_requested;
    end

    // Access
    always @(posedge CLK) if (loaded && EN === 1'b1) begin
        logic write;
        logic [3:0] address;
        logic [BITS-1:0] data;
        real reference;
        string reason;
        write = WE;
        address = A;
        data = D;
        reason = refusal();
        if (reason != "") begin
            $display("hinread_model: warning: %0s of word %0d at %.3f ns refused (%0s), Q is unknown",
                     write ? "write" : "read", address, $realtime / 1.0e3, reason);
            Q <= 'x;
            // The macro gates requests only while SLEEP or RET is high, so a write in the wake is carried
            // out, possibly on an array supply that has not recovered. We take the word as lost.
            if (write && SLEEP === 1'b0 && RET === 1'b0) #(at(t_write)) memory[address] = 'x;
        end else begin
            busy = 1'b1;
            if (write) begin
                #(at(t_write)) memory[address] = data;
            end else begin
                // bitlines from PRE_B to LAT, for waveforms
                #(at(t_pre));
                for (real t = t_pre; t < t_lat; t += STEP_PS * 1.0e-12) begin
                    foreach (rbl[c]) rbl[c] = bitline(c, memory[address][c], t);
                    #(STEP_PS);
                end
                reference = reference_now() - droop;
                vref = reference;
                foreach (pair[c]) pair[c] = integrate(c, memory[address][c], reference);
                #(at(t_q));
                foreach (pair[c]) Q[c] <= ref_unknown || memory[address][c] === 1'bx ? 1'bx : pair[c] > 0.0;
                foreach (rbl[c]) rbl[c] = vdd;
            end
            busy = 1'b0;
        end
    end

endmodule
