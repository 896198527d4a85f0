// ---------------------------------------------------------------------------
// krill_model_records_tb.sv  Long pattern records on the macro model
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module krill_model_records_tb;

    localparam real PERIOD_NS = 50.0;
    localparam int  RANDOM_ACCESSES = 12000;
    localparam int  SEED = 32'h6b72_696c;
    localparam real SUPPLY_STEP_V = 0.01;
    localparam real RETENTION_DIP_V = 0.05;

    logic        clk = 1'b0;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  a = '0;
    logic [15:0] d = '0;
    logic [15:0] m = '0;
    logic [15:0] q;
    real         vdda;

    logic [15:0] golden [16];
    int          errors;
    int          accesses;
    logic [31:0] state = SEED;

    krill_macro_model dut (.CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .M(m), .Q(q), .VDDA(vdda));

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

    // bits of all 16 words that read back wrong or unknown
    task automatic read_back(output int wrong);
        wrong = 0;
        for (int address = 0; address < 16; address++) begin
            read_word(address);
            for (int bit_index = 0; bit_index < 16; bit_index++)
                wrong += q[bit_index] !== golden[address][bit_index];
        end
    endtask

    // xorshift32, the same sequence in every simulator
    function automatic logic [31:0] next(input logic [31:0] value);
        value ^= value << 13;
        value ^= value >> 17;
        value ^= value << 5;
        return value;
    endfunction

    // ===========================================================================
    // Retention standby
    // ===========================================================================
    // VDDA moves to its target at the datasheet's slew, in 10 mV steps.
    task automatic slew_vdda(input real target);
        real start;
        int  steps;
        start = vdda;
        steps = $rtoi((target > start ? target - start : start - target) / SUPPLY_STEP_V + 0.5);
        for (int step = 1; step <= steps; step++)
            #(SUPPLY_STEP_V / `RETENTION_SLEW_V_NS) vdda = start + (target - start) * step / steps;
    endtask

    function automatic real larger(input real first, input real second);
        return first > second ? first : second;
    endfunction

    // CE low with the clock stopped, VDDA lowered to level, held and raised to
    // VDD again; the larger standby current of the two clock levels is taken
    // in the middle of the hold.
    task automatic hold_retention(input real level, output real largest);
        ce = 1'b0;
        we = 1'b0;
        slew_vdda(level);
        #(`RETENTION_HOLD_NS / 2);
        largest = larger(dut.standby_current_ua(1'b0), dut.standby_current_ua(1'b1));
        #(`RETENTION_HOLD_NS / 2);
        slew_vdda(dut.VDD_V);
    endtask

    // every nibble differs between words, and every column holds both values
    function automatic logic [15:0] retention_word(input int entry, input logic [3:0] address);
        case (entry)
            0:       return 16'h0000;
            1:       return 16'hffff;
            default: return {address ^ 4'hf, address ^ 4'ha, address ^ 4'h5, address};
        endcase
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
    real         retention;
    int          retention_errors;
    int          wrong;
    logic        early_unknown;
    int          early_errors;

    initial begin
        vdda = dut.VDD_V;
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

        // Retention standby: all zeros and all ones with the clock stopped low,
        // then a pattern with the clock stopped high after an idle edge, each
        // read back once VDDA has recovered.
        retention = 0.0;
        retention_errors = 0;
        for (int entry = 0; entry < 3; entry++) begin
            for (int address = 0; address < 16; address++)
                write_word(address, retention_word(entry, address));
            if (entry == 2) begin
                ce = 1'b0;
                we = 1'b0;
                #(PERIOD_NS / 2) clk = 1'b1;
            end
            hold_retention(`RETENTION_VDDA, standby);
            retention = larger(retention, standby);
            #(`RETENTION_RECOVERY_NS);
            clk = 1'b0;
            read_back(wrong);
            retention_errors += wrong;
        end
        $display("retention_errors = %0d", retention_errors);
        $display("i_retention_ua = %0.6f", retention);

        // VDDA dipped under the retention voltage must leave every bit unknown,
        // with no access counted against the supply.
        hold_retention(dut.V_RETAIN_V - RETENTION_DIP_V, standby);
        #(`RETENTION_RECOVERY_NS);
        for (int address = 0; address < 16; address++)
            golden[address] = 'x;
        errors = 0;
        read_all();
        $display("retention_loss_flagged = %0d", errors == 0 && dut.retention_violations == 0);

        // A read inside the recovery time must be counted and read as unknown,
        // and the word must read back whole once VDDA has recovered.
        for (int address = 0; address < 16; address++)
            write_word(address, retention_word(2, address));
        hold_retention(`RETENTION_VDDA, standby);
        ce = 1'b1;
        we = 1'b0;
        a = 4'd6;
        #(`RETENTION_RECOVERY_NS / 4) clk = 1'b1;
        #(PERIOD_NS / 2) clk = 1'b0;
        early_unknown = q === 16'hxxxx;
        #(`RETENTION_RECOVERY_NS);
        errors = 0;
        read_word(4'd6);
        early_errors = errors;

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
        $display("retention_access_flagged = %0d",
                 early_unknown && early_errors == 0 && dut.retention_violations == 1);
        $finish;
    end

endmodule
