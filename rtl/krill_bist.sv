// ---------------------------------------------------------------------------
// krill_bist.sv  March C- self-test controller for krill_macro
// ---------------------------------------------------------------------------

module krill_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        CE,
    output logic        WE,
    output logic [3:0]  A,
    output logic [15:0] D,
    output logic [15:0] M,
    input  logic [15:0] Q,
    output logic        done,
    output logic        pass,
    output logic        fail,
    output logic [3:0]  fail_addr
);

    // Every flop is clocked on the falling edge of clk, so the macro inputs
    // move half a period away from the rising edge that captures them, far
    // outside its 1.5 ns setup and 0.5 ns hold. Q of a read is compared at the
    // falling edge that follows its rising edge, 20 ns after Q is valid and
    // before the next read can move it, which keeps the whole controller on
    // one edge.

    typedef enum logic [1:0] {IDLE, RUN, DRAIN} state_t;

    // Keeping the binary code with IDLE at zero makes every flop a falling-edge
    // flop with reset. A one-hot code needs a set flop, which the library has
    // only for the rising edge, so it would put an inverter in the clock.
    (* fsm_encoding = "none" *)
    state_t      state;
    logic [2:0]  element;
    logic        phase;
    logic [3:0]  address;
    logic        write_data;
    logic        checking;
    logic        expected;
    logic [3:0]  check_address;

    logic        two_ops;
    logic        descending;
    logic        op_write;
    logic        op_data;
    logic        last_op;
    logic        last_address;
    logic        miscompare;

    // =======================================================================
    // March C- elements
    // =======================================================================
    // op_data is the value written by a write and expected by a read.
    always_comb begin
        two_ops    = 1'b1;
        descending = 1'b0;
        op_write   = phase;
        op_data    = phase;
        case (element)
            3'd0: begin                          // up (w0)
                two_ops  = 1'b0;
                op_write = 1'b1;
                op_data  = 1'b0;
            end
            3'd1: ;                              // up (r0, w1)
            3'd2: op_data = ~phase;              // up (r1, w0)
            3'd3: descending = 1'b1;             // down (r0, w1)
            3'd4: begin                          // down (r1, w0)
                descending = 1'b1;
                op_data    = ~phase;
            end
            default: begin                       // down (r0)
                two_ops    = 1'b0;
                descending = 1'b1;
                op_write   = 1'b0;
                op_data    = 1'b0;
            end
        endcase
    end

    assign last_op      = !two_ops || phase;
    assign last_address = address == (descending ? 4'd0 : 4'd15);
    assign miscompare   = checking && (Q != {16{expected}});

    assign D = {16{write_data}};
    assign M = 16'hFFFF;

    // =======================================================================
    // Sequencer and result
    // =======================================================================
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            element       <= 3'd0;
            phase         <= 1'b0;
            address       <= 4'd0;
            write_data    <= 1'b0;
            checking      <= 1'b0;
            expected      <= 1'b0;
            check_address <= 4'd0;
            CE            <= 1'b0;
            WE            <= 1'b0;
            A             <= 4'd0;
            done          <= 1'b0;
            pass          <= 1'b0;
            fail          <= 1'b0;
            fail_addr     <= 4'd0;
        end else begin
            CE       <= 1'b0;
            WE       <= 1'b0;
            checking <= 1'b0;

            if (miscompare && !fail) begin
                fail      <= 1'b1;
                fail_addr <= check_address;
            end

            case (state)
                IDLE: if (start) begin
                    state     <= RUN;
                    element   <= 3'd0;
                    phase     <= 1'b0;
                    address   <= 4'd0;
                    done      <= 1'b0;
                    pass      <= 1'b0;
                    fail      <= 1'b0;
                    fail_addr <= 4'd0;
                end

                RUN: begin
                    CE            <= 1'b1;
                    WE            <= op_write;
                    A             <= address;
                    write_data    <= op_data;
                    checking      <= !op_write;
                    expected      <= op_data;
                    check_address <= address;

                    if (!last_op)
                        phase <= 1'b1;
                    else begin
                        phase <= 1'b0;
                        if (!last_address)
                            address <= descending ? address - 4'd1 : address + 4'd1;
                        else if (element == 3'd5)
                            state <= DRAIN;
                        else begin
                            element <= element + 3'd1;
                            address <= (element >= 3'd2) ? 4'd15 : 4'd0;
                        end
                    end
                end

                default: begin                   // compare of the last read
                    state <= IDLE;
                    done  <= 1'b1;
                    pass  <= !(fail || miscompare);
                end
            endcase
        end
    end

endmodule
