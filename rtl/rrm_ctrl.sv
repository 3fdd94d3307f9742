// Leg-code calibration and window counting for the read ring monitor.
`timescale 1ps/1ps

module rrm_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        recal,
    input  logic [3:0]  row,
    input  logic [1:0]  window,
    input  logic [9:0]  target,
    input  logic        div_clk,
    output logic        busy,
    output logic        done,
    output logic [4:0]  code,
    output logic [11:0] count_off,
    output logic [11:0] count_on,
    output logic [1:0]  status,
    output logic        ro_en,
    output logic        wl_en,
    output logic [15:0] sel
);

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] WAIT   = 3'd2;
    localparam logic [2:0] GATE   = 3'd3;
    localparam logic [2:0] READ   = 3'd4;

    localparam logic [1:0] SEARCH = 2'd0;  // trial code of the search
    localparam logic [1:0] ZERO   = 2'd1;  // code 0, never reached by the search
    localparam logic [1:0] OFF    = 2'd2;  // deasserted window at the stored code
    localparam logic [1:0] ON     = 2'd3;  // asserted window

    localparam logic [5:0] SETTLE_CYCLES = 6'd24;
    localparam logic [4:0] FIRST_TRIAL   = 5'b10000;

    localparam logic [1:0] VALID   = 2'd0;
    localparam logic [1:0] AT_TOP  = 2'd1;
    localparam logic [1:0] AT_ZERO = 2'd2;
    localparam logic [1:0] SILENT  = 2'd3;

    // Deasserted count scaled to a 64-cycle window, less the target.
    function automatic logic signed [16:0] offset(input logic [11:0] count,
                                                  input logic [1:0]  size,
                                                  input logic [9:0]  goal);
        logic [14:0] scaled;
        scaled = {3'b000, count} << (2'd3 - size);
        offset = $signed({2'b00, scaled}) - $signed({7'd0, goal});
    endfunction

    function automatic logic [16:0] distance(input logic signed [16:0] value);
        distance = value < 17'sd0 ? -value : value;
    endfunction

    // CONTROL REGISTERS
    logic [2:0]  state;
    logic [1:0]  kind;
    logic [5:0]  timer;
    logic [1:0]  timer_low;
    logic [3:0]  timer_high;
    logic [2:0]  step;
    logic        gate;
    logic        count_run;

    logic [3:0]  row_q;
    logic [1:0]  window_q;
    logic [9:0]  target_q;

    logic [4:0]  stored_code;
    logic [11:0] slow_count;   // last kept trial, the final code c
    logic        slow_seen;
    logic [11:0] fast_count;   // last cleared trial, code c + 1
    logic        fast_seen;
    logic        result_fast;  // the result is code + 1 and fast_count, not slow_count
    logic        silent;

    // START SYNCHRONISER
    // These three flops are the only ones on the free clock. busy is delayed beside the
    // pin, so an edge that arrived while busy is dropped even when the synchroniser hands
    // it on after done.
    logic [2:0] start_sync;
    logic [1:0] busy_seen;
    logic       start_seen;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) start_sync <= 3'b000;
        else        start_sync <= {start_sync[1:0], start};

    assign start_seen = start_sync[1] & ~start_sync[2] & ~busy_seen[1] & ~busy;

    // CLOCK GATES
    // run_clk runs from a start seen until busy_seen has followed busy down, so the
    // delayed busy clears before the gate closes. Below it, only the two low timer
    // bits take every cycle of a run. Every other register sits behind a gate that
    // opens on exactly the cycles in which its group loads, so no register misses
    // a load. The gates below step_clk open on subsets of its enable.
    logic run_clk;
    logic timer_clk;
    logic step_clk;
    logic sample_clk;
    logic result_clk;
    logic run_enable;
    logic timer_load;
    logic step_load;
    logic read_end;
    logic result_load;

    assign run_enable  = busy | busy_seen[1] | start_seen;
    assign read_end    = state == READ && timer == 6'd0;
    assign result_load = read_end && kind == ON;

    // The upper timer bits load at a start, and in a run only when the low bits
    // are 0 (a borrow or the end of a step).
    assign timer_load = start_seen | (state != IDLE && timer_low == 2'd0);

    // The sequencer and handshake load at a start, at the end of each step, in
    // WAIT (count_run), in an unused state, and while busy_seen follows busy.
    assign step_load = start_seen | (state != IDLE && timer == 6'd0) | state == WAIT | state > READ
                     | busy_seen != {busy_seen[0], busy};

    sky130_fd_sc_hd__dlclkp_1 run_gate (.CLK(clk), .GATE(run_enable), .GCLK(run_clk));
    sky130_fd_sc_hd__dlclkp_1 timer_gate (.CLK(run_clk), .GATE(timer_load), .GCLK(timer_clk));
    sky130_fd_sc_hd__dlclkp_1 step_gate (.CLK(run_clk), .GATE(step_load), .GCLK(step_clk));
    sky130_fd_sc_hd__dlclkp_1 sample_gate (.CLK(step_clk), .GATE(start_seen), .GCLK(sample_clk));
    sky130_fd_sc_hd__dlclkp_1 result_gate (.CLK(step_clk), .GATE(result_load), .GCLK(result_clk));

    // WINDOW COUNTER (DIV_CLK DOMAIN)
    // The clear is a register of the reference domain, so it also empties the
    // counter when div_clk has stopped and a stale count cannot be read.
    logic        counter_clear_n;
    logic        gate_sync;
    logic [11:0] count_bits;
    logic        overflow;
    logic [11:0] window_count;

    assign counter_clear_n = rst_n & count_run;

    // One synchroniser flop is enough. The gate moves twice a window, and the flop
    // has nearly a whole div_clk period to settle before bit 0 takes it.
    always_ff @(posedge div_clk or negedge counter_clear_n)
        if (!counter_clear_n) gate_sync <= 1'b0;
        else                  gate_sync <= gate;

    always_ff @(posedge div_clk or negedge counter_clear_n)
        if (!counter_clear_n) count_bits[0] <= 1'b0;
        else if (gate_sync)   count_bits[0] <= ~count_bits[0];

    // Ripple stages: each bit toggles on the fall of the bit below, so only the
    // lowest bit runs at the divider rate. The bits settle within a few stage
    // delays and are read only while still, two reference cycles after the gate
    // closes. They carry no clock of their own for timing.
    for (genvar stage = 1; stage < 12; stage++) begin : ripple
        always_ff @(negedge count_bits[stage - 1] or negedge counter_clear_n)
            if (!counter_clear_n) count_bits[stage] <= 1'b0;
            else                  count_bits[stage] <= ~count_bits[stage];
    end

    always_ff @(negedge count_bits[11] or negedge counter_clear_n)
        if (!counter_clear_n) overflow <= 1'b0;
        else                  overflow <= 1'b1;

    assign window_count = overflow ? 12'hfff : count_bits;

    // DECISION ON THE WINDOW JUST READ
    // window_count comes from the div_clk domain without a synchroniser. It is
    // used only at the end of READ, when it has been still for two cycles, so
    // its paths into this domain are false paths for timing. Outside READ the
    // decision sees 0, so its arithmetic stays still while the counter runs.
    logic [11:0]        count_read;
    logic signed [16:0] count_offset;
    logic               too_fast;
    logic [4:0]         kept_code;
    logic [11:0]        slow_next;
    logic               slow_seen_next;
    logic [11:0]        fast_next;
    logic               fast_seen_next;
    logic [4:0]         low_code;
    logic [11:0]        low_count;
    logic [11:0]        high_count;
    logic               high_valid;
    logic signed [16:0] low_offset;
    logic signed [16:0] high_offset;
    logic               pick_high;
    logic [4:0]         pick_code;
    logic [11:0]        result_count;
    logic signed [16:0] result_offset;
    logic [5:0]         last_gate_cycle;

    assign count_read   = state == READ ? window_count : 12'd0;
    assign count_offset = offset(count_read, window_q, target_q);
    assign too_fast     = count_offset > 17'sd0;
    assign kept_code    = too_fast ? code & ~(5'b00001 << step) : code;

    always_comb begin
        slow_next      = slow_count;
        slow_seen_next = slow_seen;
        fast_next      = fast_count;
        fast_seen_next = fast_seen;
        if (too_fast) begin
            fast_next      = count_read;
            fast_seen_next = 1'b1;
        end else begin
            slow_next      = count_read;
            slow_seen_next = 1'b1;
        end
    end

    // Nearer of codes c and c + 1, c on a tie
    always_comb begin
        if (kind == ZERO) begin
            low_code   = 5'd0;
            low_count  = count_read;
            high_count = fast_count;
            high_valid = 1'b1;
        end else begin
            low_code   = kept_code;
            low_count  = slow_next;
            high_count = fast_next;
            high_valid = fast_seen_next && kept_code != 5'd31;
        end
        low_offset  = offset(low_count, window_q, target_q);
        high_offset = offset(high_count, window_q, target_q);
        pick_high   = high_valid && distance(high_offset) < distance(low_offset);
        pick_code   = pick_high ? low_code + 5'd1 : low_code;
    end

    // Stored result of the calibration, taken at done. The code stays at the result
    // through the asserted window, so it is not held twice.
    assign result_count  = result_fast ? fast_count : slow_count;
    assign result_offset = offset(result_count, window_q, target_q);

    // Window of 8 << window cycles; 64 wraps to 0, so the last count is 63.
    assign last_gate_cycle = (6'd8 << window_q) - 6'd1;

    // SAMPLED PINS
    always_ff @(posedge sample_clk or negedge rst_n)
        if (!rst_n) begin
            row_q    <= 4'd0;
            window_q <= 2'd0;
            target_q <= 10'd0;
        end else begin
            row_q    <= row;
            window_q <= window;
            target_q <= target;
        end

    // STORED RESULT
    always_ff @(posedge result_clk or negedge rst_n)
        if (!rst_n) begin
            stored_code <= FIRST_TRIAL;
            count_off   <= 12'd0;
            count_on    <= 12'd0;
            status      <= VALID;
        end else begin
            stored_code <= code;
            count_off   <= result_count;
            count_on    <= count_read;
            if (silent || count_read == 12'd0)
                status <= SILENT;
            else if (code == 5'd31 && result_offset < 17'sd0)
                status <= AT_TOP;
            else if (code == 5'd0 && result_offset > 17'sd0)
                status <= AT_ZERO;
            else
                status <= VALID;
        end

    // SEQUENCER
    // Whether the end of a READ leads to the asserted window.
    logic       to_on;
    logic [2:0] state_next;
    logic [5:0] timer_next;
    logic       gate_next;
    logic       count_run_next;
    logic       busy_next;
    logic       done_next;
    logic       ro_en_next;
    logic       wl_en_next;

    assign to_on = kind == OFF || kind == ZERO || (kind == SEARCH && step == 3'd0 && slow_seen_next);

    always_comb begin
        state_next     = state;
        timer_next     = timer;
        gate_next      = gate;
        count_run_next = count_run;
        busy_next      = busy;
        done_next      = done;
        ro_en_next     = ro_en;
        wl_en_next     = wl_en;

        case (state)
            IDLE: if (start_seen) begin
                busy_next  = 1'b1;
                done_next  = 1'b0;
                ro_en_next = 1'b1;
                timer_next = SETTLE_CYCLES - 6'd1;
                state_next = SETTLE;
            end

            SETTLE: if (timer == 6'd0) begin
                timer_next = 6'd1;
                state_next = WAIT;
            end else begin
                timer_next = timer - 6'd1;
            end

            WAIT: if (timer == 6'd0) begin
                gate_next  = 1'b1;
                timer_next = last_gate_cycle;
                state_next = GATE;
            end else begin
                count_run_next = 1'b1;
                timer_next     = timer - 6'd1;
            end

            GATE: if (timer == 6'd0) begin
                gate_next  = 1'b0;
                wl_en_next = 1'b0;
                timer_next = 6'd1;
                state_next = READ;
            end else begin
                timer_next = timer - 6'd1;
            end

            READ: if (timer != 6'd0) begin
                timer_next = timer - 6'd1;
            end else begin
                // The counter has been still for two cycles here.
                count_run_next = 1'b0;
                timer_next     = 6'd1;
                state_next     = WAIT;
                if (kind == ON) begin
                    busy_next  = 1'b0;
                    done_next  = 1'b1;
                    ro_en_next = 1'b0;
                    state_next = IDLE;
                end else if (to_on) begin
                    wl_en_next = 1'b1;
                end
            end

            default: state_next = IDLE;
        endcase
    end

    assign timer = {timer_high, timer_low};

    always_ff @(posedge run_clk or negedge rst_n)
        if (!rst_n) timer_low <= 2'd0;
        else        timer_low <= timer_next[1:0];

    always_ff @(posedge timer_clk or negedge rst_n)
        if (!rst_n) timer_high <= 4'd0;
        else        timer_high <= timer_next[5:2];

    always_ff @(posedge step_clk or negedge rst_n)
        if (!rst_n) begin
            state     <= IDLE;
            gate      <= 1'b0;
            count_run <= 1'b0;
            busy      <= 1'b0;
            done      <= 1'b0;
            ro_en     <= 1'b0;
            wl_en     <= 1'b0;
            busy_seen <= 2'b00;
        end else begin
            state     <= state_next;
            gate      <= gate_next;
            count_run <= count_run_next;
            busy      <= busy_next;
            done      <= done_next;
            ro_en     <= ro_en_next;
            wl_en     <= wl_en_next;
            busy_seen <= {busy_seen[0], busy};
        end

    // SEARCH REGISTERS
    // search_clk pulses only where these registers load, at a start seen and at
    // the end of each READ, so its enable is exactly their load condition.
    logic search_clk;

    sky130_fd_sc_hd__dlclkp_1 search_gate (.CLK(step_clk), .GATE(start_seen | read_end), .GCLK(search_clk));

    always_ff @(posedge search_clk or negedge rst_n) begin
        if (!rst_n) begin
            kind        <= SEARCH;
            step        <= 3'd0;
            slow_count  <= 12'd0;
            slow_seen   <= 1'b0;
            fast_count  <= 12'd0;
            fast_seen   <= 1'b0;
            result_fast <= 1'b0;
            silent      <= 1'b0;
            code        <= FIRST_TRIAL;
        end else if (state == IDLE) begin
            slow_seen <= 1'b0;
            fast_seen <= 1'b0;
            silent    <= 1'b0;
            kind      <= recal ? SEARCH : OFF;
            step      <= 3'd4;
            code      <= recal ? FIRST_TRIAL : stored_code;
        end else begin
            if (count_read == 12'd0)
                silent <= 1'b1;

            case (kind)
                SEARCH, ZERO: begin
                    if (kind == SEARCH) begin
                        slow_count <= slow_next;
                        slow_seen  <= slow_seen_next;
                        fast_count <= fast_next;
                        fast_seen  <= fast_seen_next;
                    end else begin
                        // the count at code 0 is kept where the result reads it
                        slow_count <= count_read;
                    end
                    if (kind == SEARCH && step != 3'd0) begin
                        code <= kept_code | (5'b00001 << (step - 3'd1));
                        step <= step - 3'd1;
                    end else if (kind == SEARCH && !slow_seen_next) begin
                        code <= 5'd0;
                        kind <= ZERO;
                    end else begin
                        result_fast <= pick_high;
                        code        <= pick_code;
                        kind        <= ON;
                    end
                end

                OFF: begin
                    slow_count  <= count_read;
                    result_fast <= 1'b0;
                    kind        <= ON;
                end

                default: ;
            endcase
        end
    end

    // ROW SELECT
    // Idle follows the row pin, so the host can write that row through its
    // own wordline path.
    assign sel = 16'd1 << (busy ? row_q : row);

endmodule
