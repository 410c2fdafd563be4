// -----------------------------------------------------------------------------
// vco_counter.sv  test-mode counter of VCO cycles
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module vco_counter (
    input  logic       RST_N,
    input  logic       REF_CLK,
    input  logic       VCO_CLK,
    input  logic       START,
    output logic [9:0] COUNT,
    output logic       DONE
);

    localparam int unsigned WINDOW_CYCLES = 150;

    // -------------------------------------------------------------------------
    // Reference domain
    // -------------------------------------------------------------------------
    logic       start_meta, start_sync, start_last;
    logic       busy, window, echo_seen;
    logic [7:0] window_cycles;
    logic       echo_meta, echo_sync;
    logic       count_enable_meta, count_enable, count_enable_last;

    wire start_rise = start_sync & ~start_last;

    always_ff @(posedge REF_CLK or negedge RST_N) begin
        if (!RST_N) begin
            start_meta    <= 1'b0;
            start_sync    <= 1'b0;
            start_last    <= 1'b0;
            echo_meta     <= 1'b0;
            echo_sync     <= 1'b0;
            busy          <= 1'b0;
            window        <= 1'b0;
            echo_seen     <= 1'b0;
            window_cycles <= 8'd0;
            DONE          <= 1'b0;
        end else begin
            start_meta <= START;
            start_sync <= start_meta;
            start_last <= start_sync;
            echo_meta  <= count_enable_last;
            echo_sync  <= echo_meta;

            if (start_rise && !busy) begin
                busy          <= 1'b1;
                window        <= 1'b1;
                echo_seen     <= 1'b0;
                window_cycles <= 8'd0;
                DONE          <= 1'b0;
            end else if (busy) begin
                if (window) begin
                    window_cycles <= window_cycles + 8'd1;
                    if (window_cycles == WINDOW_CYCLES - 1)
                        window <= 1'b0;
                end

                if (echo_sync)
                    echo_seen <= 1'b1;

                // DONE waits for the enable to come back low, so the count
                // has stopped; a dead VCO never echoes and gives no DONE.
                if (!window && echo_seen && !echo_sync) begin
                    busy <= 1'b0;
                    DONE <= 1'b1;
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // VCO domain
    // -------------------------------------------------------------------------
    always_ff @(posedge VCO_CLK or negedge RST_N) begin
        if (!RST_N) begin
            count_enable_meta <= 1'b0;
            count_enable      <= 1'b0;
            count_enable_last <= 1'b0;
            COUNT             <= 10'd0;
        end else begin
            count_enable_meta <= window;
            count_enable      <= count_enable_meta;
            count_enable_last <= count_enable;

            if (count_enable) begin
                if (!count_enable_last)
                    COUNT <= 10'd1;
                else if (COUNT != 10'h3ff)
                    COUNT <= COUNT + 10'd1;
            end
        end
    end

endmodule
