module maywake_regs (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [7:0]   addr,
    input  logic [31:0]  wdata,
    input  logic         write,
    output logic [31:0]  rdata,

    output logic         start_cold,
    output logic         start_fast,
    output logic         sleep,
    output logic         dfe_hold,
    output logic         dfe_written,
    output logic [2:0]   dfe_code,
    output logic [7:0]   settle,
    output logic [7:0]   trim_write,
    output logic [7:0]   deskew_write,
    output logic [7:0]   slip_write,
    output logic [31:0]  write_data,

    input  logic         busy,
    input  logic         done,
    input  logic         fast_wake_failed,
    input  logic [3:0]   step,
    input  logic [15:0]  cycles,
    input  logic [31:0]  cal_timeout,
    input  logic [7:0]   deskew_timeout,
    input  logic [7:0]   align_failed,
    input  logic [159:0] trim,
    input  logic [47:0]  deskew,
    input  logic [39:0]  slip
);
    localparam logic [7:0] CTRL        = 8'h00;
    localparam logic [7:0] STATUS      = 8'h04;
    localparam logic [7:0] CAL_TIMEOUT = 8'h08;
    localparam logic [7:0] FLAGS       = 8'h0C;
    localparam logic [7:0] DFE         = 8'h10;
    localparam logic [7:0] SETTLE      = 8'h14;
    localparam logic [7:0] TRIM        = 8'h20;
    localparam logic [7:0] DESKEW      = 8'h40;
    localparam logic [7:0] SLIP        = 8'h60;

    logic        error;
    logic [31:0] read_value;
    logic [2:0]  lane;

    assign error = |cal_timeout || |deskew_timeout || |align_failed || fast_wake_failed;
    assign lane = addr[4:2];

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_cold   <= 1'b0;
            start_fast   <= 1'b0;
            sleep        <= 1'b0;
            dfe_hold     <= 1'b0;
            dfe_written  <= 1'b0;
            dfe_code     <= 3'd0;
            settle       <= 8'd16;
            trim_write   <= '0;
            deskew_write <= '0;
            slip_write   <= '0;
            write_data   <= '0;
        end else begin
            start_cold   <= write && addr == CTRL && wdata[0];
            start_fast   <= write && addr == CTRL && wdata[1];
            sleep        <= write && addr == CTRL && wdata[2];
            dfe_written  <= write && addr == DFE;
            trim_write   <= '0;
            deskew_write <= '0;
            slip_write   <= '0;
            if (write) write_data <= wdata;
            if (write) begin
                if (addr == CTRL) dfe_hold <= wdata[3];
                if (addr == DFE) dfe_code <= wdata[2:0];
                if (addr == SETTLE) settle <= wdata[7:0];
                if (addr[7:5] == TRIM[7:5] && addr[1:0] == 2'b00) trim_write[lane] <= 1'b1;
                if (addr[7:5] == DESKEW[7:5] && addr[1:0] == 2'b00) deskew_write[lane] <= 1'b1;
                if (addr[7:5] == SLIP[7:5] && addr[1:0] == 2'b00) slip_write[lane] <= 1'b1;
            end
        end
    end

    // reads
    always_comb begin
        read_value = '0;
        case (addr[7:5])
            3'b000: begin
                case (addr)
                    CTRL:        read_value = {28'd0, dfe_hold, 3'd0};
                    STATUS:      read_value = {cycles, 8'd0, step, fast_wake_failed, error, done, busy};
                    CAL_TIMEOUT: read_value = cal_timeout;
                    FLAGS:       read_value = {16'd0, align_failed, deskew_timeout};
                    DFE:         read_value = {29'd0, dfe_code};
                    SETTLE:      read_value = {24'd0, settle};
                    default:     read_value = '0;
                endcase
            end
            3'b001: begin
                for (int phase = 0; phase < 4; phase++)
                    read_value[8 * phase +: 5] = trim[20 * lane + 5 * phase +: 5];
            end
            3'b010: read_value = {26'd0, deskew[6 * lane +: 6]};
            3'b011: read_value = {27'd0, slip[5 * lane +: 5]};
            default: read_value = '0;
        endcase
        if (addr[1:0] != 2'b00) read_value = '0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rdata <= '0;
        else rdata <= read_value;
    end
endmodule
