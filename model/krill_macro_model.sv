// ---------------------------------------------------------------------------
// krill_macro_model.sv  Real-number model of the krill-ledger macro
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module krill_macro_model (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic [15:0] M,
    output logic [15:0] Q
);

    // Characterised at one corner by model/characterise.py
    `include "krill_params.svh"

    logic [15:0] cells [16];
    real energy_pj;
    real leakage_pj;
    int  reads;
    int  writes;
    int  clock_violations;

    int  accesses;
    int  spoiled_access;

    // clock phases are judged to the timescale's precision
    localparam real RESOLUTION_NS = 0.001;

    real rise_time;
    real fall_time;
    real last_event;

    // the access taken at the last rising edge
    logic        edge_access;
    logic        edge_write;
    logic [3:0]  edge_address;
    logic [15:0] edge_mask;

    // ===========================================================================
    // Equations
    // ===========================================================================
    // bits at 1, unknown bits not counted
    function automatic int ones(input logic [15:0] word);
        ones = $countones(word);
    endfunction

    // E_read = E_base + n_ones * E_one
    function automatic real read_energy_pj(input logic [15:0] word);
        read_energy_pj = E_READ_BASE_PJ + ones(word) * E_READ_ONE_PJ;
    endfunction

    // E_write = E_base + sum over unmasked columns of E_zero or E_one
    function automatic real write_energy_pj(input logic [15:0] data, input logic [15:0] mask);
        write_energy_pj = E_WRITE_BASE_PJ
                        + ones(data & mask) * E_WRITE_ONE_PJ
                        + ones(~data & mask) * E_WRITE_ZERO_PJ;
    endfunction

    // I_standby = I_periphery(CLK level) + n_ones * I_cell_one + n_zeros * I_cell_zero
    function automatic real standby_current_ua(input logic clock_level);
        int stored_ones;
        stored_ones = 0;
        for (int address = 0; address < 16; address++)
            stored_ones += ones(cells[address]);
        standby_current_ua = (clock_level ? I_PERIPHERY_HIGH_UA : I_PERIPHERY_LOW_UA)
                           + stored_ones * I_CELL_ONE_UA
                           + (256 - stored_ones) * I_CELL_ZERO_UA;
    endfunction

    // uA * V * ns = 1e-3 pJ
    task automatic add_leakage(input real now);
        leakage_pj += standby_current_ua(CLK) * VDD_V * (now - last_event) * 1e-3;
        last_event = now;
    endtask

    // ===========================================================================
    // Delayed results
    // ===========================================================================
    // Bits read as 0 settle at their own access time, bits read as 1 at theirs.
    task automatic drive_q(input int access, input logic [15:0] word);
        fork
            begin
                #(T_ACCESS_ZERO_NS);
                Q = (access == spoiled_access) ? 'x : Q & word;
            end
            begin
                #(T_ACCESS_ONE_NS);
                Q = (access == spoiled_access) ? 'x : Q | word;
            end
        join_none
    endtask

    // WS rises T_WS_NS after the edge, and the cell is past 90% T_WRITE_NS later.
    task automatic store(input int access, input logic [3:0] address,
                         input logic [15:0] data, input logic [15:0] mask);
        fork
            begin
                #(T_WS_NS + T_WRITE_NS);
                if (access == spoiled_access)
                    data = 'x;
                cells[address] = (cells[address] & ~mask) | (data & mask);
            end
        join_none
    endtask

    // ===========================================================================
    // Clock edges
    // ===========================================================================
    initial begin
        Q = 'x;
        energy_pj = 0.0;
        leakage_pj = 0.0;
        reads = 0;
        writes = 0;
        clock_violations = 0;
        accesses = 0;
        spoiled_access = -1;
        edge_access = 0;
        rise_time = -1.0;
        fall_time = -1.0;
        last_event = 0.0;
        for (int address = 0; address < 16; address++)
            cells[address] = 'x;
    end

    // A short high phase after an access edge cuts the self-timed pulses short.
    always @(negedge CLK) begin
        add_leakage($realtime);
        fall_time = $realtime;
        if (edge_access && rise_time >= 0.0 && fall_time - rise_time < T_HIGH_MIN_NS - RESOLUTION_NS) begin
            clock_violations++;
            spoiled_access = accesses;
            if (edge_write)
                cells[edge_address] = (cells[edge_address] & ~edge_mask) | ({16{1'bx}} & edge_mask);
            else
                Q = 'x;
        end
        edge_access = 0;
    end

    // A short low phase before it leaves the decode unsettled.
    always @(posedge CLK) begin
        logic low_ok;
        add_leakage($realtime);
        low_ok = fall_time < 0.0 || $realtime - fall_time >= T_LOW_MIN_NS - RESOLUTION_NS;
        rise_time = $realtime;

        if (CE === 1'b1) begin
            accesses++;
            edge_access = 1;
            edge_write = WE;
            edge_address = A;
            edge_mask = M;
            if (!low_ok) begin
                clock_violations++;
                spoiled_access = accesses;
            end

            if (WE === 1'b0) begin
                reads++;
                energy_pj += read_energy_pj(cells[A]);
                if (low_ok)
                    drive_q(accesses, cells[A]);
                else
                    Q = 'x;
            end else if (WE === 1'b1) begin
                writes++;
                energy_pj += write_energy_pj(D, M);
                store(accesses, A, D, M);
            end else begin
                Q = 'x;
                cells[A] = 'x;
            end
        end else if (CE !== 1'b0) begin
            Q = 'x;
        end
    end

endmodule
