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

    logic       rise;
    logic       at_edge;
    logic       jump_fits;
    logic       step_on;
    logic       turn;

    assign rise      = up && done;
    assign at_edge   = down ? (code_q == 4'd0) : (code_q == 4'd15);
    assign jump_fits = down ? (code_q <= 4'd13) : (code_q >= 4'd2);
    assign step_on   = rise && !at_edge;
    assign turn      = !step_on && !reversed && (rise || jump_fits);

    // The best code so far is always one step behind the present code, so
    // every move is one adder with a small offset. A rise at a range edge
    // turns back by one step instead of two, and one after the turn holds.
    typedef enum logic [1:0] {ON, BACK, JUMP, HOLD} move_t;
    move_t      move;
    logic [3:0] offset;

    always_comb begin
        if (step_on)
            move = ON;
        else if (turn && !rise)
            move = JUMP;
        else if (reversed && rise)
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

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_q   <= 4'd0;
            down     <= 1'b0;
            started  <= 1'b0;
            reversed <= 1'b0;
            locked   <= 1'b0;
        end else if (!started) begin
            started <= 1'b1;
            down    <= code_init == 4'd15;
            code_q  <= (code_init == 4'd15) ? 4'd14 : code_init + 4'd1;
        end else if (!locked) begin
            code_q <= code_q + offset;
            if (turn) begin
                down     <= !down;
                reversed <= 1'b1;
            end else if (!step_on) begin
                locked <= 1'b1;
            end
        end
    end

    assign code        = started ? code_q : code_init;
    // hold_now stops tracking at the lock, so it draws no charge while the code holds
    assign sample_now  = !(clk && started) && !locked;
    assign fire        = clk && started && !locked;
    assign sample_best = !started || (!locked && rise && ready);

endmodule
