module regs_case (input logic clk, input logic rst_n, output logic [7:0] settle);
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) settle <= 8'd24;
endmodule
