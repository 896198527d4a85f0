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
    int  setup_violations;
    int  hold_violations;

    int  accesses;
    int  spoiled_access;
    int  edges;

    // clock phases and input windows are judged to the timescale's precision
    localparam real RESOLUTION_NS = 0.001;

    real rise_time;
    real fall_time;
    real last_event;

    // input latches, closed by CLK rising
    typedef struct packed {
        logic        enable;
        logic        write;
        logic [3:0]  address;
        logic [15:0] data;
        logic [15:0] mask;
    } latches_t;

    localparam int PINS = $bits(latches_t);

    // last move of each input pin
    wire [PINS-1:0] pins = {CE, WE, A, D, M};
    real            moved [PINS];

    // the access taken at the last rising edge, an input outside its window latched unknown
    latches_t    latched;
    logic        edge_access;
    logic        write_pending;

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

    // a mask bit that is unknown leaves the cell's bit known only where old and new agree
    function automatic logic [15:0] merge(input logic [15:0] old, input logic [15:0] data,
                                          input logic [15:0] mask);
        for (int column = 0; column < 16; column++)
            merge[column] = mask[column] ? data[column] : old[column];
    endfunction

    // a word that the latched address can select, unknown bits taking either value
    function automatic logic selects(input logic [3:0] address, input int word);
        selects = 1'b1;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (!$isunknown(address[bit_index]) && address[bit_index] != word[bit_index])
                selects = 1'b0;
    endfunction

    function automatic logic may_read();
        may_read = latched.enable !== 1'b0 && latched.write !== 1'b1;
    endfunction

    function automatic logic may_write();
        may_write = latched.enable !== 1'b0 && latched.write !== 1'b0;
    endfunction

    function automatic logic sure_access();
        sure_access = latched.enable === 1'b1 && !$isunknown(latched.write) && !$isunknown(latched.address);
    endfunction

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

    // A sure write stores its latched data under its latched mask, so an unknown
    // data bit spoils its cell only where the mask is high (WS is gated by M). A
    // write that may not have run, or may have run on another word, leaves every
    // bit under a mask that may be high unknown in each word that its latched
    // address can select.
    task automatic land_write();
        logic [15:0] data;
        write_pending = 0;
        if (!may_write())
            return;
        data = (sure_access() && accesses != spoiled_access) ? latched.data : 'x;
        for (int word = 0; word < 16; word++)
            if (selects(latched.address, word))
                cells[word] = merge(cells[word], data, latched.mask);
    endtask

    // WS rises T_WS_NS after the edge, and the cell is past 90% T_WRITE_NS later.
    // Both come after the hold time, so the write takes its latches as the
    // hold window left them.
    task automatic store(input int edge_index);
        write_pending = 1;
        fork
            begin
                #(T_WS_NS + T_WRITE_NS);
                if (edge_index == edges)
                    land_write();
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
        setup_violations = 0;
        hold_violations = 0;
        accesses = 0;
        spoiled_access = -1;
        edges = 0;
        edge_access = 0;
        write_pending = 0;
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
            if (latched.write)
                cells[latched.address] = (cells[latched.address] & ~latched.mask) | ({16{1'bx}} & latched.mask);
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

        // a write still running lands on the latches it took
        if (write_pending)
            land_write();
        edges++;
        latch_inputs();

        if (latched.enable === 1'b1) begin
            accesses++;
            edge_access = 1;
            if (!low_ok) begin
                clock_violations++;
                spoiled_access = accesses;
            end
            if (latched.write === 1'b0) begin
                reads++;
                energy_pj += read_energy_pj(cells[latched.address]);
            end else if (latched.write === 1'b1) begin
                writes++;
                energy_pj += write_energy_pj(latched.data, latched.mask);
            end
        end

        if (may_read()) begin
            if (sure_access() && low_ok)
                drive_q(accesses, cells[latched.address]);
            else
                Q = 'x;
        end
        if (may_write())
            store(edges);
    end

    // ===========================================================================
    // Setup and hold
    // ===========================================================================
    // A latch that closes on a moving input holds an unknown value. A late WE
    // under a settled low CE starts nothing, because CE gates both sequences.
    function automatic void unsettle(input int pin);
        latched[pin] = 1'bx;
    endfunction

    task automatic latch_inputs();
        latched = {CE, WE, A, D, M};
        for (int pin = 0; pin < PINS; pin++)
            if ($realtime - moved[pin] < T_SETUP_NS - RESOLUTION_NS) begin
                setup_violations++;
                unsettle(pin);
            end
    endtask

    // An input that moves inside the hold time spoils what the access has not
    // delivered yet, and again whatever it may have delivered.
    for (genvar pin = 0; pin < PINS; pin++) begin : window
        always @(pins[pin]) begin
            if (rise_time >= 0.0 && $realtime - rise_time < T_HOLD_NS - RESOLUTION_NS) begin
                hold_violations++;
                unsettle(pin);
                if (may_read() && !sure_access()) begin
                    Q = 'x;
                    if (edge_access)
                        spoiled_access = accesses;
                end
                if (!write_pending)
                    land_write();
            end
            moved[pin] = $realtime;
        end
    end

endmodule
