module maywake_regs (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [8:0]   addr,
    input  logic [31:0]  wdata,
    input  logic         write,
    output logic [31:0]  rdata,

    output logic         start_cold,
    output logic         start_fast,
    output logic         sleep,
    output logic         dfe_hold,
    output logic         dfe_written,
    output logic         force_written,
    output logic [7:0]   settle,
    output logic [7:0]   trim_write,
    output logic [15:0]  fine_write,
    output logic [15:0]  move_write,
    output logic [19:0]  moved,
    output logic [3:0]   saturating,
    output logic [7:0]   deskew_write,
    output logic [7:0]   slip_write,
    output logic [31:0]  write_data,

    input  logic         busy,
    input  logic         done,
    input  logic         fast_wake_failed,
    input  logic [3:0]   step,
    input  logic [15:0]  cycles,
    input  logic [31:0]  cal_timeout,
    input  logic [63:0]  fine_timeout,
    input  logic [63:0]  fine_saturated,
    input  logic [7:0]   deskew_timeout,
    input  logic [7:0]   align_failed,
    input  logic [5:0]   dfe_code,
    input  logic [1:0]   force_code,
    input  logic [159:0] trim,
    input  logic [319:0] fine,
    input  logic [47:0]  deskew,
    input  logic [39:0]  slip
);
    localparam logic [8:0] CTRL           = 9'h000;
    localparam logic [8:0] STATUS         = 9'h004;
    localparam logic [8:0] CAL_TIMEOUT    = 9'h008;
    localparam logic [8:0] FLAGS          = 9'h00C;
    localparam logic [8:0] DFE            = 9'h010;
    localparam logic [8:0] SETTLE         = 9'h014;
    localparam logic [8:0] FORCE          = 9'h018;
    localparam logic [8:0] FINE_TIMEOUT   = 9'h100;
    localparam logic [8:0] FINE_SATURATED = 9'h108;

    // one group of eight per-DQ words each, addr[8:5]
    localparam logic [3:0] TRIM   = 4'd1;
    localparam logic [3:0] DESKEW = 4'd2;
    localparam logic [3:0] SLIP   = 4'd3;
    localparam logic [3:0] FINE0  = 4'd4;
    localparam logic [3:0] FINE1  = 4'd5;
    // MOVE is written only
    localparam logic [3:0] MOVE0  = 4'd6;
    localparam logic [3:0] MOVE1  = 4'd7;

    logic        error;
    logic [31:0] read_value;
    logic [3:0]  group;
    logic [2:0]  lane;
    logic        word_write;
    logic [19:0] fine_word;

    // fine code plus a move, held to +-15; bit 5 set when it was held
    function automatic logic [5:0] moved_fine(input logic [4:0] code, input logic [5:0] amount);
        logic [6:0] sum;
        sum = (code[4] ? 7'd0 - 7'(code[3:0]) : 7'(code[3:0])) + {amount[5], amount};
        if ($signed(sum) > 7'sd15) return {1'b1, 5'd15};
        if ($signed(sum) < -7'sd15) return {1'b1, 5'b11111};
        return sum[6] ? {2'b01, 4'(7'd0 - sum)} : {2'b00, sum[3:0]};
    endfunction

    assign error = |cal_timeout || |fine_timeout || |fine_saturated || |deskew_timeout || |align_failed
                   || fast_wake_failed;
    assign group = addr[8:5];
    assign lane = addr[4:2];
    assign word_write = write && addr[1:0] == 2'b00;

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_cold    <= 1'b0;
            start_fast    <= 1'b0;
            sleep         <= 1'b0;
            dfe_hold      <= 1'b0;
            dfe_written   <= 1'b0;
            force_written <= 1'b0;
            settle        <= 8'd16;
            trim_write    <= '0;
            fine_write    <= '0;
            deskew_write  <= '0;
            slip_write    <= '0;
            write_data    <= '0;
        end else begin
            start_cold    <= write && addr == CTRL && wdata[0];
            start_fast    <= write && addr == CTRL && wdata[1];
            sleep         <= write && addr == CTRL && wdata[2];
            dfe_written   <= write && addr == DFE;
            force_written <= write && addr == FORCE;
            trim_write    <= '0;
            fine_write    <= '0;
            deskew_write  <= '0;
            slip_write    <= '0;
            if (write) write_data <= wdata;
            if (write) begin
                if (addr == CTRL) dfe_hold <= wdata[3];
                if (addr == SETTLE) settle <= wdata[7:0];
            end
            if (word_write) begin
                case (group)
                    TRIM:    trim_write[lane] <= 1'b1;
                    DESKEW:  deskew_write[lane] <= 1'b1;
                    SLIP:    slip_write[lane] <= 1'b1;
                    FINE0:   fine_write[2 * lane] <= 1'b1;
                    FINE1:   fine_write[2 * lane + 1] <= 1'b1;
                    default: ;
                endcase
            end
        end
    end

    // fine codes of the addressed DQ and branch (addr[5]), for FINE reads and MOVE writes
    always_comb begin
        logic [19:0] fine_words [16];
        for (int n = 0; n < 16; n++)
            for (int phase = 0; phase < 4; phase++)
                fine_words[n][5 * phase +: 5] = fine[5 * (8 * (n / 2) + 2 * phase + n % 2) +: 5];
        fine_word = fine_words[{lane, group[0]}];
        for (int phase = 0; phase < 4; phase++)
            {saturating[phase], moved[5 * phase +: 5]} = moved_fine(fine_word[5 * phase +: 5], wdata[8 * phase +: 6]);
        move_write = '0;
        if (word_write && (group == MOVE0 || group == MOVE1)) move_write[{lane, group[0]}] = 1'b1;
    end

    // reads: each group's word of the addressed DQ, then the group
    always_comb begin
        logic [19:0] trim_words [8];
        logic [19:0] trim_word;
        for (int i = 0; i < 8; i++) trim_words[i] = trim[20 * i +: 20];
        trim_word = trim_words[lane];
        read_value = '0;
        case (group)
            4'd0: begin
                case (addr)
                    CTRL:        read_value = {28'd0, dfe_hold, 3'd0};
                    STATUS:      read_value = {cycles, 6'd0, |fine_saturated, |fine_timeout, step,
                                               fast_wake_failed, error, done, busy};
                    CAL_TIMEOUT: read_value = cal_timeout;
                    FLAGS:       read_value = {16'd0, align_failed, deskew_timeout};
                    DFE:         read_value = {21'd0, dfe_code[5:3], 5'd0, dfe_code[2:0]};
                    SETTLE:      read_value = {24'd0, settle};
                    FORCE:       read_value = {30'd0, force_code};
                    default:     read_value = '0;
                endcase
            end
            TRIM: begin
                for (int phase = 0; phase < 4; phase++)
                    read_value[8 * phase +: 5] = trim_word[5 * phase +: 5];
            end
            DESKEW: read_value = {26'd0, deskew[6 * lane +: 6]};
            SLIP:   read_value = {27'd0, slip[5 * lane +: 5]};
            FINE0, FINE1: begin
                for (int phase = 0; phase < 4; phase++)
                    read_value[8 * phase +: 5] = fine_word[5 * phase +: 5];
            end
            4'd8: begin
                case (addr)
                    FINE_TIMEOUT:          read_value = fine_timeout[31:0];
                    FINE_TIMEOUT + 9'd4:   read_value = fine_timeout[63:32];
                    FINE_SATURATED:        read_value = fine_saturated[31:0];
                    FINE_SATURATED + 9'd4: read_value = fine_saturated[63:32];
                    default:               read_value = '0;
                endcase
            end
            default: read_value = '0;
        endcase
        if (addr[1:0] != 2'b00) read_value = '0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rdata <= '0;
        else rdata <= read_value;
    end
endmodule
