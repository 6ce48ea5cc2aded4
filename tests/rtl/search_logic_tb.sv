`timescale 1ns / 1ps

// Self-check of the search RTL around a synthetic output curve. The
// comparator and samplers here are behavioural stand-ins for the testbench
// only.

module search_logic_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [3:0] code_init = 4'd0;
    logic       up = 1'b0;
    logic       done = 1'b0;
    logic       ready;
    logic [3:0] code;
    logic       locked;
    logic       sample_best;
    logic       sample_now;
    logic       fire;

    search_logic dut (
        .clk(clk), .rst_n(rst_n), .code_init(code_init),
        .up(up), .done(done), .ready(ready),
        .code(code), .locked(locked),
        .sample_best(sample_best), .sample_now(sample_now), .fire(fire)
    );

    always #500 clk = !clk;

    // output curve with one peak, in mV, flat from tail codes away on when tail is above 0
    integer peak = 8;
    integer tail = 0;
    integer vout_now;
    integer vout;
    integer held_best;
    integer held_now;

    function automatic integer level(input integer c, input integer top, input integer flat);
        integer distance;
        distance = (c > top) ? c - top : top - c;
        if (flat > 0 && distance > flat)
            distance = flat;
        level = 1000 - 20 * distance;
    endfunction

    always @(*) vout_now = level(code, peak, tail);
    always @(vout_now) vout <= #20 vout_now;

    always @(*) if (sample_best) held_best = vout;
    always @(*) if (sample_now) held_now = vout;

    // comparator: cleared by fire, decides 50 ns later if fire is still high,
    // and holds to the next fire
    logic   fired = 1'b0;
    logic   dead = 1'b0;
    integer miss_clock = -1;
    integer fire_count = 0;
    integer fire_locked = 0;
    integer fire_serial = 0;
    integer fire_due = 0;

    // hold_now must stay in hold from the lock on
    integer tracked_locked = 0;

    always @(clk) #100 if (locked === 1'b1 && sample_now !== 1'b0)
        tracked_locked = tracked_locked + 1;

    assign ready = fire && fired;

    always @(posedge fire) begin
        fire_count = fire_count + 1;
        if (locked)
            fire_locked = fire_locked + 1;
        up = 1'b0;
        done = 1'b0;
        fired = 1'b0;
        fire_serial = fire_serial + 1;
        fire_due <= #50 fire_serial;
    end

    always @(negedge fire) fired = 1'b0;

    always @(fire_due) begin
        if (fire && fire_due == fire_serial) begin
            fired = 1'b1;
            if (!dead && fire_count != miss_clock) begin
                up = held_now > held_best;
                done = 1'b1;
            end
        end
    end

    // checks
    integer passed = 0;
    integer failed = 0;
    integer errors;

    task automatic check_known(input string where);
        if ((^{code, locked, sample_best, sample_now, fire}) === 1'bx) begin
            $display("  %s: unknown output code=%b locked=%b sample_best=%b sample_now=%b fire=%b",
                     where, code, locked, sample_best, sample_now, fire);
            errors = errors + 1;
        end
    endtask

    task automatic hold_in_reset(input integer start);
        rst_n = 1'b0;
        #1;
        code_init = start[3:0];
        #20;
        check_known("in reset");
        if (code !== code_init || locked !== 1'b0 || sample_best !== 1'b1
                || sample_now !== 1'b1 || fire !== 1'b0) begin
            $display("  in reset: code=%0d locked=%b sample_best=%b sample_now=%b fire=%b",
                     code, locked, sample_best, sample_now, fire);
            errors = errors + 1;
        end
    endtask

    // expected codes after each falling edge, first edge in the low nibble
    task automatic run_case(input string name, input integer start, input integer best,
                            input integer flat, input logic kill, input integer miss,
                            input logic [63:0] expected, input integer edges, input integer lock_edge);
        string seen;
        integer want;
        errors = 0;
        seen = "";
        peak = best;
        tail = flat;
        dead = kill;
        miss_clock = miss;

        @(posedge clk);
        hold_in_reset(start);
        repeat (2) @(posedge clk);
        #200 rst_n = 1'b1;
        fire_count = 0;
        fire_locked = 0;
        tracked_locked = 0;

        for (int edge_index = 1; edge_index <= edges + 4; edge_index++) begin
            @(negedge clk);
            #100;
            check_known($sformatf("edge %0d", edge_index));
            want = expected[4 * ((edge_index <= edges) ? edge_index - 1 : edges - 1) +: 4];
            seen = {seen, $sformatf(" %0d%s", code, locked ? "L" : "")};
            if (code !== want[3:0] || locked !== (edge_index >= lock_edge)) begin
                $display("  edge %0d: code=%0d locked=%b, expected code=%0d locked=%b",
                         edge_index, code, locked, want, edge_index >= lock_edge);
                errors = errors + 1;
            end
        end

        if (fire_count != lock_edge - 1) begin
            $display("  %0d comparisons, expected %0d", fire_count, lock_edge - 1);
            errors = errors + 1;
        end
        if (fire_locked != 0) begin
            $display("  fire rose %0d times while locked", fire_locked);
            errors = errors + 1;
        end
        if (tracked_locked != 0) begin
            $display("  sample_now high at %0d clock phases while locked", tracked_locked);
            errors = errors + 1;
        end

        // reset in the high phase clears the lock at once
        @(posedge clk);
        #100 rst_n = 1'b0;
        #20;
        check_known("after reset");
        if (code !== start[3:0] || locked !== 1'b0 || fire !== 1'b0
                || sample_best !== 1'b1 || sample_now !== 1'b1) begin
            $display("  after reset: code=%0d locked=%b fire=%b sample_best=%b sample_now=%b",
                     code, locked, fire, sample_best, sample_now);
            errors = errors + 1;
        end

        if (errors == 0) begin
            passed = passed + 1;
            $display("PASS %s: start %0d, best %0d, codes%s", name, start, best, seen);
        end else begin
            failed = failed + 1;
            $display("FAIL %s: start %0d, best %0d, codes%s", name, start, best, seen);
        end
    endtask

    initial begin
        // power-up: flip-flops unknown until the reset reaches them
        errors = 0;
        #0.1 rst_n = 1'b0;
        #20;
        check_known("power-up");
        code_init = 4'd9;
        #20;
        check_known("power-up");
        if (code !== 4'd9) begin
            $display("  power-up: code=%0d, expected 9", code);
            errors = errors + 1;
        end
        if (errors == 0) begin
            passed = passed + 1;
            $display("PASS power-up: no unknown output in reset, code follows code_init");
        end else begin
            failed = failed + 1;
            $display("FAIL power-up");
        end

        //       name                  start best tail dead miss  codes (last first)        edges lock
        run_case("below mid",          7,    8,   0,   0,   -1,   64'h8798,                  4,    4);
        run_case("above mid",          9,    8,   0,   0,   -1,   64'h878a,                  4,    4);
        run_case("below 1",            0,    1,   0,   0,   -1,   64'h1021,                  4,    4);
        run_case("above 1",            2,    1,   0,   0,   -1,   64'h1013,                  4,    4);
        run_case("above 0",            1,    0,   0,   0,   -1,   64'h0002,                  3,    3);
        run_case("at 0",               0,    0,   0,   0,   -1,   64'h0_c841,                5,    5);
        run_case("below 14",           13,   14,  0,   0,   -1,   64'hedfe,                  4,    4);
        run_case("above 14",           15,   14,  0,   0,   -1,   64'hefde,                  4,    4);
        run_case("below 15",           14,   15,  0,   0,   -1,   64'h0fef,                  3,    3);
        run_case("at 15",              15,   15,  0,   0,   -1,   64'hf_37be,                5,    5);
        run_case("three below",        2,    5,   0,   0,   -1,   64'h54_6543,               6,    6);
        run_case("three above",        11,   8,   0,   0,   -1,   64'h87_89ac,               6,    6);
        run_case("dead comparator",    7,    8,   0,   1,   -1,   64'h7f_3b68,               6,    6);
        run_case("dead at 0",          0,    8,   0,   1,   -1,   64'h0_c841,                5,    5);
        run_case("dead at 15",         15,   8,   0,   1,   -1,   64'hf_37be,                5,    5);
        run_case("missed done",        5,    8,   0,   0,   2,    64'h6576,                  4,    4);
        run_case("probe above",        6,    12,  3,   0,   -1,   64'hcb_dcba_57,            8,    8);
        run_case("probe below",        9,    3,   3,   0,   -1,   64'h3_4234_5d8a,           9,    9);
        run_case("probe past range",   13,   2,   2,   0,   -1,   64'h2_3201_59ce,           9,    9);
        run_case("probe at 15",        3,    15,  3,   0,   -1,   64'hfe_fb72_4,             7,    7);
        run_case("probes all fall",    6,    6,   3,   0,   -1,   64'h6e_2a57,               6,    6);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
