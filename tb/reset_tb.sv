`timescale 1ps / 1ps

module reset_tb;
    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic [8:0]   addr = '0;
    logic [31:0]  wdata = '0;
    logic         write = 1'b0;
    logic [7:0]   ck1g = '0;
    logic [127:0] data = '0;
    wire  [31:0]  rdata;
    wire          en;
    wire          gate;
    wire  [1:0]   pattern;
    wire  [159:0] trim;
    wire  [47:0]  deskew;
    wire  [5:0]   dfe;
    wire  [319:0] fine;
    wire  [1:0]   \force ;
    wire  [255:0] word;
    wire          valid;

    maywake_logic dut (.*);

    wire [1023:0] outputs = {rdata, en, gate, pattern, trim, deskew, dfe, fine, \force , word, valid};
    localparam int WIDTH = 32 + 1 + 1 + 2 + 160 + 48 + 6 + 320 + 2 + 256 + 1;

    always #1000 clk = ~clk;

    // sampled at the end of reset and again after its release
    logic [1023:0] unknown;
    initial begin
        repeat (4) @(posedge clk);
        #500;
        unknown = '0;
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) unknown[bit_index] = 1'b1;
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #500;
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) unknown[bit_index] = 1'b1;
        $display("output_bits = %0d", WIDTH);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end
endmodule
