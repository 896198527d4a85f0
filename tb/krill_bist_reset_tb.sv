// ---------------------------------------------------------------------------
// krill_bist_reset_tb.sv  Reset test of the March C- controller
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module krill_bist_reset_tb;

    localparam int RESET_CYCLES = 3;
    localparam int RUN_CYCLES   = 40;
    localparam int OUTPUTS      = 9;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start;
    logic        CE, WE;
    logic [3:0]  A;
    logic [15:0] D, M, Q;
    logic        done, pass, fail;
    logic [3:0]  fail_addr;

    krill_bist bist (.*);

    // VDDA held at the corner's VDD
    krill_macro_model dut (.CLK(clk), .CE, .WE, .A, .D, .M, .Q, .VDDA(dut.VDD_V));

    always #25 clk = ~clk;

    // =======================================================================
    // Output check
    // =======================================================================
    logic [OUTPUTS-1:0] unknown = '0;
    bit                 checking = 1'b0;

    function automatic string output_name(input int index);
        case (index)
            0:       return "CE";
            1:       return "WE";
            2:       return "A";
            3:       return "D";
            4:       return "M";
            5:       return "done";
            6:       return "pass";
            7:       return "fail";
            default: return "fail_addr";
        endcase
    endfunction

    // Sampled every 5 ns, never on a clock edge.
    always begin
        #4;
        if (checking)
            unknown |= {$isunknown(fail_addr), $isunknown(fail), $isunknown(pass),
                        $isunknown(done), $isunknown(M), $isunknown(D), $isunknown(A),
                        $isunknown(WE), $isunknown(CE)};
        #1;
    end

    // =======================================================================
    // Reset, then start
    // =======================================================================
    // rst_n and start begin unknown, as at power-up, and start stays unknown
    // through reset, which the controller must ignore.
    initial begin
        int count;

        #5;
        rst_n = 1'b0;
        #1;
        checking = 1'b1;
        repeat (RESET_CYCLES) @(posedge clk);

        #5;
        rst_n = 1'b1;
        start = 1'b0;
        @(posedge clk);
        start = 1'b1;
        @(posedge clk);
        start = 1'b0;
        repeat (RUN_CYCLES) @(posedge clk);

        count = 0;
        for (int index = 0; index < OUTPUTS; index++)
            if (unknown[index]) begin
                $display("unknown output %s", output_name(index));
                count++;
            end
        if (dut.reads == 0 || dut.writes == 0)
            $fatal(1, "the controller made no read or no write after start");
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
