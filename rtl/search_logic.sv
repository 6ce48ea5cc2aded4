// Hill-climb search of the cap bank code. The code register acts on falling
// edges of clk, while up, done and ready from the comparator are still held.

module search_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] code_init,
    input  logic       up,
    input  logic       done,
    input  logic       ready,
    output logic [3:0] code,
    output logic       locked,
    output logic       sample_best,
    output logic       sample_now,
    output logic       fire
);

    logic [3:0] code_q;
    logic       down;
    logic       started;
    logic       reversed;
    logic       risen;

    logic       rise;
    logic       at_edge;
    logic       jump_fits;
    logic       step_on;
    logic       probing;
    logic       probe;
    logic       turn;

    assign rise      = up && done;
    assign at_edge   = down ? (code_q == 4'd0) : (code_q == 4'd15);
    assign jump_fits = down ? (code_q <= 4'd13) : (code_q >= 4'd2);
    assign step_on   = rise && !at_edge;

    // A search that has seen no rise probes where it would lock. A probe keeps
    // the low two bits of the start code and the first step changes bit 0, so
    // bit 0 tells a probe from the first step without a flip-flop of its own.
    assign probing   = !risen && !reversed && (code_q[0] == code_init[0]);
    assign probe     = !risen && !rise && (probing || reversed || !jump_fits);
    assign turn      = !step_on && !reversed && (rise || (jump_fits && !probing));

    // Probes sit 4, 8 and 12 codes from the start code, above before below,
    // so each one lies in another quarter of the range. They are taken from
    // code_init, which must therefore hold until the search locks.
    logic [1:0] start_quarter;
    logic [1:0] quarter;
    logic [1:0] after;
    logic [1:0] quarter_next;
    logic       below;
    logic       last;

    assign start_quarter = code_init[3:2];
    assign quarter       = code_q[3:2];

    // Next quarter, and the start's own after the last probe. No probe lies
    // in the start's quarter, so those rows are left open.
    always_comb
        case ({start_quarter, quarter})
            4'b00_01: after = 2'd2;
            4'b00_10: after = 2'd3;
            4'b00_11: after = 2'd0;
            4'b01_10: after = 2'd0;
            4'b01_00: after = 2'd3;
            4'b01_11: after = 2'd1;
            4'b10_11: after = 2'd1;
            4'b10_01: after = 2'd0;
            4'b10_00: after = 2'd2;
            4'b11_10: after = 2'd1;
            4'b11_01: after = 2'd0;
            4'b11_00: after = 2'd3;
            default:  after = 2'bxx;
        endcase

    assign quarter_next = probing ? after : (start_quarter == 2'd3) ? 2'd2 : start_quarter + 2'd1;
    assign below        = quarter_next < start_quarter;
    // the last probe is in quarter 3 from the lower half, quarter 0 from the upper
    assign last         = probing && quarter[1] == quarter[0] && quarter[1] != start_quarter[1];

    // The best code so far is always one step behind the present code, so
    // every move is one adder with a small offset. A rise at a range edge
    // turns back by one step instead of two, and one after the turn holds.
    // A probe takes its upper two bits from the table and its lower two from
    // the adder, which steps back onto the start's low bits on the way in and
    // holds them between probes.
    typedef enum logic [1:0] {ON, BACK, JUMP, HOLD} move_t;
    move_t      move;
    logic [3:0] offset;
    logic [3:0] sum;

    always_comb begin
        if (step_on)
            move = ON;
        else if (turn && !rise)
            move = JUMP;
        else if (rise ? reversed : probing)
            move = HOLD;
        else
            move = BACK;

        case (move)
            ON:      offset = 4'd1;
            BACK:    offset = 4'hf;
            JUMP:    offset = 4'he;
            default: offset = 4'd0;
        endcase
        if (down)
            offset = -offset;
    end

    assign sum = code_q + offset;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_q   <= 4'd0;
            down     <= 1'b0;
            started  <= 1'b0;
            reversed <= 1'b0;
            risen    <= 1'b0;
            locked   <= 1'b0;
        end else if (!started) begin
            started <= 1'b1;
            down    <= code_init == 4'd15;
            code_q  <= (code_init == 4'd15) ? 4'd14 : code_init + 4'd1;
        end else if (!locked) begin
            if (rise)
                risen <= 1'b1;
            if (probe) begin
                code_q   <= {quarter_next, sum[1:0]};
                down     <= below;
                reversed <= 1'b0;
                locked   <= last;
            end else begin
                code_q <= sum;
                if (turn) begin
                    down     <= !down;
                    reversed <= 1'b1;
                end else if (!step_on) begin
                    locked <= 1'b1;
                end
            end
        end
    end

    assign code        = started ? code_q : code_init;
    // hold_now stops tracking at the lock, so it draws no charge while the code holds
    assign sample_now  = !(clk && started) && !locked;
    assign fire        = clk && started && !locked;
    assign sample_best = !started || (!locked && rise && ready);

endmodule
