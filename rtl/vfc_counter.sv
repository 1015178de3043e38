`timescale 1ns/100ps

module vfc_counter #(
    parameter int TIMEOUT_CYCLES = 128
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] gate_cycles,
    input  logic        fin,
    output logic [15:0] count,
    output logic        done
);

    typedef enum logic [2:0] {IDLE, CLEAR, OPEN, WAIT, HOLD} state_t;

    state_t      state;
    logic [11:0] timer;
    logic        reset_meta, reset_clk_n;
    logic        start_last;
    logic        gate;
    logic        fin_clear, fin_freeze;
    logic        ready_meta, ready_clk;
    logic [1:0]  pipe_meta, pipe_clk;
    logic [1:0]  unpaid;

    logic        gate_meta, gate_fin;
    logic        active, closing, ready;
    logic [1:0]  prescale;
    logic        carry, land;
    logic [13:0] upper;
    logic [13:0] local_ones, next_local;
    logic [2:0]  group_ones, next_group;
    logic [13:0] flips, next_flips;

    // reference domain reset, released on clk
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_meta, reset_clk_n} <= 2'b00;
        else        {reset_meta, reset_clk_n} <= {1'b1, reset_meta};

    // ready back into the reference domain
    always_ff @(posedge clk or negedge reset_clk_n)
        if (!reset_clk_n) {ready_meta, ready_clk} <= 2'b00;
        else              {ready_meta, ready_clk} <= {ready, ready_meta};

    // the gate's two fin-side stages, for a fin that stops before they empty
    always_ff @(posedge clk or negedge reset_clk_n)
        if (!reset_clk_n) {pipe_meta, pipe_clk} <= '0;
        else              {pipe_meta, pipe_clk} <= {{gate_meta, gate_fin}, pipe_meta};

    // gate sequence
    always_ff @(posedge clk or negedge reset_clk_n) begin
        if (!reset_clk_n) begin
            state      <= IDLE;
            timer      <= '0;
            start_last <= 1'b0;
            gate       <= 1'b0;
            fin_clear  <= 1'b1;
            fin_freeze <= 1'b1;
            unpaid     <= '0;
            count      <= '0;
            done       <= 1'b0;
        end else begin
            start_last <= start;
            case (state)
                IDLE:
                    if (start && !start_last) begin
                        done       <= 1'b0;
                        fin_clear  <= 1'b1;
                        fin_freeze <= 1'b1;
                        timer      <= '0;
                        state      <= CLEAR;
                    end

                // The fin side leaves reset one cycle before the gate opens, so every
                // fin-domain flop sees its reset value on D at the release.
                CLEAR: begin
                    timer <= timer + 1'b1;
                    if (timer == 12'd2) begin
                        fin_clear  <= 1'b0;
                        fin_freeze <= 1'b0;
                    end
                    if (timer == 12'd3) begin
                        timer <= gate_cycles - 1'b1;
                        if (gate_cycles != '0) begin
                            gate  <= 1'b1;
                            state <= OPEN;
                        end else begin
                            timer <= '0;
                            state <= WAIT;
                        end
                    end
                end

                OPEN:
                    if (timer == '0) begin
                        gate  <= 1'b0;
                        state <= WAIT;
                    end else begin
                        timer <= timer - 1'b1;
                    end

                WAIT:
                    if (ready_clk) begin
                        count <= {upper, prescale};
                        done  <= 1'b1;
                        state <= IDLE;
                    end else if (timer == TIMEOUT_CYCLES - 1) begin
                        fin_freeze <= 1'b1;
                        unpaid     <= 2'(pipe_clk[1]) + 2'(pipe_clk[0]);
                        timer      <= '0;
                        state      <= HOLD;
                    end else begin
                        timer <= timer + 1'b1;
                    end

                // A fin edge is counted two fin edges after it samples the gate, so a fin
                // that stops early leaves up to two gated edges in the synchroniser, and
                // a carry that no fin edge landed.
                HOLD: begin
                    timer <= timer + 1'b1;
                    if (timer == 12'd2) begin
                        count <= {upper + 14'(carry), prescale} + 16'(unpaid);
                        done  <= 1'b1;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // gate into the fin domain
    always_ff @(posedge fin or posedge fin_freeze)
        if (fin_freeze) begin
            {gate_meta, gate_fin} <= 2'b00;
            active  <= 1'b0;
            closing <= 1'b0;
            ready   <= 1'b0;
        end else begin
            {gate_meta, gate_fin} <= {gate, gate_meta};
            active  <= gate_fin;
            closing <= active && !gate_fin;
            if (closing) ready <= 1'b1;
        end

    // bits of upper that a carry flips, as a two-stage prefix over groups of four
    always_comb begin
        next_local[0] = 1'b1;
        for (int i = 1; i < 14; i++)
            next_local[i] = (i % 4 == 0) || (next_local[i - 1] && upper[i - 1]);
        for (int g = 0; g < 3; g++)
            next_group[g] = &upper[4 * g +: 4];
        for (int i = 0; i < 14; i++) begin
            next_flips[i] = local_ones[i];
            for (int g = 0; g < i / 4; g++)
                next_flips[i] = next_flips[i] & group_ones[g];
        end
    end

    // prescaler and registered carry
    // Carries land four fin edges apart, so the bits that a carry flips are registered
    // two edges behind upper, and the carry itself drives no ripple chain.
    // Only carry keeps an enable, which keeps a mux behind a fanout of fifty off the fin
    // period. upper lands land, a copy of carry that fin_freeze clears, so that nothing the
    // timeout reads moves once frozen.
    always_ff @(posedge fin or posedge fin_clear)
        if (fin_clear) begin
            prescale   <= '0;
            carry      <= 1'b0;
            upper      <= '0;
            local_ones <= 14'h1111;
            group_ones <= '0;
            flips      <= 14'd1;
        end else begin
            prescale   <= prescale + 2'(gate_fin);
            if (gate_fin || active)
                carry  <= gate_fin && (prescale == 2'd3);
            upper      <= upper ^ (flips & {14{land}});
            local_ones <= next_local;
            group_ones <= next_group;
            flips      <= next_flips;
        end

    always_ff @(posedge fin or posedge fin_freeze)
        if (fin_freeze) land <= 1'b0;
        else            land <= gate_fin && (prescale == 2'd3);

endmodule
