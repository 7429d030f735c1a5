// Test controller of loris-monitor.
//
// After RST_N rises with TEST high, the controller lets the loop settle for 32 clocks, counts the
// ones of BS over the next 128 clocks (LONG low) or 1024 clocks (LONG high), and then shifts the
// 11-bit count out on SDO, MSB first, with SDO_VALID high for exactly those 11 clocks. LONG is
// sampled once, on the last settle clock, and TEST low at any rising edge sends the controller
// back to the start, where it waits with both outputs low until TEST is high again. After the shift
// it stays idle with both outputs low until RST_N or TEST starts a new sequence.

`timescale 1ns / 1ps

module loris_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic long_window,
    input  logic bs,
    output logic sdo,
    output logic sdo_valid
);

    localparam int SETTLE_CLOCKS = 32;
    localparam int SHORT_CLOCKS = 128;
    localparam int LONG_CLOCKS = 1024;
    localparam int COUNT_BITS = 11;

    typedef enum logic [1:0] {
        SETTLE,
        COUNT,
        SHIFT,
        DONE
    } state_t;

    state_t state;
    logic [9:0] timer;
    logic long_latched;
    logic [COUNT_BITS-1:0] ones;

    logic window_last;
    assign window_last = long_latched ? (timer == 10'(LONG_CLOCKS - 1))
                                      : (timer == 10'(SHORT_CLOCKS - 1));

    // The count register doubles as the shift register, so SDO is its MSB. It is zero everywhere
    // but in the shift, because the count never reaches bit 10 before the last window clock and
    // eleven shifts leave it empty.
    assign sdo = ones[COUNT_BITS-1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SETTLE;
            timer <= '0;
            long_latched <= 1'b0;
            ones <= '0;
            sdo_valid <= 1'b0;
        end else if (!test) begin
            state <= SETTLE;
            timer <= '0;
            ones <= '0;
            sdo_valid <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    if (timer == 10'(SETTLE_CLOCKS - 1)) begin
                        state <= COUNT;
                        timer <= '0;
                        long_latched <= long_window;
                    end else begin
                        timer <= timer + 10'd1;
                    end
                end

                COUNT: begin
                    ones <= ones + COUNT_BITS'(bs);
                    if (window_last) begin
                        state <= SHIFT;
                        timer <= '0;
                        sdo_valid <= 1'b1;
                    end else begin
                        timer <= timer + 10'd1;
                    end
                end

                SHIFT: begin
                    ones <= ones << 1;
                    if (timer == 10'(COUNT_BITS - 1)) begin
                        state <= DONE;
                        sdo_valid <= 1'b0;
                    end else begin
                        timer <= timer + 10'd1;
                    end
                end

                default: begin
                    state <= DONE;
                    sdo_valid <= 1'b0;
                end
            endcase
        end
    end

endmodule
