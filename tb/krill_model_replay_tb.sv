// ---------------------------------------------------------------------------
// krill_model_replay_tb.sv  Model replay of a transistor bench sequence
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module krill_model_replay_tb;

    logic        clk;
    logic        ce;
    logic        we;
    logic [3:0]  a;
    logic [15:0] d;
    logic [15:0] m;
    logic [15:0] q;

    // VDDA held at the corner's VDD
    krill_macro_model dut (.CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .M(m), .Q(q), .VDDA(dut.VDD_V));

    // the transistor bench starts Q from its own preset
    initial begin
        #0.001;
        dut.Q = `Q_PRESET;
    end

    always @(q)
        $display("q %0.4f %h", $realtime, q);

    // typed out by model/characterise.py
    `include "stimulus.svh"

endmodule
