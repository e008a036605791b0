module maywake_fifo (
    input  logic        wr_clk,
    input  logic        wr_rst_n,
    input  logic [15:0] wr_data,
    input  logic        clk,
    input  logic        rd_rst_n,
    input  logic        read,
    output logic        ready,
    output logic [31:0] chunk
);
    logic [15:0] entry [8];
    logic [3:0]  wr_bin;
    logic [3:0]  wr_gray;
    logic [3:0]  sync_first;
    logic [3:0]  sync_second;
    logic [2:0]  rd_pair;
    logic [3:0]  rd_bin;
    logic [3:0]  synced_bin;
    logic [3:0]  fill;
    logic [3:0]  wr_next;

    // write side on ck1g
    assign wr_next = wr_bin + 4'd1;

    always_ff @(posedge wr_clk or negedge wr_rst_n) begin
        if (!wr_rst_n) begin
            wr_bin  <= '0;
            wr_gray <= '0;
        end else begin
            wr_bin  <= wr_next;
            wr_gray <= wr_next ^ (wr_next >> 1);
        end
    end

    always_ff @(posedge wr_clk) entry[wr_bin[2:0]] <= wr_data;

    // read side on clk
    always_ff @(posedge clk or negedge rd_rst_n) begin
        if (!rd_rst_n) begin
            sync_first  <= '0;
            sync_second <= '0;
            rd_pair     <= '0;
        end else begin
            sync_first  <= wr_gray;
            sync_second <= sync_first;
            if (read && ready) rd_pair <= rd_pair + 3'd1;
        end
    end

    assign rd_bin = {rd_pair, 1'b0};
    assign synced_bin = sync_second ^ (sync_second >> 1) ^ (sync_second >> 2) ^ (sync_second >> 3);
    assign fill = synced_bin - rd_bin;
    assign ready = fill >= 4'd2;
    assign chunk = {entry[rd_bin[2:0] + 3'd1], entry[rd_bin[2:0]]};
endmodule
