`timescale 1ns / 1ps

module reset_tb;

    logic       clk = 1'b0;
    logic       rstn;
    logic       pd = 1'b0;
    logic       cmp = 1'b0;
    logic       pda, sample, phi1, phi2, lclk, drdy;
    logic [9:0] d, dout;

    controller dut (.*);

    always #31.25 clk = ~clk;

    function automatic int unknown(input logic [31:0] value, input int width);
        int count = 0;
        for (int bit_index = 0; bit_index < width; bit_index++)
            if ($isunknown(value[bit_index])) count++;
        return count;
    endfunction

    // every output bit that is x or z, checked in reset and one clock after it
    int unknown_bits = 0;

    task automatic check();
        unknown_bits += unknown(pda, 1) + unknown(sample, 1) + unknown(phi1, 1) + unknown(phi2, 1);
        unknown_bits += unknown(lclk, 1) + unknown(drdy, 1) + unknown(d, 10) + unknown(dout, 10);
    endtask

    // reset is asserted from an unknown level, as at power-up
    initial begin
        #1 rstn = 1'b0;
        #10 check();
        #200 check();
        rstn = 1'b1;
        #62.5 check();
        $display("unknown_outputs = %0d", unknown_bits);
        $finish;
    end

endmodule
