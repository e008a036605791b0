module maywake_logic (
    input  logic         clk,
    input  logic         rst_n,

    input  logic [8:0]   addr,
    input  logic [31:0]  wdata,
    input  logic         write,
    output logic [31:0]  rdata,

    output logic         en,
    output logic         gate,
    output logic [1:0]   pattern,
    output logic [159:0] trim,
    output logic [47:0]  deskew,
    output logic [5:0]   dfe,
    output logic [319:0] fine,
    // a Verilog keyword, so the port's name is escaped
    output logic [1:0]   \force ,

    input  logic [7:0]   ck1g,
    input  logic [127:0] data,
    output logic [255:0] word,
    output logic         valid
);
    logic         start_cold;
    logic         start_fast;
    logic         sleep;
    logic         dfe_hold;
    logic         dfe_written;
    logic         force_written;
    logic [5:0]   dfe_code;
    logic [1:0]   force_code;
    logic [7:0]   settle;
    logic [7:0]   trim_write;
    logic [15:0]  fine_write;
    logic [15:0]  move_write;
    logic [19:0]  moved;
    logic [3:0]   saturating;
    logic [7:0]   deskew_write;
    logic [7:0]   slip_write;
    logic [31:0]  write_data;
    logic         busy;
    logic         done;
    logic         fast_wake_failed;
    logic [3:0]   step;
    logic [15:0]  cycles;
    logic [31:0]  cal_timeout;
    logic [63:0]  fine_timeout;
    logic [63:0]  fine_saturated;
    logic [1:0]   select_force;
    logic [7:0]   deskew_timeout;
    logic [7:0]   align_failed;
    logic [39:0]  slip;
    logic [7:0]   dead;
    logic         byte_mode;
    logic         word_mode;

    logic         fifo_rst_n;
    logic [7:0]   ready;
    logic [7:0]   read;
    logic [7:0]   take;
    logic         take_byte;
    logic [255:0] chunk;
    logic [255:0] last_chunk;
    logic         primed;

    maywake_regs regs (
        .clk, .rst_n, .addr, .wdata, .write, .rdata,
        .start_cold, .start_fast, .sleep, .dfe_hold, .dfe_written, .force_written, .settle,
        .trim_write, .fine_write, .move_write, .moved, .saturating, .deskew_write, .slip_write, .write_data,
        .busy, .done, .fast_wake_failed, .step, .cycles, .cal_timeout, .fine_timeout,
        .fine_saturated, .deskew_timeout, .align_failed, .dfe_code, .force_code,
        .trim, .fine, .deskew, .slip
    );

    maywake_sequencer sequencer (
        .clk, .rst_n,
        .start_cold, .start_fast, .sleep, .dfe_hold, .dfe_written, .force_written, .settle,
        .trim_write, .fine_write, .move_write, .moved, .saturating, .deskew_write, .slip_write,
        .write_data, .take, .chunk, .last_chunk, .valid, .word,
        .en, .gate, .byte_mode, .word_mode, .pattern, .trim, .fine, .select_force, .deskew, .slip,
        .dfe, .dfe_code, .force_code, .dead,
        .cal_timeout, .fine_timeout, .fine_saturated, .deskew_timeout, .align_failed, .fast_wake_failed,
        .busy, .done, .step, .cycles
    );

    assign \force = select_force;

    function automatic logic [31:0] slipped(input logic [31:0] now, input logic [31:0] previous,
                                            input logic [4:0] amount);
        logic [63:0] window;
        window = {now, previous};
        return window[amount +: 32];
    endfunction

    // the FIFOs stay in reset while the gate is closed
    assign fifo_rst_n = rst_n & gate;

    for (genvar i = 0; i < 8; i++) begin : dq
        maywake_fifo fifo (
            .wr_clk   (ck1g[i]),
            .wr_rst_n (fifo_rst_n),
            .wr_data  (data[16 * i +: 16]),
            .clk      (clk),
            .rd_rst_n (fifo_rst_n),
            .read     (read[i]),
            .ready    (ready[i]),
            .chunk    (chunk[32 * i +: 32])
        );
    end

    // byte reads wait for every live DQ, training reads take each DQ as it comes
    assign take_byte = &(ready | dead) && !(&dead);
    assign read = byte_mode ? {8{take_byte}} : 8'hFF;
    assign take = read & ready;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_chunk <= '0;
            primed <= 1'b0;
            word <= '0;
            valid <= 1'b0;
        end else if (!gate) begin
            primed <= 1'b0;
            valid <= 1'b0;
        end else begin
            valid <= 1'b0;
            for (int i = 0; i < 8; i++)
                if (take[i]) last_chunk[32 * i +: 32] <= chunk[32 * i +: 32];
            if (take_byte && byte_mode) begin
                primed <= 1'b1;
                valid <= primed && word_mode;
                for (int i = 0; i < 8; i++)
                    word[32 * i +: 32] <= dead[i] ? 32'd0
                        : slipped(chunk[32 * i +: 32], last_chunk[32 * i +: 32], slip[5 * i +: 5]);
            end
        end
    end
endmodule
