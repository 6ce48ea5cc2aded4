`timescale 1ns / 1ps

// Self-check of the search RTL around the real-number model. The expected codes come from the
// search sequence applied to the table's own levels, not from the RTL.

module logic_tb;

    logic       clk = 1'b1;
    logic       rst_n;
    logic [3:0] code_init;
    logic [3:0] code;
    logic       locked;

    coorec_model dut (
        .clk(clk), .rst_n(rst_n), .code_init(code_init),
        .code(code), .locked(locked)
    );

    always #500 clk = !clk;

    localparam integer MAX_EDGES = 40;
    localparam real HALF = 0.5;

    integer checks = 0;
    integer failures = 0;
    integer searches = 0;

    task automatic check(input logic good, input string what);
        checks = checks + 1;
        if (!good) begin
            failures = failures + 1;
            $display("check failed: %s", what);
        end
    endtask

    // synthetic tables
    real    levels [16];
    real    offset_mv;
    string  table_name;

    task automatic write_table(input string name, input real droop, input real tau, input real offset);
        integer fd;
        table_name = {name, ".table"};
        offset_mv = offset;
        fd = $fopen(table_name, "w");
        if (fd == 0)
            $fatal(1, "cannot write %s", table_name);
        $fdisplay(fd, "# %s", name);
        $fdisplay(fd, "half %0.3f", HALF);
        $fdisplay(fd, "droop_v_per_us %0.6g", droop);
        $fdisplay(fd, "decide_ns 10");
        $fdisplay(fd, "tau_ns %0.6g", tau);
        $fdisplay(fd, "offset_mv %0.6g", offset);
        $fdisplay(fd, "pad_ff 1000");
        for (int index = 0; index < 16; index++)
            $fdisplay(fd, "bank %0d %0d", index, 200 + 20 * index);
        for (int index = 0; index < 16; index++)
            $fdisplay(fd, "curve %0d %0.4f", 700 + 20 * index, levels[index]);
        $fclose(fd);
        dut.load(table_name);
    endtask

    function automatic integer distance(input integer a, input integer b);
        return (a > b) ? a - b : b - a;
    endfunction

    // outputs by code at -15 dBm, flat far from the peak
    real flat_tails [4][16] = '{
        '{0.1383, 0.0489, 0.0147, 0.0069, 0.0031, 0.0015, 0.0008, 0.0005,
          0.0003, 0.0003, 0.0003, 0.0002, 0.0002, 0.0002, 0.0003, 0.0004},
        '{0.0007, 0.0009, 0.0020, 0.0051, 0.0138, 0.0514, 0.1151, 0.1355,
          0.0424, 0.0144, 0.0043, 0.0022, 0.0009, 0.0005, 0.0003, 0.0003},
        '{0.5799, 0.5777, 0.5418, 0.4904, 0.4146, 0.3214, 0.2309, 0.1503,
          0.0758, 0.0456, 0.0272, 0.0239, 0.0184, 0.0152, 0.0127, 0.0126},
        '{0.4871, 0.4362, 0.2778, 0.1225, 0.0283, 0.0131, 0.0095, 0.0118,
          0.0099, 0.0097, 0.0094, 0.0096, 0.0093, 0.0092, 0.0083, 0.0065}};
    string flat_tail_names [4] = '{"ss_cold_pad_1200", "ss_cold_pad_800", "ff_hot_pad_1200", "tt_pad_1200"};

    // The offset is no multiple of 0.05 mV, so no decision sits on a tie of the 0.1 mV steps.
    task automatic flat_tail_table(input integer index, input real offset);
        for (int code_value = 0; code_value < 16; code_value++)
            levels[code_value] = flat_tails[index][code_value];
        write_table($sformatf("%s_%s", flat_tail_names[index], offset > 0.0 ? "rise" : "fall"), 0, 20, offset);
    endtask

    task automatic peak_table(input integer peak);
        for (int index = 0; index < 16; index++)
            levels[index] = 0.6 - 0.025 * distance(index, peak);
        write_table($sformatf("peak_%0d", peak), 1e-4, 150, 0.3);
    endtask

    // expected code after each falling edge and the edge at which locked rises
    integer expect_code [1:MAX_EDGES];
    integer expect_lock;

    function automatic logic fits(input integer code_value);
        return code_value >= 0 && code_value <= 15;
    endfunction

    task automatic plan(input integer start, input integer undecided);
        integer now;
        integer best;
        integer step;
        integer probe_index;
        integer probes [6] = '{4, -4, 8, -8, 12, -12};
        logic   turned;
        logic   risen;
        logic   probing;
        logic   rise;

        step = (start == 15) ? -1 : 1;
        best = start;
        now = start + step;
        turned = 1'b0;
        risen = 1'b0;
        probing = 1'b0;
        probe_index = -1;
        expect_code[1] = now;
        expect_lock = 0;
        for (int edge_index = 2; edge_index <= MAX_EDGES; edge_index++) begin
            rise = edge_index - 1 != undecided
                   && HALF * (levels[now] - levels[best]) + offset_mv * 1e-3 > 0.0;
            if (rise) begin
                best = now;
                risen = 1'b1;
            end

            // a probe that rises climbs on away from the start
            if (rise && probing) begin
                probing = 1'b0;
                turned = 1'b0;
                step = (now > start) ? 1 : -1;
            end

            if (rise && fits(now + step)) begin
                now = now + step;
            end else if (!rise && (probing || (!risen && (turned || !fits(best - step))))) begin
                probing = 1'b0;
                for (int index = probe_index + 1; index < 6 && !probing; index++)
                    if (fits(start + probes[index])) begin
                        probing = 1'b1;
                        probe_index = index;
                    end
                if (probing) begin
                    now = start + probes[probe_index];
                end else begin
                    now = start;
                    expect_lock = edge_index;
                end
            end else if (!turned && fits(best - step)) begin
                turned = 1'b1;
                step = -step;
                now = best + step;
            end else begin
                now = best;
                expect_lock = edge_index;
            end
            expect_code[edge_index] = now;
            if (expect_lock != 0)
                break;
        end
    endtask

    // the plan against the search sequence as written, codes from edge 1 in the low nibble
    task automatic check_plan(input string name, input integer start, input integer lock_edge,
                              input logic [63:0] codes);
        logic good;
        plan(start, 0);
        good = expect_lock == lock_edge;
        for (int edge_index = 1; edge_index <= lock_edge; edge_index++)
            good = good && expect_code[edge_index] == codes[4 * (edge_index - 1) +: 4];
        check(good, $sformatf("%s: plan from %0d does not follow the search sequence", name, start));
    endtask

    // watchers
    integer fires_searching = 0;
    integer fires_locked = 0;
    integer tracks_locked = 0;

    always @(posedge dut.fire) begin
        if (locked === 1'b1)
            fires_locked = fires_locked + 1;
        else if (rst_n === 1'b1)
            fires_searching = fires_searching + 1;
    end

    always @(clk) #100 if (rst_n === 1'b1 && locked === 1'b1
                           && (dut.sample_now !== 1'b0 || dut.sample_best !== 1'b0))
        tracks_locked = tracks_locked + 1;

    task automatic check_reset(input string name);
        check(code === code_init && locked === 1'b0 && dut.sample_best === 1'b1
              && dut.sample_now === 1'b1 && dut.fire === 1'b0,
              $sformatf("%s: in reset code=%b code_init=%b locked=%b sample_best=%b sample_now=%b fire=%b",
                        name, code, code_init, locked, dut.sample_best, dut.sample_now, dut.fire));
    endtask

    // One search from start. rst_n falls wherever the previous search left off. With stop_edge
    // above 0 the search is left stop_ns after that edge, still running, for the next reset.
    task automatic search(input string name, input integer start, input integer undecided,
                          input integer hold, input integer stop_edge, input real stop_ns);
        string  where;
        integer last;
        real    v_locked;
        real    t_locked;

        searches = searches + 1;
        rst_n = 1'b0;
        #1 code_init = start[3:0];
        #19 check_reset(name);
        dut.undecided_fire = undecided;

        // the start level settles while both samplers track
        @(posedge clk);
        @(posedge clk);
        #20 rst_n = 1'b1;
        fires_searching = 0;
        fires_locked = 0;
        tracks_locked = 0;
        plan(start, undecided);
        last = (stop_edge > 0) ? stop_edge : (expect_lock > 0 ? expect_lock + hold : MAX_EDGES);

        #100 check(code === start[3:0] && locked === 1'b0,
                   $sformatf("%s: after release code=%b locked=%b, expected code %0d", name, code, locked, start));

        for (int edge_index = 1; edge_index <= last; edge_index++) begin
            integer want;
            logic   want_locked;
            @(negedge clk);
            #100;
            want = (expect_lock > 0 && edge_index > expect_lock) ? expect_code[expect_lock] : expect_code[edge_index];
            want_locked = expect_lock > 0 && edge_index >= expect_lock;
            where = $sformatf("%s: start %0d, edge %0d", name, start, edge_index);
            check(code === want[3:0] && locked === want_locked,
                  $sformatf("%s: code=%b locked=%b, expected code %0d locked %0d",
                            where, code, locked, want, want_locked));
            if (expect_lock > 0 && edge_index == expect_lock) begin
                check(fires_searching == expect_lock - 1,
                      $sformatf("%s: %0d comparisons before the lock, expected %0d",
                                where, fires_searching, expect_lock - 1));
                v_locked = dut.v_now;
                t_locked = $realtime;
            end
        end

        if (stop_edge > 0) begin
            #(stop_ns - 100);
            return;
        end
        if (expect_lock == 0)
            $fatal(1, "%s: no lock within %0d edges in the plan", name, MAX_EDGES);

        // hold after the lock
        where = $sformatf("%s: start %0d, %0d clocks after the lock", name, start, hold);
        check(fires_locked == 0, $sformatf("%s: fire rose %0d times", where, fires_locked));
        check(tracks_locked == 0,
              $sformatf("%s: a sampler tracked at %0d clock phases", where, tracks_locked));
        check(dut.v_now <= v_locked
              && v_locked - dut.v_now <= dut.droop_v_per_us * ($realtime - t_locked) / 1000.0 + 1e-9,
              $sformatf("%s: hold_now moved from %0.6f to %0.6f V", where, v_locked, dut.v_now));

        // leave in the high phase, where fire would show a reset pulse
        @(posedge clk);
        #100;
    endtask

    integer missing_peak [6] = '{8, 8, 5, 0, 15, 10};
    integer missing_start [6] = '{7, 9, 2, 1, 14, 0};

    initial begin
        rst_n = 1'b0;
        code_init = 4'd6;
        for (int index = 0; index < 16; index++)
            levels[index] = 0.5;
        write_table("flat_rise", 0, 20, 0.3);
        #0.25 dut.restart();
        #20 check_reset("power-up");

        // every peak from every start
        for (int peak = 0; peak < 16; peak++) begin
            peak_table(peak);
            if (peak > 0 && peak < 15)
                check_plan($sformatf("peak %0d", peak), peak - 1, 4,
                           {48'b0, 4'(peak), 4'(peak - 1), 4'(peak + 1), 4'(peak)});
            for (int start = 0; start < 16; start++)
                search($sformatf("peak %0d", peak), start, 0, 2, 0, 0);
        end
        check_plan("peak 15", 14, 3, 64'h0_0fef);
        check_plan("peak 15", 15, 5, 64'hf_37be);
        peak_table(0);
        check_plan("peak 0", 1, 3, 64'h0_0002);
        check_plan("peak 0", 0, 5, 64'h0_c841);
        $display("logic bench: %0d searches over every peak and start", searches);

        // flat and stepped outputs decided by the offset alone
        for (int index = 0; index < 16; index++)
            levels[index] = 0.5;
        write_table("flat_rise", 0, 20, 0.3);
        for (int start = 0; start < 16; start++)
            search("flat, offset +0.3 mV", start, 0, 2, 0, 0);
        write_table("flat_fall", 0, 20, -0.3);
        check_plan("flat, offset -0.3 mV", 7, 6, 64'h7f_3b68);
        check_plan("flat, offset -0.3 mV", 13, 6, 64'hd1_59ce);
        for (int start = 0; start < 16; start++)
            search("flat, offset -0.3 mV", start, 0, 2, 0, 0);
        for (int index = 0; index < 16; index++)
            levels[index] = (index < 6) ? 0.40 : (index < 11 ? 0.45 : 0.50);
        write_table("two_steps", 0, 20, -0.3);
        for (int start = 0; start < 16; start++)
            search("two steps", start, 0, 2, 0, 0);
        for (int index = 0; index < 16; index++)
            levels[index] = (0.5 - 0.03 * distance(index, 4) > 0.6 - 0.03 * distance(index, 11))
                            ? 0.5 - 0.03 * distance(index, 4) : 0.6 - 0.03 * distance(index, 11);
        write_table("two_peaks", 1e-4, 150, 0.3);
        for (int start = 0; start < 16; start++)
            search("two peaks", start, 0, 2, 0, 0);
        $display("logic bench: %0d searches with flat, stepped and two-peaked outputs", searches);

        // flat tails, where the first step and the turn read as falls
        flat_tail_table(0, -0.12);
        check_plan("ss_cold_pad_1200", 9, 11, 64'h0101_2345_d8a);
        flat_tail_table(1, -0.12);
        check_plan("ss_cold_pad_800", 0, 8, 64'h7687_6541);
        for (int index = 0; index < 4; index++)
            for (int sign = -1; sign <= 1; sign += 2) begin
                flat_tail_table(index, 0.12 * sign);
                for (int start = 0; start < 16; start++)
                    search($sformatf("%s, offset %0.2f mV", flat_tail_names[index], 0.12 * sign),
                           start, 0, 2, 0, 0);
            end
        $display("logic bench: %0d searches with flat tails", searches);

        // a missing done in each clock of the search
        for (int pair = 0; pair < 6; pair++) begin
            integer normal;
            peak_table(missing_peak[pair]);
            plan(missing_start[pair], 0);
            normal = expect_lock;
            for (int missing = 1; missing < normal; missing++)
                search($sformatf("peak %0d, no done from fire %0d", missing_peak[pair], missing),
                       missing_start[pair], missing, 2, 0, 0);
        end
        flat_tail_table(0, -0.12);
        for (int missing = 1; missing < 11; missing++)
            search($sformatf("%s, no done from fire %0d", flat_tail_names[0], missing), 9, missing, 2, 0, 0);
        $display("logic bench: %0d searches with one done missing", searches);

        // reset in the middle of a search, in both clock phases, then a fresh search
        peak_table(8);
        search("reset in the low phase of the first clock", 7, 0, 0, 1, 100);
        search("fresh search", 9, 0, 2, 0, 0);
        search("reset after the turn, before the decision", 7, 0, 0, 3, 505);
        search("fresh search", 7, 0, 2, 0, 0);
        search("reset in the climb while hold_best tracks", 2, 0, 0, 3, 700);
        search("fresh search", 12, 0, 2, 0, 0);
        search("reset after the turn, after the decision", 2, 0, 0, 8, 800);
        search("fresh search", 3, 0, 2, 0, 0);
        search("reset in the low phase after the lock", 8, 0, 0, 4, 300);
        search("fresh search", 7, 0, 2, 0, 0);
        flat_tail_table(0, -0.12);
        search("reset between two probes", 9, 0, 0, 4, 300);
        search("fresh search", 12, 0, 2, 0, 0);
        $display("logic bench: %0d searches with resets in between", searches);

        // long hold after the lock
        search("hold", 7, 0, 24, 0, 0);
        search("hold", 15, 0, 24, 0, 0);
        peak_table(0);
        search("hold at code 0", 0, 0, 24, 0, 0);
        peak_table(15);
        search("hold at code 15", 15, 0, 24, 0, 0);
        search("hold after a missing done", 13, 2, 24, 0, 0);
        $display("logic bench: %0d searches in all, %0d checks", searches, checks);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
