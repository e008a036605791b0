module maywake_sequencer #(
    parameter int OFFSET_TIMEOUT  = 128,
    // branch 0 of the fine step stops at half of this, branch 1 at all of it
    parameter int FINE_TIMEOUT    = 256,
    parameter int DESKEW_TIMEOUT  = 1400,
    // up to four chunks decided at the old trim are still in the FIFO or its synchroniser
    parameter int MEASURE_SKIP    = 5,
    // chunks of decisions at each of the last two codes, 8 a slice a chunk: with 4 (32
    // decisions), slice 2 at ff_hot kept a code 2.36 mV off beside one 1.29 mV off
    parameter int TRACK_CHUNKS    = 8,
    // the fine step's codes lie closer than the noise, so its tracking check walks the pair
    // more often, and 32 decisions a code keep both branches within their time-out
    parameter int FINE_TRACK_CHUNKS = 4,
    parameter int MEASURE_TIMEOUT = 20,
    parameter int CHECKED_CHUNKS  = 4,
    parameter int WORD_TIMEOUT    = 24,
    parameter int FAST_TIMEOUT    = 32
) (
    input  logic         clk,
    input  logic         rst_n,

    input  logic         start_cold,
    input  logic         start_fast,
    input  logic         sleep,
    input  logic         dfe_hold,
    input  logic         dfe_written,
    input  logic         force_written,
    input  logic [7:0]   settle,
    input  logic [7:0]   trim_write,
    input  logic [15:0]  fine_write,
    input  logic [15:0]  move_write,
    input  logic [19:0]  moved,
    input  logic [3:0]   saturating,
    input  logic [7:0]   deskew_write,
    input  logic [7:0]   slip_write,
    input  logic [31:0]  write_data,

    input  logic [7:0]   take,
    input  logic [255:0] chunk,
    input  logic [255:0] last_chunk,
    input  logic         valid,
    input  logic [255:0] word,

    output logic         en,
    output logic         gate,
    output logic         byte_mode,
    output logic         word_mode,
    output logic [1:0]   pattern,
    output logic [159:0] trim,
    output logic [319:0] fine,
    output logic [1:0]   select_force,
    output logic [47:0]  deskew,
    output logic [39:0]  slip,
    output logic [5:0]   dfe,
    output logic [5:0]   dfe_code,
    output logic [1:0]   force_code,
    output logic [7:0]   dead,
    output logic [31:0]  cal_timeout,
    output logic [63:0]  fine_timeout,
    output logic [63:0]  fine_saturated,
    output logic [7:0]   deskew_timeout,
    output logic [7:0]   align_failed,
    output logic         fast_wake_failed,
    output logic         busy,
    output logic         done,
    output logic [3:0]   step,
    output logic [15:0]  cycles
);
    localparam logic [31:0] FRAME = 32'h0000_00FF;

    localparam logic [3:0] IDLE   = 4'd0;
    localparam logic [3:0] WAKE   = 4'd1;
    localparam logic [3:0] OFFSET = 4'd2;
    localparam logic [3:0] DFE    = 4'd3;
    localparam logic [3:0] DESKEW = 4'd4;
    localparam logic [3:0] ALIGN  = 4'd5;
    localparam logic [3:0] FAST   = 4'd6;
    localparam logic [3:0] RUN    = 4'd7;
    localparam logic [3:0] FINE   = 4'd8;

    localparam logic [1:0] APPLY   = 2'd0;
    localparam logic [1:0] COLLECT = 2'd1;
    localparam logic [1:0] UPDATE  = 2'd2;

    localparam logic [1:0] CLOSE = 2'd0;
    localparam logic [1:0] WRITE = 2'd1;
    localparam logic [1:0] OPEN  = 2'd2;
    localparam logic [1:0] TEST  = 2'd3;

    localparam logic [2:0] COARSE = 3'd0;
    localparam logic [2:0] SCAN   = 3'd1;
    localparam logic [2:0] LEFT   = 3'd2;
    localparam logic [2:0] RIGHT  = 3'd3;

    localparam logic [1:0] BURST = 2'd0;
    localparam logic [1:0] VTT   = 2'd1;
    localparam logic [1:0] PRBS  = 2'd2;

    // the fine search runs over index 0..30, fine value = index - 15
    localparam logic [4:0] TRIM_TOP = 5'd31;
    localparam logic [4:0] FINE_TOP = 5'd30;
    localparam logic [4:0] FINE_MID = 5'd15;
    // votes at a tracked code: the offset step's decisions, or the fine step's each counted
    // FINE_WEIGHT times
    localparam int FINE_WEIGHT = TRACK_CHUNKS / FINE_TRACK_CHUNKS;
    localparam logic [6:0] HALF = 7'(4 * TRACK_CHUNKS);

    logic [3:0]  state;
    logic        cold;
    logic [10:0] step_count;
    logic [15:0] run_count;
    logic        dfe_fresh;

    logic [4:0]  trim_code [32];
    logic [4:0]  fine_code [64];
    logic [5:0]  deskew_code [8];
    logic [4:0]  slip_code [8];

    // offset and fine search
    logic        branch;
    logic [1:0]  measure;
    logic [3:0]  round;
    logic [3:0]  probe_round;
    logic [4:0]  probe [32];
    logic [10:0] search_limit;
    logic [3:0]  track_chunks;
    logic [4:0]  top;
    logic [31:0] probe_high;
    logic        finish;
    logic [31:0] straddles;
    logic [31:0] walk_up;
    logic [31:0] walk_down;
    logic [31:0] above_mid;
    logic [31:0] open;
    logic [4:0]  middle [32];
    logic [4:0]  walk_low [32];
    logic [6:0]  chunk_votes [32];
    logic [31:0] code_write;
    logic [4:0]  written_code [32];
    logic [31:0] track_load;
    logic [19:0] register_fine;
    logic [63:0] register_write;
    logic [4:0]  fine_moved [64];
    logic [15:0] move_taken;
    logic        release_hold;
    logic [7:0]  measure_count;
    logic [3:0]  seen [8];
    logic [7:0]  got;
    logic [7:0]  quiet;
    logic [6:0]  votes [32];
    logic [4:0]  low [32];
    logic [4:0]  high [32];
    logic [31:0] decision_low;
    logic [31:0] track_ok;
    // the tracked count is kept only as the tests need it
    logic [9:0]  track_class [32];
    logic [9:0]  votes_class [32];
    logic [31:0] converged;

    // deskew search
    logic [1:0]  gate_step;
    logic [2:0]  search;
    logic [4:0]  index;
    logic [31:0] coarse_pass [8];
    logic [2:0]  test_seen [8];
    logic [7:0]  test_done;
    logic [7:0]  test_pass;
    logic [7:0]  test_count;
    logic [5:0]  run_length [8];
    logic [4:0]  run_start [8];
    logic [5:0]  best_length [8];
    logic [4:0]  best_start [8];
    logic [7:0]  left_pass;
    logic [7:0]  right_pass;
    logic [5:0]  test_code [8];
    logic [5:0]  centre [8];

    logic [7:0]  align_seen;
    logic [5:0]  frame_at [8];

    // fine codes are held in sign and magnitude as the port carries them, with zero always positive
    function automatic logic [4:0] fine_of_index(input logic [4:0] search_index);
        return search_index >= FINE_MID ? search_index - FINE_MID : {1'b1, ~search_index[3:0]};
    endfunction

    function automatic logic [4:0] positive_zero(input logic [4:0] code);
        return code == 5'b10000 ? 5'd0 : code;
    endfunction

    // distance from half, above the edge of the straddle's low side, below that of its high
    // side, above half, below half
    function automatic logic [9:0] count_class(input logic [6:0] count);
        return {6'(count >= HALF ? count - HALF : HALF - count), count >= HALF - HALF / 4,
                count <= HALF + HALF / 4, count > HALF, count < HALF};
    endfunction

    // code outputs
    always_comb begin
        for (int c = 0; c < 32; c++) trim[5 * c +: 5] = trim_code[c];
        for (int n = 0; n < 64; n++) fine[5 * n +: 5] = fine_code[n];
        for (int i = 0; i < 8; i++) begin
            deskew[6 * i +: 6] = deskew_code[i];
            slip[5 * i +: 5] = slip_code[i];
        end
    end

    // FINE writes while idle
    always_comb begin
        for (int k = 0; k < 4; k++) register_fine[5 * k +: 5] = positive_zero(write_data[8 * k +: 5]);
        for (int n = 0; n < 64; n++) register_write[n] = state == IDLE && fine_write[n / 8 * 2 + n % 2];
    end

    assign release_hold = state == DFE && (!dfe_hold || dfe_fresh);

    // Each MOVE write keeps its DQ's and branch's fine codes plus the moves, so the last write
    // counts, and the lane takes them with the DFE codes when the hold is released. A branch
    // that timed out keeps 0.
    always_ff @(posedge clk)
        for (int n = 0; n < 64; n++)
            if (state == DFE && move_write[n / 8 * 2 + n % 2]) fine_moved[n] <= moved[5 * (n % 8 / 2) +: 5];

    // codes of the next measurement: the halvings stop once every bracket is closed
    always_comb begin
        for (int c = 0; c < 32; c++) begin
            // high is above low throughout, so the bracket is open while its middle is not low
            middle[c] = 5'((6'(low[c]) + 6'(high[c])) >> 1);
            open[c] = middle[c] != low[c];
        end
        probe_round = round >= 4'd1 && round <= 4'd6 && !(|(open & ~converged)) ? 4'd7 : round;
        // A closed bracket's middle is its low code, and no code is tracked before round 7, so
        // the probe does not wait for every bracket to close.
        for (int c = 0; c < 32; c++) begin
            if (round == 4'd0) probe[c] = 5'd0;
            else if (round <= 4'd6) probe[c] = middle[c];
            else probe[c] = probe_high[c] ? high[c] : low[c];
        end
        if (state == OFFSET) begin
            search_limit = 11'(OFFSET_TIMEOUT);
            track_chunks = 4'(TRACK_CHUNKS);
            top = TRIM_TOP;
        end else begin
            search_limit = branch ? 11'(FINE_TIMEOUT) : 11'(FINE_TIMEOUT / 2);
            track_chunks = 4'(FINE_TRACK_CHUNKS);
            top = FINE_TOP;
        end
    end

    // Votes count the decisions that agree with the one at code 0, and the fine step counts
    // each decision FINE_WEIGHT times, so that both steps test against the constant HALF.
    // A halving keeps the upper half on a majority of 1s, a tie included.
    always_comb begin
        finish = (measure == APPLY && &converged) || step_count + 11'd1 >= search_limit;
        for (int c = 0; c < 32; c++) begin
            logic [3:0] count;
            logic [9:0] now;
            logic [9:0] kept;
            logic       tracking;
            logic       nearer_low;
            logic [4:0] index;

            count = slice_votes(chunk[32 * (c / 4) +: 32], c % 4, decision_low[c]);
            chunk_votes[c] = state == FINE ? 7'(count * FINE_WEIGHT) : 7'(count);
            above_mid[c] = state == FINE ? votes[c] >= 7'(4 * FINE_WEIGHT)
                                         : votes[c] >= (decision_low[c] ? 7'd4 : 7'd5);

            // the tracked pair must straddle half within an eighth of its decisions, else it
            // walks one code towards half
            votes_class[c] = count_class(votes[c]);
            now = votes_class[c];
            kept = track_class[c];
            if (probe_high[c]) begin
                straddles[c] = kept[3] && now[2];
                walk_up[c] = now[1] && high[c] != top;
                walk_down[c] = kept[0] && low[c] != 5'd0;
                nearer_low = kept[9:4] <= now[9:4];
            end else begin
                straddles[c] = now[3] && kept[2];
                walk_up[c] = kept[1] && high[c] != top;
                walk_down[c] = now[0] && low[c] != 5'd0;
                nearer_low = now[9:4] <= kept[9:4];
            end
            walk_low[c] = walk_up[c] ? high[c] : low[c] - 5'd1;

            // a walk keeps the count of the code it keeps
            tracking = measure == UPDATE && round >= 4'd7 && got[c / 4] && !converged[c];
            track_load[c] = tracking && (!track_ok[c] || (!straddles[c] && (walk_up[c] ? probe_high[c]
                                                                                       : walk_down[c] && !probe_high[c])));

            // the code that the search writes: a time-out's, the next probe, or the nearer of the pair
            if (finish) begin
                code_write[c] = !converged[c] || (state == FINE && cal_timeout[c]);
                index = state == OFFSET ? 5'd16 : FINE_MID;
            end else if (measure == APPLY) begin
                code_write[c] = !converged[c];
                index = probe[c];
            end else begin
                code_write[c] = tracking && track_ok[c] && straddles[c];
                index = nearer_low ? low[c] : high[c];
            end
            written_code[c] = state == OFFSET ? index : fine_of_index(index);
        end
    end

    // deskew codes under test
    always_comb begin
        for (int i = 0; i < 8; i++) begin
            logic [5:0] start_code;
            logic [5:0] end_code;
            logic [5:0] left;
            logic [5:0] right;
            logic [6:0] sum;
            logic [5:0] last_index;
            start_code = {best_start[i], 1'b0};
            last_index = 6'(best_start[i]) + best_length[i] - 6'd1;
            end_code = {last_index[4:0], 1'b0};
            left = best_start[i] != 5'd0 && left_pass[i] ? start_code - 6'd1 : start_code;
            right = right_pass[i] ? end_code + 6'd1 : end_code;
            sum = {1'b0, left} + {1'b0, right};
            centre[i] = dead[i] ? 6'd0 : sum[6:1];
            case (search)
                COARSE:  test_code[i] = {index, 1'b0};
                LEFT:    test_code[i] = best_start[i] == 5'd0 ? 6'd0 : start_code - 6'd1;
                RIGHT:   test_code[i] = end_code + 6'd1;
                default: test_code[i] = 6'd0;
            endcase
            if (dead[i]) test_code[i] = 6'd0;
        end
    end

    function automatic logic prbs_error(input logic [31:0] now, input logic [31:0] previous);
        logic [38:0] stream;
        logic error;
        stream = {now, previous[31:25]};
        error = now == 32'd0;
        for (int n = 7; n < 39; n++) error = error | (stream[n] ^ stream[n - 6] ^ stream[n - 7]);
        return error;
    endfunction

    // decisions of one slice in a chunk that agree with the decision at code 0
    function automatic logic [3:0] slice_votes(input logic [31:0] value, input int slice, input logic decision);
        logic [3:0] count;
        count = 4'd0;
        for (int n = 0; n < 8; n++) count = count + {3'd0, value[4 * n + slice] == decision};
        return count;
    endfunction

    // bit 5 set when the frame is found, bits 4:0 the lowest position that holds it
    function automatic logic [5:0] frame_position(input logic [31:0] now, input logic [31:0] previous);
        logic [63:0] window;
        logic [5:0] position;
        window = {now, previous};
        position = 6'd0;
        for (int p = 31; p >= 0; p--) if (window[p +: 32] == FRAME) position = {1'b1, 5'(p)};
        return position;
    endfunction

    always_comb
        for (int i = 0; i < 8; i++) frame_at[i] = frame_position(chunk[32 * i +: 32], last_chunk[32 * i +: 32]);

    assign step = state;
    assign busy = state != IDLE && state != RUN;
    assign byte_mode = state == ALIGN || state == FAST || state == RUN;
    assign word_mode = state == FAST || state == RUN;

    always_comb begin
        if (state == ALIGN || state == FAST || state == RUN || (state == WAKE && !cold)) pattern = BURST;
        else if (state == WAKE || state == OFFSET || state == FINE) pattern = VTT;
        else if (state == DFE || state == DESKEW) pattern = PRBS;
        else pattern = BURST;
    end

    // the offset step searches branch 0, the fine step each branch in turn
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) select_force <= 2'b00;
        else if (state == OFFSET || (state == FINE && !branch)) select_force <= 2'b01;
        else if (state == FINE) select_force <= 2'b10;
        else select_force <= force_code;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            cold <= 1'b0;
            en <= 1'b0;
            gate <= 1'b0;
            dfe <= 6'd0;
            dfe_code <= 6'd0;
            dfe_fresh <= 1'b0;
            force_code <= 2'b00;
            step_count <= '0;
            run_count <= '0;
            cycles <= '0;
            done <= 1'b0;
            dead <= '0;
            cal_timeout <= '0;
            fine_timeout <= '0;
            fine_saturated <= '0;
            move_taken <= '0;
            deskew_timeout <= '0;
            align_failed <= '0;
            fast_wake_failed <= 1'b0;
            branch <= 1'b0;
            measure <= APPLY;
            round <= '0;
            measure_count <= '0;
            got <= '0;
            quiet <= '0;
            decision_low <= '0;
            track_ok <= '0;
            probe_high <= '0;
            converged <= '0;
            gate_step <= CLOSE;
            search <= COARSE;
            index <= '0;
            test_done <= '0;
            test_pass <= '0;
            test_count <= '0;
            left_pass <= '0;
            right_pass <= '0;
            align_seen <= '0;
            for (int c = 0; c < 32; c++) begin
                trim_code[c] <= 5'd16;
                votes[c] <= '0;
                low[c] <= '0;
                high[c] <= '0;
                track_class[c] <= '0;
            end
            for (int n = 0; n < 64; n++) fine_code[n] <= 5'd0;
            for (int i = 0; i < 8; i++) begin
                deskew_code[i] <= '0;
                slip_code[i] <= '0;
                seen[i] <= '0;
                coarse_pass[i] <= '0;
                test_seen[i] <= '0;
                run_length[i] <= '0;
                run_start[i] <= '0;
                best_length[i] <= '0;
                best_start[i] <= '0;
            end
        end else begin
            if (busy) run_count <= run_count + 16'd1;

            // DFE codes and the force are taken at any time
            if (dfe_written) begin
                dfe_code <= {write_data[10:8], write_data[2:0]};
                dfe_fresh <= 1'b1;
            end
            // both branches forced at once is not a mode of the select
            if (force_written) force_code <= write_data[1:0] == 2'b11 ? 2'b00 : write_data[1:0];

            for (int n = 0; n < 64; n++) begin
                if (register_write[n]) fine_code[n] <= register_fine[5 * (n % 8 / 2) +: 5];
                if (state == DFE && move_write[n / 8 * 2 + n % 2] && !fine_timeout[n])
                    fine_saturated[n] <= saturating[n % 8 / 2];
                if (release_hold && move_taken[n / 8 * 2 + n % 2] && !fine_timeout[n]) fine_code[n] <= fine_moved[n];
            end
            if (state == DFE) move_taken <= move_taken | move_write;

            // software writes the codes only while idle, when the gate is closed
            if (state == IDLE) begin
                for (int i = 0; i < 8; i++) begin
                    if (trim_write[i])
                        for (int k = 0; k < 4; k++) trim_code[4 * i + k] <= write_data[8 * k +: 5];
                    if (deskew_write[i]) deskew_code[i] <= write_data[5:0];
                    if (slip_write[i]) slip_code[i] <= write_data[4:0];
                end
            end

            case (state)
                IDLE, RUN: begin
                    if (start_cold || start_fast) begin
                        state <= WAKE;
                        cold <= start_cold;
                        en <= 1'b1;
                        gate <= 1'b0;
                        step_count <= '0;
                        run_count <= '0;
                        done <= 1'b0;
                        fast_wake_failed <= 1'b0;
                        // the offset search runs with no DFE code and every fine value at 0
                        if (start_cold) begin
                            dfe <= 6'd0;
                            dfe_code <= 6'd0;
                            dfe_fresh <= 1'b0;
                            force_code <= 2'b00;
                            dead <= '0;
                            cal_timeout <= '0;
                            fine_timeout <= '0;
                            fine_saturated <= '0;
                            move_taken <= '0;
                            deskew_timeout <= '0;
                            align_failed <= '0;
                            for (int n = 0; n < 64; n++) fine_code[n] <= 5'd0;
                        end
                    end
                end

                WAKE: begin
                    step_count <= step_count + 11'd1;
                    if (step_count + 11'd1 >= {3'd0, settle}) begin
                        gate <= 1'b1;
                        step_count <= '0;
                        if (cold) begin
                            state <= OFFSET;
                            measure <= APPLY;
                            round <= '0;
                            quiet <= '0;
                            converged <= '0;
                            decision_low <= '1;
                            track_ok <= '0;
                            probe_high <= '0;
                            for (int c = 0; c < 32; c++) begin
                                low[c] <= 5'd0;
                                high[c] <= TRIM_TOP;
                            end
                        end else begin
                            state <= FAST;
                        end
                    end
                end

                // trim search, then each branch's fine search, on the decisions at VTT with no DFE code
                OFFSET, FINE: begin
                    step_count <= step_count + 11'd1;
                    case (measure)
                        APPLY: begin
                            round <= probe_round;
                            for (int i = 0; i < 8; i++) seen[i] <= '0;
                            got <= '0;
                            measure_count <= '0;
                            measure <= COLLECT;
                        end
                        COLLECT: begin
                            measure_count <= measure_count + 8'd1;
                            for (int i = 0; i < 8; i++) begin
                                if (take[i] && !got[i]) begin
                                    seen[i] <= seen[i] + 4'd1;
                                    if (seen[i] >= 4'(MEASURE_SKIP))
                                        for (int k = 0; k < 4; k++)
                                            votes[4 * i + k] <= (seen[i] == 4'(MEASURE_SKIP) ? 7'd0 : votes[4 * i + k])
                                                                + chunk_votes[4 * i + k];
                                    if (seen[i] == 4'(MEASURE_SKIP) + (round >= 4'd7 ? track_chunks - 4'd1 : 4'd0))
                                        got[i] <= 1'b1;
                                end
                            end
                            if (&(got | quiet) || measure_count == 8'(MEASURE_TIMEOUT)) measure <= UPDATE;
                        end
                        default: begin
                            // a DQ with no word in the first measurement is not waited for again
                            if (round == 4'd0) quiet <= ~got;
                            for (int c = 0; c < 32; c++) begin
                                if (round == 4'd0) begin
                                    // votes count 1s until the decision at code 0 is known
                                    if (got[c / 4]) decision_low[c] <= votes[c] >= 7'd4;
                                end else if (round <= 4'd6) begin
                                    if (got[c / 4] && open[c]) begin
                                        if (above_mid[c]) low[c] <= middle[c];
                                        else high[c] <= middle[c];
                                    end
                                end else if (got[c / 4] && !converged[c]) begin
                                    if (track_load[c]) track_class[c] <= votes_class[c];
                                    if (!track_ok[c]) begin
                                        track_ok[c] <= 1'b1;
                                        probe_high[c] <= !probe_high[c];
                                    end else if (straddles[c]) begin
                                        converged[c] <= 1'b1;
                                    end else if (walk_up[c] || walk_down[c]) begin
                                        low[c] <= walk_low[c];
                                        high[c] <= walk_low[c] + 5'd1;
                                        probe_high[c] <= walk_up[c];
                                    end else begin
                                        track_ok[c] <= 1'b0;
                                        probe_high[c] <= 1'b0;
                                    end
                                end
                            end
                            round <= round == 4'd7 ? 4'd7 : round + 4'd1;
                            measure <= APPLY;
                        end
                    endcase

                    for (int c = 0; c < 32; c++) begin
                        if (code_write[c]) begin
                            if (state == OFFSET) trim_code[c] <= written_code[c];
                            else if (branch) fine_code[2 * c + 1] <= written_code[c];
                            else fine_code[2 * c] <= written_code[c];
                        end
                    end

                    if (finish) begin
                        // positive fine values raise the threshold, so the direction is known
                        // and the fine search starts with its first halving
                        measure <= APPLY;
                        round <= 4'd1;
                        decision_low <= '1;
                        track_ok <= '0;
                        probe_high <= '0;
                        for (int c = 0; c < 32; c++) begin
                            low[c] <= 5'd0;
                            high[c] <= FINE_TOP;
                        end
                        if (state == OFFSET) begin
                            // a converter that timed out keeps code 16 and has no fine search
                            for (int c = 0; c < 32; c++) begin
                                cal_timeout[c] <= !converged[c];
                                converged[c] <= !converged[c];
                            end
                            state <= FINE;
                            branch <= 1'b0;
                            step_count <= '0;
                        end else begin
                            for (int c = 0; c < 32; c++) begin
                                if (!converged[c] || cal_timeout[c]) begin
                                    if (branch) fine_timeout[2 * c + 1] <= 1'b1;
                                    else fine_timeout[2 * c] <= 1'b1;
                                end
                            end
                            converged <= cal_timeout;
                            if (!branch) begin
                                branch <= 1'b1;
                            end else begin
                                state <= DFE;
                                step_count <= '0;
                            end
                        end
                    end
                end

                // software's DFE codes and moved fine codes
                DFE: begin
                    if (release_hold) begin
                        dfe <= dfe_code;
                        state <= DESKEW;
                        gate_step <= CLOSE;
                        search <= COARSE;
                        index <= '0;
                        step_count <= '0;
                    end
                end

                // window search on PRBS7, gate closed for every code change
                DESKEW: begin
                    step_count <= step_count + 11'd1;
                    case (gate_step)
                        CLOSE: begin
                            gate <= 1'b0;
                            gate_step <= WRITE;
                            if (search == LEFT) begin
                                for (int i = 0; i < 8; i++) begin
                                    if (best_length[i] == 6'd0) begin
                                        dead[i] <= 1'b1;
                                        deskew_timeout[i] <= 1'b1;
                                    end
                                end
                            end
                        end
                        WRITE: begin
                            for (int i = 0; i < 8; i++) deskew_code[i] <= test_code[i];
                            gate_step <= OPEN;
                        end
                        OPEN: begin
                            gate <= 1'b1;
                            test_done <= dead;
                            test_pass <= '0;
                            test_count <= '0;
                            for (int i = 0; i < 8; i++) test_seen[i] <= '0;
                            gate_step <= TEST;
                        end
                        default: begin
                            // the coarse results pass bit 0 in code order, in the sweep and in the scan
                            if (search == SCAN) begin
                                for (int i = 0; i < 8; i++) begin
                                    coarse_pass[i] <= {coarse_pass[i][0], coarse_pass[i][31:1]};
                                    if (coarse_pass[i][0]) begin
                                        run_length[i] <= run_length[i] + 6'd1;
                                        if (run_length[i] == 6'd0) run_start[i] <= index;
                                        if (run_length[i] + 6'd1 > best_length[i]) begin
                                            best_length[i] <= run_length[i] + 6'd1;
                                            best_start[i] <= run_length[i] == 6'd0 ? index : run_start[i];
                                        end
                                    end else begin
                                        run_length[i] <= '0;
                                    end
                                end
                                index <= index + 5'd1;
                                if (index == 5'd31) begin
                                    search <= LEFT;
                                    gate_step <= CLOSE;
                                end
                            end else if (&test_done) begin
                                gate_step <= CLOSE;
                                case (search)
                                    COARSE: begin
                                        for (int i = 0; i < 8; i++) coarse_pass[i] <= {test_pass[i], coarse_pass[i][31:1]};
                                        index <= index + 5'd1;
                                        if (index == 5'd31) begin
                                            search <= SCAN;
                                            gate_step <= TEST;
                                            for (int i = 0; i < 8; i++) begin
                                                run_length[i] <= '0;
                                                best_length[i] <= '0;
                                                best_start[i] <= '0;
                                            end
                                        end
                                    end
                                    LEFT: begin
                                        left_pass <= test_pass;
                                        search <= RIGHT;
                                    end
                                    default: begin
                                        right_pass <= test_pass;
                                        state <= ALIGN;
                                        step_count <= '0;
                                    end
                                endcase
                            end else begin
                                test_count <= test_count + 8'd1;
                                for (int i = 0; i < 8; i++) begin
                                    if (take[i] && !test_done[i]) begin
                                        test_seen[i] <= test_seen[i] + 3'd1;
                                        if (test_seen[i] != 3'd0) begin
                                            if (prbs_error(chunk[32 * i +: 32], last_chunk[32 * i +: 32])) begin
                                                test_done[i] <= 1'b1;
                                            end else if (test_seen[i] == 3'(CHECKED_CHUNKS)) begin
                                                test_done[i] <= 1'b1;
                                                test_pass[i] <= 1'b1;
                                            end
                                        end
                                    end
                                end
                                // a DQ without words fails its code instead of holding the byte
                                if (test_count == 8'(WORD_TIMEOUT)) test_done <= '1;
                            end
                        end
                    endcase

                    if (step_count + 11'd1 >= 11'(DESKEW_TIMEOUT)) begin
                        deskew_timeout <= ~dead;
                        dead <= '1;
                        state <= ALIGN;
                        gate_step <= CLOSE;
                        step_count <= '0;
                    end
                end

                // centre codes, then the slip that puts the first burst bit at bit 0
                ALIGN: begin
                    step_count <= step_count + 11'd1;
                    case (gate_step)
                        CLOSE: begin
                            gate <= 1'b0;
                            gate_step <= WRITE;
                        end
                        WRITE: begin
                            for (int i = 0; i < 8; i++) deskew_code[i] <= centre[i];
                            gate_step <= OPEN;
                        end
                        OPEN: begin
                            gate <= 1'b1;
                            align_seen <= '0;
                            test_done <= dead;
                            test_count <= '0;
                            gate_step <= TEST;
                        end
                        default: begin
                            test_count <= test_count + 8'd1;
                            for (int i = 0; i < 8; i++) begin
                                if (take[i] && !test_done[i]) begin
                                    align_seen[i] <= 1'b1;
                                    if (align_seen[i]) begin
                                        test_done[i] <= 1'b1;
                                        if (frame_at[i][5]) slip_code[i] <= frame_at[i][4:0];
                                        else align_failed[i] <= 1'b1;
                                    end
                                end
                            end
                            if (&test_done) begin
                                state <= RUN;
                                done <= 1'b1;
                                cycles <= run_count + 16'd1;
                            end else if (test_count == 8'(2 * WORD_TIMEOUT)) begin
                                align_failed <= align_failed | ~test_done;
                                test_done <= '1;
                            end
                        end
                    endcase
                end

                // one checked word after a fast wake
                FAST: begin
                    step_count <= step_count + 11'd1;
                    if (valid) begin
                        for (int i = 0; i < 8; i++)
                            if (!dead[i] && word[32 * i +: 32] != FRAME) fast_wake_failed <= 1'b1;
                        state <= RUN;
                        done <= 1'b1;
                        cycles <= run_count + 16'd1;
                    end else if (step_count + 11'd1 >= 11'(FAST_TIMEOUT)) begin
                        fast_wake_failed <= 1'b1;
                        state <= RUN;
                        done <= 1'b1;
                        cycles <= run_count + 16'd1;
                    end
                end

                default: state <= IDLE;
            endcase

            if (sleep) begin
                state <= IDLE;
                en <= 1'b0;
                gate <= 1'b0;
            end
        end
    end
endmodule
