`timescale 1ns / 1ps

// Real-number model of the analog part of Coorec around the search RTL.

module coorec_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] code_init,
    output logic [3:0] code,
    output logic       locked
);

    // table
    real    half;
    real    droop_v_per_us;
    real    decide_ns;
    real    tau_ns;
    real    offset_mv;
    real    pad_ff;
    real    bank_ff [16];
    real    curve_c [$];
    real    curve_v [$];
    logic   loaded = 1'b0;
    string  keys [6] = '{"half", "droop_v_per_us", "decide_ns", "tau_ns", "offset_mv", "pad_ff"};
    integer extrapolated = 0;

    // analog state
    real    vout = 0.0;
    real    target = 0.0;
    real    v_now = 0.0;
    real    v_best = 0.0;
    real    now_held = 0.0;
    real    best_held = 0.0;
    real    now_since = 0.0;
    real    best_since = 0.0;
    real    gain = 0.0;
    logic [3:0] code_seen = 4'bx;

    // comparator
    logic   up = 1'b0;
    logic   done = 1'b0;
    logic   ready = 1'b0;
    integer fires = 0;
    integer fire_serial = 0;
    integer fire_due = 0;
    integer undecided_fire = 0;

    logic   sample_best;
    logic   sample_now;
    logic   fire;

    search_logic search (
        .clk(clk), .rst_n(rst_n), .code_init(code_init),
        .up(up), .done(done), .ready(ready),
        .code(code), .locked(locked),
        .sample_best(sample_best), .sample_now(sample_now), .fire(fire)
    );

    task automatic fail(input string message);
        $display("model error: %s", message);
        $fatal(1);
    endtask

    function automatic string trimmed(input string line);
        integer last;
        last = line.len() - 1;
        while (last >= 0 && (line[last] == "\n" || line[last] == "\r" || line[last] == " "))
            last = last - 1;
        return line.substr(0, last);
    endfunction

    // table file
    task automatic load(input string file);
        integer fd;
        integer count;
        integer line_number;
        integer bank_lines;
        integer index;
        string  line;
        string  key;
        string  rest;
        real    first;
        real    second;
        logic [5:0] seen;
        logic [15:0] bank_seen;

        fd = $fopen(file, "r");
        if (fd == 0)
            fail($sformatf("cannot open table %s", file));
        seen = 6'b0;
        bank_seen = 16'b0;
        bank_lines = 0;
        line_number = 0;
        curve_c.delete();
        curve_v.delete();

        while ($fgets(line, fd)) begin
            line_number = line_number + 1;
            key = "";
            count = $sscanf(line, "%s", key);
            if (count < 1 || key.len() == 0 || key[0] == "#")
                continue;

            if (key == "bank") begin
                count = $sscanf(line, "%s %d %f %s", key, index, first, rest);
                if (count != 3 || index < 0 || index > 15)
                    fail($sformatf("%s line %0d: expected \"bank CODE C_FF\"", file, line_number));
                if (bank_seen[index])
                    fail($sformatf("%s line %0d: bank code %0d given twice", file, line_number, index));
                bank_seen[index] = 1'b1;
                bank_ff[index] = first;
                bank_lines = bank_lines + 1;
            end else if (key == "curve") begin
                count = $sscanf(line, "%s %f %f %s", key, first, second, rest);
                if (count != 3)
                    fail($sformatf("%s line %0d: expected \"curve C_FF V\"", file, line_number));
                if (curve_c.size() > 0 && first <= curve_c[curve_c.size() - 1])
                    fail($sformatf("%s line %0d: curve not sorted by rising C_FF", file, line_number));
                curve_c.push_back(first);
                curve_v.push_back(second);
            end else begin
                count = $sscanf(line, "%s %f %s", key, first, rest);
                index = -1;
                for (int name = 0; name < 6; name++)
                    if (key == keys[name])
                        index = name;
                if (index < 0 || count != 2)
                    fail($sformatf("%s line %0d: cannot read \"%s\"", file, line_number, trimmed(line)));
                if (seen[index])
                    fail($sformatf("%s line %0d: %s given twice", file, line_number, key));
                seen[index] = 1'b1;
                case (index)
                    0: half = first;
                    1: droop_v_per_us = first;
                    2: decide_ns = first;
                    3: tau_ns = first;
                    4: offset_mv = first;
                    default: pad_ff = first;
                endcase
            end
        end
        $fclose(fd);

        for (int name = 0; name < 6; name++)
            if (!seen[name])
                fail($sformatf("%s has no %s line", file, keys[name]));
        if (bank_lines != 16)
            fail($sformatf("%s has %0d bank lines, 16 expected", file, bank_lines));
        if (curve_c.size() < 2)
            fail($sformatf("%s has %0d curve lines, at least 2 expected", file, curve_c.size()));
        if (tau_ns <= 0.0 || decide_ns <= 0.0)
            fail($sformatf("%s: tau_ns and decide_ns must be positive", file));

        gain = 1.0 - $exp(-1.0 / tau_ns);
        loaded = 1'b1;
        code_seen = 4'bx;
    endtask

    // settled output at one code, counting lookups outside the curve
    function automatic real level(input logic [3:0] at_code);
        real    c_total;
        integer last;
        integer index;
        c_total = pad_ff / 2.0 + bank_ff[at_code];
        last = curve_c.size() - 1;
        if (c_total < curve_c[0] || c_total > curve_c[last]) begin
            extrapolated = extrapolated + 1;
            $display("model warning: code %0d, %0.6g fF across the legs is outside the curve (%0.6g to %0.6g fF), end value held",
                     at_code, c_total, curve_c[0], curve_c[last]);
            return (c_total < curve_c[0]) ? curve_v[0] : curve_v[last];
        end
        index = 0;
        while (index < last - 1 && c_total > curve_c[index + 1])
            index = index + 1;
        return curve_v[index] + (curve_v[index + 1] - curve_v[index])
               * (c_total - curve_c[index]) / (curve_c[index + 1] - curve_c[index]);
    endfunction

    // start from the settled output at the present code
    task automatic restart();
        if (^code === 1'bx)
            fail("restart with the code unknown");
        target = level(code);
        code_seen = code;
        vout = target;
        v_now = half * vout;
        v_best = half * vout;
        now_held = v_now;
        best_held = v_best;
        now_since = $realtime;
        best_since = $realtime;
    endtask

    function automatic real drooped(input real held, input real since);
        real fall;
        fall = droop_v_per_us * ($realtime - since) / 1000.0;
        if (held > 0.0)
            return (held > fall) ? held - fall : 0.0;
        return (-held > fall) ? held + fall : 0.0;
    endfunction

    // output and samplers in 1 ns steps, half a step away from the clock edges
    initial begin
        #0.5;
        forever begin
            if (loaded && ^code !== 1'bx) begin
                if (code !== code_seen) begin
                    target = level(code);
                    code_seen = code;
                end
                vout = vout + (target - vout) * gain;

                if (sample_now === 1'b1) begin
                    v_now = half * vout;
                    now_held = v_now;
                    now_since = $realtime;
                end else begin
                    v_now = drooped(now_held, now_since);
                end

                if (sample_best === 1'b1) begin
                    v_best = half * vout;
                    best_held = v_best;
                    best_since = $realtime;
                end else begin
                    v_best = drooped(best_held, best_since);
                end
            end
            #1;
        end
    end

    // fire pulses counted from the release
    always @(posedge rst_n) fires = 0;

    // the latch clears at each firing and keeps up and done until the next one
    always @(posedge fire) begin
        fires = fires + 1;
        fire_serial = fire_serial + 1;
        up = 1'b0;
        done = 1'b0;
        ready = 1'b0;
        fire_due <= #(decide_ns) fire_serial;
    end

    always @(negedge fire) ready = 1'b0;

    // a decision belongs to the fire pulse that started it, so a short pulse cannot leave one armed
    always @(fire_due) begin
        if (fire === 1'b1 && fire_due == fire_serial) begin
            ready = 1'b1;
            up = (v_now - v_best + offset_mv * 1e-3 > 0.0);
            done = fires != undecided_fire;
        end
    end

endmodule


// One search from the plusargs, ending in the search line.
module coorec_model_tb;

    logic       clk = 1'b1;
    logic       rst_n;
    logic [3:0] code_init;
    logic [3:0] code;
    logic       locked;

    coorec_model dut (
        .clk(clk), .rst_n(rst_n), .code_init(code_init),
        .code(code), .locked(locked)
    );

    localparam real PERIOD = 1000.0;
    localparam real RELEASE = 20.0;

    always #(PERIOD / 2) clk = !clk;

    string  table_file;
    string  trace_file;
    integer trace = 0;
    integer start;
    integer clocks = 40;
    logic   found;
    real    value;

    // a plusarg given as a number, refused when anything else follows it
    task automatic number_plusarg(input string name, output logic found, output real number);
        string text;
        string rest;
        found = $value$plusargs({name, "=%s"}, text);
        if (found && $sscanf(text, "%f%s", number, rest) != 1)
            dut.fail($sformatf("+%s=%s is not a number", name, text));
    endtask

    always #10 if (trace != 0)
        $fdisplay(trace, "%0.3f %0d %0.6f %0.6f %0.6f %0d",
                  $realtime / 1000.0, code, dut.vout, dut.v_now, dut.v_best, locked);

    initial begin
        integer count;
        integer best_code;
        integer held;
        real    best_vout;
        real    candidate;

        if (!$value$plusargs("table=%s", table_file))
            dut.fail("+table=FILE is required");
        number_plusarg("start", found, value);
        if (!found || value != $floor(value) || value < 0 || value > 15)
            dut.fail("+start=CODE (0 to 15) is required");
        start = $rtoi(value);
        number_plusarg("clocks", found, value);
        if (found) begin
            if (value != $floor(value) || value < 1)
                dut.fail("+clocks must be a whole number of at least 1");
            clocks = $rtoi(value);
        end

        dut.load(table_file);
        number_plusarg("pad_ff", found, value);
        if (found)
            dut.pad_ff = value;
        number_plusarg("offset_mv", found, value);
        if (found)
            dut.offset_mv = value;
        if ($value$plusargs("trace=%s", trace_file)) begin
            trace = $fopen(trace_file, "w");
            if (trace == 0)
                dut.fail($sformatf("cannot write %s", trace_file));
            $fdisplay(trace, "time_us code vout v_now v_best locked");
        end

        code_init = start[3:0];
        rst_n = 1'b0;
        #0.25 dut.restart();

        // released in the high phase after the rising edge at 1 us
        #(PERIOD + RELEASE - 0.25) rst_n = 1'b1;
        count = 0;
        while (count < clocks && locked !== 1'b1) begin
            @(negedge clk);
            #1 count = count + 1;
        end
        if (locked !== 1'b1)
            count = clocks + 1;
        held = code;

        best_code = 0;
        best_vout = dut.level(4'd0);
        for (int index = 1; index < 16; index++) begin
            candidate = dut.level(index[3:0]);
            if (candidate > best_vout) begin
                best_code = index;
                best_vout = candidate;
            end
        end

        $display("search start=%0d pad_ff=%0.6g offset_mv=%0.6g held=%0d clocks=%0d locked=%0d vout=%0.6g best_code=%0d best_vout=%0.6g extrapolated=%0d",
                 start, dut.pad_ff, dut.offset_mv, held, count, locked === 1'b1, dut.target,
                 best_code, best_vout, dut.extrapolated);
        if (trace != 0)
            $fclose(trace);
        $finish;
    end

endmodule
