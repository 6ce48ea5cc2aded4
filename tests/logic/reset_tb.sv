`timescale 1ns / 1ps

// Icarus reset test of the search RTL. Reset is asserted with the inputs unknown or at each
// pair of levels, then released, and every output must be known from then on.

module reset_tb;

    logic       clk;
    logic       rst_n;
    logic [3:0] code_init;
    logic       up;
    logic       done;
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

    integer     scenarios = 0;
    integer     samples = 0;
    integer     unknown_outputs = 0;
    logic [4:0] unknown;

    task automatic sample();
        samples = samples + 1;
        unknown = unknown | {^code === 1'bx, ^locked === 1'bx, ^sample_best === 1'bx,
                             ^sample_now === 1'bx, ^fire === 1'bx};
    endtask

    task automatic drive(input logic level, input logic [2:0] comparator, input logic [3:0] start);
        clk = level;
        {up, done, ready} = comparator;
        code_init = start;
    endtask

    task automatic scenario(input string name, input logic unknown_inputs, input logic level,
                            input logic [2:0] comparator, input logic [3:0] start);
        string outputs [5];
        outputs = '{"code", "locked", "sample_best", "sample_now", "fire"};
        scenarios = scenarios + 1;
        unknown = 5'b0;

        if (unknown_inputs)
            drive(1'bx, 3'bxxx, 4'bxxxx);
        else
            drive(level, comparator, start);
        #10 rst_n = 1'b0;
        #100 drive(level, comparator, start);
        #100 sample();

        // released in the high phase, then six clocks
        clk = 1'b1;
        #20 rst_n = 1'b1;
        #100 sample();
        for (int count = 0; count < 6; count++) begin
            #380 clk = 1'b0;
            #100 sample();
            #400 clk = 1'b1;
            #100 sample();
        end

        for (int index = 0; index < 5; index++)
            if (unknown[4 - index]) begin
                unknown_outputs = unknown_outputs + 1;
                $display("unknown output: %s after reset, %s, clk=%b up,done,ready=%b code_init=%0d",
                         outputs[index], name, level, comparator, start);
            end
    endtask

    initial begin
        // power-up: flip-flops and every input unknown
        #10 scenario("from power-up with the inputs unknown", 1'b1, 1'b1, 3'b111, 4'd5);
        for (int start = 0; start < 16; start += 5)
            scenario("from a search with the inputs unknown", 1'b1, 1'b1, 3'b111, start[3:0]);
        for (int level = 0; level < 2; level++)
            for (int comparator = 0; comparator < 8; comparator++)
                for (int start = 0; start < 16; start += 5)
                    scenario("with the inputs at these levels", 1'b0, level[0], comparator[2:0], start[3:0]);
        $display("reset test: %0d scenarios, %0d samples", scenarios, samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
