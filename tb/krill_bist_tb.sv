// ---------------------------------------------------------------------------
// krill_bist_tb.sv  March C- controller testbench with injected faults
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module krill_bist_tb;

    localparam int WORDS       = 16;
    localparam int OPERATIONS  = 10 * WORDS;
    localparam int CYCLE_LIMIT = OPERATIONS + 8;
    localparam int NO_WORD     = -1;

    typedef enum {
        FAULT_FREE,
        STUCK_0, STUCK_1,
        TRANSITION_UP, TRANSITION_DOWN,
        INVERSION_UP, INVERSION_DOWN,
        IDEMPOTENT_UP_0, IDEMPOTENT_UP_1, IDEMPOTENT_DOWN_0, IDEMPOTENT_DOWN_1
    } kind_t;

    typedef struct {
        string name;
        kind_t kind;
        int    victim;
        int    victim_bit;
        int    aggressor;
        int    aggressor_bit;
    } fault_t;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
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
    // Fault list
    // =======================================================================
    // March C- detects every unlinked stuck-at, transition, inversion coupling
    // and idempotent coupling fault, so no case here is an expected miss.
    fault_t faults[$] = '{
        '{"fault_free",              FAULT_FREE,        NO_WORD,  0, NO_WORD,  0},
        '{"stuck_0",                 STUCK_0,           5,        3, NO_WORD,  0},
        '{"stuck_1",                 STUCK_1,           10,      12, NO_WORD,  0},
        '{"transition_up",           TRANSITION_UP,     0,        0, NO_WORD,  0},
        '{"transition_down",         TRANSITION_DOWN,   15,      15, NO_WORD,  0},
        '{"inversion_up_below",      INVERSION_UP,      9,        7, 2,        7},
        '{"inversion_up_above",      INVERSION_UP,      4,        6, 13,       1},
        '{"inversion_down_below",    INVERSION_DOWN,    11,       2, 6,        2},
        '{"inversion_down_above",    INVERSION_DOWN,    3,        9, 14,      10},
        '{"idempotent_up_0_below",   IDEMPOTENT_UP_0,   8,        4, 1,        4},
        '{"idempotent_up_0_above",   IDEMPOTENT_UP_0,   6,        0, 7,        5},
        '{"idempotent_up_1_below",   IDEMPOTENT_UP_1,   12,      11, 0,       11},
        '{"idempotent_up_1_above",   IDEMPOTENT_UP_1,   1,       13, 15,       8},
        '{"idempotent_down_0_below", IDEMPOTENT_DOWN_0, 14,       5, 13,       5},
        '{"idempotent_down_0_above", IDEMPOTENT_DOWN_0, 2,        1, 9,       14},
        '{"idempotent_down_1_below", IDEMPOTENT_DOWN_1, 15,       6, 3,        6},
        '{"idempotent_down_1_above", IDEMPOTENT_DOWN_1, 7,       15, 8,        3}
    };

    fault_t      fault;
    logic [15:0] settled [WORDS];

    function automatic bit changed(input int word, input int bit_index, input bit rising);
        return settled[word][bit_index] == !rising && dut.cells[word][bit_index] == rising;
    endfunction

    // The model writes a cell within 5 ns of the rising edge, so the fault acts
    // 15 ns after the edge on the array as the write left it and is seen by
    // every later read.
    task automatic apply_fault();
        int  victim, victim_bit;
        bit  rose = 1'b0;
        bit  fell = 1'b0;
        victim     = fault.victim;
        victim_bit = fault.victim_bit;
        if (fault.aggressor != NO_WORD) begin
            rose = changed(fault.aggressor, fault.aggressor_bit, 1'b1);
            fell = changed(fault.aggressor, fault.aggressor_bit, 1'b0);
        end

        case (fault.kind)
            STUCK_0:           dut.cells[victim][victim_bit] = 1'b0;
            STUCK_1:           dut.cells[victim][victim_bit] = 1'b1;
            TRANSITION_UP:     if (changed(victim, victim_bit, 1'b1)) dut.cells[victim][victim_bit] = 1'b0;
            TRANSITION_DOWN:   if (changed(victim, victim_bit, 1'b0)) dut.cells[victim][victim_bit] = 1'b1;
            INVERSION_UP:      if (rose) dut.cells[victim][victim_bit] = !dut.cells[victim][victim_bit];
            INVERSION_DOWN:    if (fell) dut.cells[victim][victim_bit] = !dut.cells[victim][victim_bit];
            IDEMPOTENT_UP_0:   if (rose) dut.cells[victim][victim_bit] = 1'b0;
            IDEMPOTENT_UP_1:   if (rose) dut.cells[victim][victim_bit] = 1'b1;
            IDEMPOTENT_DOWN_0: if (fell) dut.cells[victim][victim_bit] = 1'b0;
            IDEMPOTENT_DOWN_1: if (fell) dut.cells[victim][victim_bit] = 1'b1;
            default: ;
        endcase

        for (int word = 0; word < WORDS; word++)
            settled[word] = dut.cells[word];
    endtask

    // =======================================================================
    // Expected sequence and golden array
    // =======================================================================
    bit          expected_write   [OPERATIONS];
    int          expected_address [OPERATIONS];
    bit          expected_data    [OPERATIONS];
    logic [15:0] golden  [WORDS];
    bit          written [WORDS];
    bit          active;
    int          accesses;
    int          sequence_errors;
    int          golden_errors;

    task automatic add_element(inout int count, input bit descending, input bit has_read,
                               input bit read_data, input bit has_write, input bit write_data);
        for (int step = 0; step < WORDS; step++) begin
            int word = descending ? WORDS - 1 - step : step;
            if (has_read) begin
                expected_write[count]   = 1'b0;
                expected_address[count] = word;
                expected_data[count]    = read_data;
                count++;
            end
            if (has_write) begin
                expected_write[count]   = 1'b1;
                expected_address[count] = word;
                expected_data[count]    = write_data;
                count++;
            end
        end
    endtask

    initial begin
        int count;
        count = 0;
        add_element(count, 1'b0, 0, 1'b0, 1, 1'b0);
        add_element(count, 1'b0, 1, 1'b0, 1, 1'b1);
        add_element(count, 1'b0, 1, 1'b1, 1, 1'b0);
        add_element(count, 1'b1, 1, 1'b0, 1, 1'b1);
        add_element(count, 1'b1, 1, 1'b1, 1, 1'b0);
        add_element(count, 1'b1, 1, 1'b0, 0, 1'b0);
    end

    // A read may differ from the golden array only in the victim cell.
    task automatic check_read(input int word);
        logic [15:0] allowed;
        allowed = 16'h0000;
        if (fault.kind != FAULT_FREE && word == fault.victim)
            allowed[fault.victim_bit] = 1'b1;
        if (!written[word] || $isunknown(Q) || ((Q ^ golden[word]) & ~allowed) != 16'h0000)
            golden_errors++;
    endtask

    // =======================================================================
    // Monitor of the macro ports
    // =======================================================================
    always @(posedge clk) begin
        bit          access, write;
        int          word;
        logic [15:0] data, mask;
        access = active && CE === 1'b1;
        write  = WE === 1'b1;
        word   = int'(A);
        data   = D;
        mask   = M;

        if (access) begin
            if (accesses >= OPERATIONS || write != expected_write[accesses]
                || word != expected_address[accesses]
                || (write && (data != {16{expected_data[accesses]}} || mask != 16'hFFFF)))
                sequence_errors++;
            accesses++;
        end

        #15;
        if (access && !write)
            check_read(word);
        if (access && write) begin
            golden[word]  = (golden[word] & ~mask) | (data & mask);
            written[word] = 1'b1;
        end
        if (active)
            apply_fault();
    end

    // =======================================================================
    // One run
    // =======================================================================
    int    failures = 0;
    int    problems;
    string verdict;

    function automatic void problem(input string what);
        problems++;
        verdict = {verdict, verdict == "" ? " " : ", ", what};
    endfunction

    task automatic run_case(input fault_t selected);
        int cycles;

        rst_n = 1'b0;
        start = 1'b0;
        active = 1'b0;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;

        fault = selected;
        accesses = 0;
        sequence_errors = 0;
        golden_errors = 0;
        for (int word = 0; word < WORDS; word++) begin
            written[word] = 1'b0;
            settled[word] = dut.cells[word];
        end
        active = 1'b1;

        @(posedge clk);
        start = 1'b1;
        @(posedge clk);
        start = 1'b0;
        cycles = 1;
        while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        @(posedge clk);
        #20;
        active = 1'b0;

        problems = 0;
        verdict = "";
        if (done !== 1'b1)
            problem("time-out");
        if (fault.kind == FAULT_FREE) begin
            if (pass !== 1'b1 || fail !== 1'b0)
                problem("false fail");
        end else begin
            if (pass !== 1'b0)
                problem("false pass");
            if (fail !== 1'b1)
                problem("missed detection");
            else if (int'(fail_addr) != fault.victim)
                problem($sformatf("wrong address %0d", fail_addr));
        end
        if (golden_errors > 0)
            problem($sformatf("%0d golden mismatches", golden_errors));
        if (sequence_errors > 0 || accesses != OPERATIONS)
            problem($sformatf("%0d of %0d accesses with %0d off the March",
                              accesses, OPERATIONS, sequence_errors));

        failures += problems;
        $display("case %-24s %0d cycles, done %b, pass %b, fail %b, fail_addr %0d:%s",
                 fault.name, cycles, done, pass, fail, fail_addr, problems == 0 ? " ok" : verdict);
    endtask

    initial begin
        string selected;
        bit    found;

        if (!$value$plusargs("fault=%s", selected))
            selected = "all";
        found = 1'b0;
        foreach (faults[index])
            if (selected == "all" || selected == faults[index].name) begin
                run_case(faults[index]);
                found = 1'b1;
            end
        if (!found)
            $fatal(1, "no fault case is named %s", selected);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
