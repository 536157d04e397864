// Sequencer of one sub-channel, on both edges of the 25 MHz sample clock.
`timescale 1ns/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trig,
    input  logic [2:0] k,
    output logic       sel,
    output logic       dump_a,
    output logic       dump_b,
    output logic [7:0] smp,
    output logic [7:0] rd,
    output logic       rdrst,
    output logic       valid,
    output logic       busy
);

    typedef enum logic [1:0] {
        SAMPLE = 2'd0,  // ring filling or armed
        TAIL   = 2'd1,  // windows after the trigger window
        READ   = 2'd2   // eight reads of two periods each
    } state_t;

    // RESET RELEASE
    // rst_n is released through a rising-edge and a falling-edge flop, so no
    // flop sees the release near its own clock edge.
    logic reset_rise, reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_rise <= 1'b0;
        else        reset_rise <= 1'b1;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) reset_n <= 1'b0;
        else        reset_n <= reset_rise;

    // TRIGGER CAPTURE
    // The trigger clocks its own flop, so a 2 ns pulse is never missed. The
    // flop is held clear while the sequencer is not armed.
    logic armed, trigger_seen, trigger_rise, trigger_fall;

    always_ff @(posedge trig or negedge armed)
        if (!armed) trigger_seen <= 1'b0;
        else        trigger_seen <= 1'b1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) trigger_rise <= 1'b0;
        else          trigger_rise <= trigger_seen;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) trigger_fall <= 1'b0;
        else          trigger_fall <= trigger_rise;

    // STATE
    state_t     state, state_next;
    logic [2:0] ring, ring_next;           // cell tracking this period
    logic [2:0] read_cell, read_cell_next; // cell being read
    logic [3:0] count, count_next;         // tail periods started, or read period index
    logic [3:0] filled, filled_next;       // periods sampled since the last read-out
    logic       sampling;                  // this period has a tracking pulse
    logic       second_period, second_period_next;
    logic       armed_next, busy_next;

    assign ring_next = ring + 3'd1;
    assign second_period = count[0];
    assign second_period_next = count_next[0];

    always_comb begin
        state_next     = state;
        read_cell_next = read_cell;
        count_next     = count + 4'd1;
        filled_next    = (filled == 4'd8) ? filled : filled + {3'd0, sampling};
        armed_next     = 1'b0;
        busy_next      = busy;

        case (state)
            SAMPLE:
                if (armed && trigger_fall) begin
                    // The trigger came in the window before last, which
                    // has been sampled already, so k = 0 stops here.
                    if (k == 3'd0) begin
                        state_next = READ;
                        count_next = 4'd0;
                        busy_next  = 1'b1;
                    end else begin
                        state_next = TAIL;
                        count_next = 4'd1;
                    end
                    read_cell_next = ring_next;
                end else begin
                    armed_next = (filled_next == 4'd8);
                    busy_next  = busy && !armed_next;
                end

            TAIL:
                if (count == {1'b0, k}) begin
                    state_next     = READ;
                    count_next     = 4'd0;
                    read_cell_next = ring_next;
                    busy_next      = 1'b1;
                end

            READ: begin
                if (second_period)
                    read_cell_next = read_cell + 3'd1;
                if (count == 4'd15) begin
                    state_next  = SAMPLE;
                    filled_next = 4'd0;
                end
            end

            default: state_next = SAMPLE;
        endcase
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state     <= SAMPLE;
            ring      <= 3'd0;
            read_cell <= 3'd0;
            count     <= 4'd0;
            filled    <= 4'd0;
            sampling  <= 1'b0;
            armed     <= 1'b0;
            busy      <= 1'b0;
        end else begin
            state     <= state_next;
            ring      <= ring_next;
            read_cell <= read_cell_next;
            count     <= count_next;
            filled    <= (state_next == READ) ? 4'd0 : filled_next;
            sampling  <= (state_next != READ);
            armed     <= armed_next;
            busy      <= busy_next;
        end

    // INTEGRATORS
    // The low bit of the ring pointer selects the integrator, so even cells
    // always sample A and odd cells B.
    assign sel = ring[0];

    // HALF-PERIOD OUTPUTS
    // Each half-period output is the XOR of a rising-edge flop and a
    // falling-edge flop. Only one of the two changes at any edge, so the
    // output never glitches.
    logic [8:0] first_rise, first_fall, first_want;    // {rdrst, smp}
    logic [2:0] second_rise, second_fall, second_want; // {dump_a, dump_b, valid}

    assign first_want[8] = state_next == READ && !second_period_next;
    assign first_want[7:0] = (state_next != READ) ? 8'd1 << ring_next : 8'd0;
    assign second_want = {!sel, sel, state == READ && second_period};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            first_rise  <= 9'd0;
            second_rise <= 3'b000;
        end else begin
            first_rise  <= first_fall ^ first_want;
            second_rise <= second_fall;
        end

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            first_fall  <= 9'd0;
            second_fall <= 3'b110;
        end else begin
            first_fall  <= first_rise;
            second_fall <= second_rise ^ second_want;
        end

    assign {rdrst, smp} = first_rise ^ first_fall;
    assign {dump_a, dump_b, valid} = second_rise ^ second_fall;

    // READ STROBES
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            rd <= 8'd0;
        else
            rd <= (state_next == READ && second_period_next) ? 8'd1 << read_cell_next : 8'd0;

endmodule
