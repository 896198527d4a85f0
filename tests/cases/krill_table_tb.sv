// ---------------------------------------------------------------------------
// krill_table_tb.sv  The model's leakage table read across VDDA
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module krill_table_tb;

    logic        clk = 1'b0;
    logic [15:0] q;

    krill_macro_model dut (.CLK(clk), .CE(1'b0), .WE(1'b0), .A(4'd0), .D(16'h0000), .M(16'h0000), .Q(q),
                           .VDDA(dut.VDD_V));

    // 50 mV steps from under 0 V to over VDD
    initial begin
        for (int step = -2; step <= 44; step++)
            $display("vdda %0.3f zero %0.9e one %0.9e", step * 0.05, dut.array_current_ua(1'b0, step * 0.05),
                     dut.array_current_ua(1'b1, step * 0.05));
        $finish;
    end

endmodule
