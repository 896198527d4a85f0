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
    output logic [15:0] Q,
    input  real         VDDA
);

    // Characterised at one corner by model/characterise.py
    `include "krill_params.svh"
    `include "krill_leakage.svh"

    logic [15:0] cells [16];
    real energy_pj;
    real leakage_pj;
    int  reads;
    int  writes;
    int  clock_violations;
    int  setup_violations;
    int  hold_violations;
    int  retention_violations;

    int  accesses;
    int  spoiled_access;
    int  edges;

    // clock phases and input windows are judged to the timescale's precision
    localparam real RESOLUTION_NS = 0.001;

    // VDDA is at its operating level from this fraction of VDD
    localparam real VDDA_OPERATING = 0.95;

    real rise_time;
    real fall_time;
    real last_event;

    // The clock level and VDDA held since the last event, with a cell's array
    // current at that VDDA, for the leakage. VDDA is taken as settled at VDD
    // from before the run, so vdda_held and restored_time start in their
    // declarations, ahead of any change of the port at time 0.
    logic clock_held;
    real  vdda_held = VDD_V;
    real  restored_time = -T_RECOVER_NS;
    real  array_one_held_ua;
    real  array_zero_held_ua;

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

    // I_array(value, VDDA) of one cell: linear between the levels of the table,
    // falling linearly to zero at 0 V below the lowest and held above the highest
    function automatic real array_current_ua(input logic value, input real vdda);
        real below_v, below_ua, above_ua;
        below_v = 0.0;
        below_ua = 0.0;
        if (vdda <= 0.0)
            return 0.0;
        for (int level = 0; level < VDDA_LEVELS; level++) begin
            above_ua = value ? I_ARRAY_ONE_UA[level] : I_ARRAY_ZERO_UA[level];
            if (vdda <= VDDA_LEVEL_V[level])
                return below_ua + (above_ua - below_ua) * (vdda - below_v) / (VDDA_LEVEL_V[level] - below_v);
            below_v = VDDA_LEVEL_V[level];
            below_ua = above_ua;
        end
        return below_ua;
    endfunction

    function automatic real larger(input real first, input real second);
        return first > second ? first : second;
    endfunction

    // stored ones, stored zeros and unknown cells of the array
    typedef struct packed {
        int stored_ones;
        int stored_zeros;
        int unknown;
    } census_t;

    function automatic census_t census();
        census.stored_ones = 0;
        census.unknown = 0;
        for (int address = 0; address < 16; address++) begin
            census.stored_ones += ones(cells[address]);
            if ($isunknown(cells[address]))
                census.unknown += 16 - ones(cells[address]) - ones(~cells[address]);
        end
        census.stored_zeros = 256 - census.stored_ones - census.unknown;
    endfunction

    // I_periphery(CLK level) + sum over cells of I_bitline(value), all from VDD.
    // An unknown cell takes the larger current of its two values.
    function automatic real vdd_current_ua(input logic clock_level, input census_t array);
        return (clock_level ? I_PERIPHERY_HIGH_UA : I_PERIPHERY_LOW_UA)
             + array.stored_ones * I_BITLINE_ONE_UA + array.stored_zeros * I_BITLINE_ZERO_UA
             + array.unknown * larger(I_BITLINE_ONE_UA, I_BITLINE_ZERO_UA);
    endfunction

    // sum over cells of I_array(value, VDDA), from VDDA, given the currents of
    // a cell holding 1 and one holding 0 at that VDDA
    function automatic real vdda_current_ua(input real one_ua, input real zero_ua, input census_t array);
        return array.stored_ones * one_ua + array.stored_zeros * zero_ua + array.unknown * larger(one_ua, zero_ua);
    endfunction

    // I_standby = I_periphery(CLK level) + sum over cells of I_cell(value, VDDA),
    // where I_cell(value, VDDA) = I_bitline(value) + I_array(value, VDDA)
    function automatic real standby_current_ua(input logic clock_level);
        census_t array;
        array = census();
        return vdd_current_ua(clock_level, array)
             + vdda_current_ua(array_current_ua(1'b1, VDDA), array_current_ua(1'b0, VDDA), array);
    endfunction

    // The interval since the last event ran at the clock level and VDDA held
    // then, with the cells as they are now, so each change of any of the three
    // adds its leakage first. uA * V * ns = 1e-3 pJ
    task automatic add_leakage();
        census_t array;
        array = census();
        leakage_pj += (VDD_V * vdd_current_ua(clock_held, array)
                       + vdda_held * vdda_current_ua(array_one_held_ua, array_zero_held_ua, array))
                    * ($realtime - last_event) * 1e-3;
        last_event = $realtime;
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
        add_leakage();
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
        retention_violations = 0;
        accesses = 0;
        spoiled_access = -1;
        edges = 0;
        edge_access = 0;
        write_pending = 0;
        rise_time = -1.0;
        fall_time = -1.0;
        last_event = 0.0;
        clock_held = 1'b0;
        array_one_held_ua = array_current_ua(1'b1, vdda_held);
        array_zero_held_ua = array_current_ua(1'b0, vdda_held);
        for (int address = 0; address < 16; address++)
            cells[address] = 'x;
    end

    // A short high phase after an access edge cuts the self-timed pulses short.
    always @(negedge CLK) begin
        add_leakage();
        clock_held = CLK;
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

    // A short low phase before it leaves the decode unsettled. An array supply
    // under its operating level, or back at it for less than the recovery
    // time, leaves the cells unfit for an access.
    always @(posedge CLK) begin
        logic low_ok;
        logic supply_ok;
        add_leakage();
        clock_held = CLK;
        low_ok = fall_time < 0.0 || $realtime - fall_time >= T_LOW_MIN_NS - RESOLUTION_NS;
        supply_ok = VDDA >= VDDA_OPERATING * VDD_V && $realtime - restored_time >= T_RECOVER_NS - RESOLUTION_NS;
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
            if (!supply_ok) begin
                retention_violations++;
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
            if (sure_access() && low_ok && supply_ok)
                drive_q(accesses, cells[latched.address]);
            else
                Q = 'x;
        end
        if (may_write())
            store(edges);
    end

    // ===========================================================================
    // Array supply
    // ===========================================================================
    // Every cell loses its data once VDDA falls under the retention voltage. The
    // recovery time runs from VDDA's return to its operating level.
    always @(VDDA) begin
        add_leakage();
        if (VDDA < V_RETAIN_V)
            for (int address = 0; address < 16; address++)
                cells[address] = 'x;
        if (VDDA >= VDDA_OPERATING * VDD_V && vdda_held < VDDA_OPERATING * VDD_V)
            restored_time = $realtime;
        vdda_held = VDDA;
        array_one_held_ua = array_current_ua(1'b1, VDDA);
        array_zero_held_ua = array_current_ua(1'b0, VDDA);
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
