// -----------------------------------------------------------------------------
// tb_vco_counter.sv  self-checking testbench of the VCO counter
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_vco_counter;

    localparam realtime REF_PERIOD  = 100.0;
    localparam realtime WINDOW_NS   = 150 * REF_PERIOD;
    localparam realtime DONE_WAIT   = 20000.0;

    logic       rst_n;
    logic       ref_clk;
    logic       vco_clk;
    logic       start;
    logic [9:0] count;
    logic       done;

    realtime vco_half;
    int      failures;

    vco_counter dut (
        .RST_N  (rst_n),
        .REF_CLK(ref_clk),
        .VCO_CLK(vco_clk),
        .START  (start),
        .COUNT  (count),
        .DONE   (done)
    );

    // -------------------------------------------------------------------------
    // Clocks
    // -------------------------------------------------------------------------
    initial begin
        ref_clk = 1'b0;
        forever #(REF_PERIOD / 2) ref_clk = ~ref_clk;
    end

    initial begin
        vco_clk  = 1'b0;
        vco_half = 25.0;
        #7.3;
        forever #(vco_half) vco_clk = ~vco_clk;
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    // Half periods are rounded to the 1 ps precision, so the expected count
    // is taken from the rounded value.
    function automatic real expected_count(input realtime half);
        realtime rounded;
        rounded = $rtoi(half * 1000.0 + 0.5) / 1000.0;
        return WINDOW_NS / (2.0 * rounded);
    endfunction

    task automatic wait_done(output bit seen);
        seen = 1'b0;
        fork
            begin
                @(posedge done);
                seen = 1'b1;
            end
            #(DONE_WAIT);
        join_any
        disable fork;
    endtask

    task automatic measure(input real vco_mhz, input realtime start_delay);
        bit   seen;
        real  expected;
        logic [9:0] held;

        vco_half = 500.0 / vco_mhz;
        #(start_delay);

        start = 1'b1;
        repeat (4) @(posedge ref_clk);
        if (done !== 1'b0) begin
            $display("ERROR %0.3f MHz: DONE still high after START", vco_mhz);
            failures++;
        end
        start = 1'b0;

        wait_done(seen);
        if (!seen) begin
            $display("ERROR %0.3f MHz: no DONE within %0.0f ns", vco_mhz, DONE_WAIT);
            failures++;
            return;
        end

        expected = expected_count(vco_half);
        if (expected > 1023.0)
            expected = 1023.0;
        if (count > expected + 1.0 || count < expected - 1.0) begin
            $display("ERROR %0.3f MHz: COUNT %0d, expected %0.2f", vco_mhz, count, expected);
            failures++;
        end else begin
            $display("%0.3f MHz: COUNT %0d, expected %0.2f", vco_mhz, count, expected);
        end

        held = count;
        #(2000.0);
        if (count !== held || done !== 1'b1) begin
            $display("ERROR %0.3f MHz: COUNT or DONE moved after DONE", vco_mhz);
            failures++;
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        failures = 0;
        rst_n    = 1'b0;
        start    = 1'b0;
        #333;
        rst_n = 1'b1;

        if (count !== 10'd0 || done !== 1'b0) begin
            $display("ERROR: outputs not cleared by reset");
            failures++;
        end

        measure(16.0,     513.7);
        measure(25.0,     221.1);
        measure(20.0,     100.0);
        measure(20.3127,  377.7);
        measure(13.7913,  51.3);
        measure(22.0,     0.0);

        // START held high during a count starts nothing new
        vco_half = 500.0 / 18.0;
        start = 1'b1;
        @(posedge done);
        #(3000.0);
        if (done !== 1'b1) begin
            $display("ERROR: held START restarted the count");
            failures++;
        end
        start = 1'b0;
        #(1000.0);

        // saturation instead of wrap
        measure(80.0, 250.0);

        // restart after the saturated count
        measure(19.5, 12.5);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(1.0e6);
        $display("ERROR: testbench timed out");
        $fatal(1);
    end

endmodule
