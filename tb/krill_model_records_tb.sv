// ---------------------------------------------------------------------------
// krill_model_records_tb.sv  Long pattern records on the macro model
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module krill_model_records_tb;

    localparam real PERIOD_NS = 50.0;
    localparam int  RANDOM_ACCESSES = 12000;
    localparam int  SEED = 32'h6b72_696c;

    logic        clk = 1'b0;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  a = '0;
    logic [15:0] d = '0;
    logic [15:0] m = '0;
    logic [15:0] q;

    logic [15:0] golden [16];
    int          errors;
    int          accesses;
    logic [31:0] state = SEED;

    krill_macro_model dut (.CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .M(m), .Q(q));

    // ===========================================================================
    // Cycles
    // ===========================================================================
    // Inputs move at the start of the low phase, the edge falls mid-cycle, and a
    // read is checked at the end of its own cycle.
    task automatic cycle(input logic enable, input logic write, input logic [3:0] address,
                         input logic [15:0] data, input logic [15:0] mask);
        ce = enable;
        we = write;
        a = address;
        d = data;
        m = mask;
        #(PERIOD_NS / 2) clk = 1'b1;
        #(PERIOD_NS / 2) clk = 1'b0;
        if (enable) begin
            accesses++;
            if (write) begin
                golden[address] = (golden[address] & ~mask) | (data & mask);
            end else if (q !== golden[address]) begin
                errors++;
                $display("miss at %0.1f ns: word %0d read %h, expected %h", $realtime, address, q, golden[address]);
            end
        end
    endtask

    task automatic write_word(input logic [3:0] address, input logic [15:0] data);
        cycle(1'b1, 1'b1, address, data, 16'hffff);
    endtask

    task automatic read_word(input logic [3:0] address);
        cycle(1'b1, 1'b0, address, 16'h0000, 16'h0000);
    endtask

    task automatic read_all;
        for (int address = 0; address < 16; address++)
            read_word(address);
    endtask

    // xorshift32, the same sequence in every simulator
    function automatic logic [31:0] next(input logic [31:0] value);
        value ^= value << 13;
        value ^= value >> 17;
        value ^= value << 5;
        return value;
    endfunction

    // ===========================================================================
    // Records
    // ===========================================================================
    real energy_mark;

    task automatic begin_record;
        errors = 0;
        accesses = 0;
        energy_mark = dut.energy_pj + dut.leakage_pj;
    endtask

    task automatic end_record(input string name);
        $display("%s_errors = %0d", name, errors);
        $display("%s_accesses = %0d", name, accesses);
        $display("%s_energy_nj = %0.6f", name, (dut.energy_pj + dut.leakage_pj - energy_mark) * 1e-3);
    endtask

    logic [15:0] pattern;
    logic [15:0] written;
    real         standby;
    int          violations;

    initial begin
        #(PERIOD_NS / 4);

        // inverse: a checkerboard, then its inverse over it
        begin_record();
        for (int address = 0; address < 16; address++)
            write_word(address, (address % 2) ? 16'haaaa : 16'h5555);
        read_all();
        for (int address = 0; address < 16; address++)
            write_word(address, (address % 2) ? 16'h5555 : 16'haaaa);
        read_all();
        end_record("inverse");

        // walking one and walking zero: one cell differs from the whole array at a time
        for (int polarity = 0; polarity < 2; polarity++) begin
            begin_record();
            for (int address = 0; address < 16; address++)
                write_word(address, polarity ? 16'hffff : 16'h0000);
            for (int address = 0; address < 16; address++) begin
                for (int bit_index = 0; bit_index < 16; bit_index++) begin
                    pattern = 16'h0001 << bit_index;
                    write_word(address, polarity ? ~pattern : pattern);
                    read_all();
                end
                write_word(address, polarity ? 16'hffff : 16'h0000);
            end
            end_record(polarity ? "walking_zero" : "walking_one");
        end

        // random traffic with idle cycles and masked writes
        begin_record();
        while (accesses < RANDOM_ACCESSES) begin
            state = next(state);
            case (state[1:0])
                2'b00:   cycle(1'b0, 1'b0, state[5:2], 16'h0000, 16'h0000);
                2'b01:   read_word(state[5:2]);
                default: begin
                    state = next(state);
                    pattern = state[15:0];
                    state = next(state);
                    cycle(1'b1, 1'b1, state[3:0], pattern, state[31:16]);
                end
            endcase
        end
        end_record("random");

        // read energy of a checkerboard word
        write_word(4'd0, 16'h5555);
        energy_mark = dut.energy_pj;
        read_word(4'd0);
        $display("e_read_checker_pj = %0.6f", dut.energy_pj - energy_mark);

        // standby, the larger of all zeros and all ones with the clock stopped low or high
        standby = 0.0;
        for (int polarity = 0; polarity < 2; polarity++) begin
            for (int address = 0; address < 16; address++)
                write_word(address, polarity ? 16'hffff : 16'h0000);
            for (int level = 0; level < 2; level++)
                if (dut.standby_current_ua(level[0]) > standby)
                    standby = dut.standby_current_ua(level[0]);
        end
        $display("i_standby_ua = %0.6f", standby);

        // an access after a short low phase must be flagged and read as unknown
        write_word(4'd1, 16'h1234);
        violations = dut.clock_violations;
        ce = 1'b1;
        we = 1'b0;
        a = 4'd1;
        #(dut.T_LOW_MIN_NS / 2) clk = 1'b1;
        #(PERIOD_NS / 2) clk = 1'b0;
        #(PERIOD_NS / 2);
        $display("clock_violations_flagged = %0d", (dut.clock_violations - violations == 1) && $isunknown(q));

        // Each planted window violation must be the only one of its kind in the
        // whole run, so a record that moves an input inside a window fails it too.
        // A read whose address bit moves inside the setup time must read as unknown.
        errors = 0;
        read_word(4'd2);
        ce = 1'b1;
        we = 1'b0;
        a = 4'd3;
        #(PERIOD_NS / 2 - dut.T_SETUP_NS / 2) a = 4'd2;
        #(dut.T_SETUP_NS / 2) clk = 1'b1;
        #(PERIOD_NS / 2) clk = 1'b0;
        $display("setup_violations_flagged = %0d",
                 dut.setup_violations == 1 && dut.hold_violations == 0 && errors == 0 && q === 16'hxxxx);

        // A masked write whose data bit moves inside the hold time must leave
        // that bit unknown and the rest of the word as written.
        we = 1'b1;
        a = 4'd4;
        d = 16'h5a5a;
        m = 16'h00ff;
        written = (golden[4] & ~m) | (d & m);
        #(PERIOD_NS / 2) clk = 1'b1;
        #(dut.T_HOLD_NS / 2) d[2] = ~d[2];
        #(PERIOD_NS / 2 - dut.T_HOLD_NS / 2) clk = 1'b0;
        we = 1'b0;
        d = 16'h0000;
        m = 16'h0000;
        #(PERIOD_NS / 2) clk = 1'b1;
        #(PERIOD_NS / 2) clk = 1'b0;
        $display("hold_violations_flagged = %0d",
                 dut.setup_violations == 1 && dut.hold_violations == 1
                 && q[2] === 1'bx && (q & 16'hfffb) === (written & 16'hfffb));
        $finish;
    end

endmodule
