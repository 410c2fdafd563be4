// -----------------------------------------------------------------------------
// tb_reset.sv  unknown outputs of the VCO counter after reset
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_reset;

    logic       rst_n;
    logic       ref_clk;
    logic       vco_clk;
    logic       start;
    logic [9:0] count;
    logic       done;

    int  unknown_outputs;
    int  samples;
    bit  armed;

    vco_counter dut (
        .RST_N  (rst_n),
        .REF_CLK(ref_clk),
        .VCO_CLK(vco_clk),
        .START  (start),
        .COUNT  (count),
        .DONE   (done)
    );

    // Clocks and START start unknown too, as on a tester before it drives them.
    initial begin
        ref_clk = 1'bx;
        #20;
        ref_clk = 1'b0;
        forever #50 ref_clk = ~ref_clk;
    end

    initial begin
        vco_clk = 1'bx;
        #13.1;
        vco_clk = 1'b0;
        forever #24.63 vco_clk = ~vco_clk;
    end

    // -------------------------------------------------------------------------
    // Sampling from the first reset edge on
    // -------------------------------------------------------------------------
    initial begin
        unknown_outputs = 0;
        samples         = 0;
        armed           = 1'b0;
        @(negedge rst_n);
        armed = 1'b1;
        #0.001;
        check();
    end

    task automatic check();
        samples++;
        // Test each output on its own: Icarus 13 returns 1 from $isunknown of
        // any concatenation.
        if ($isunknown(count) || $isunknown(done))
            unknown_outputs++;
    endtask

    always @(posedge ref_clk) if (armed) check();
    always @(posedge vco_clk) if (armed) check();
    always @(negedge ref_clk) if (armed) check();
    always @(negedge vco_clk) if (armed) check();

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        rst_n = 1'bx;
        start = 1'bx;
        #5;
        rst_n = 1'b0;
        #137;
        start = 1'b0;
        #200;
        rst_n = 1'b1;

        #417;
        start = 1'b1;
        #1000;
        start = 1'b0;
        wait (done === 1'b1);
        #2000;

        // reset in the middle of a count
        start = 1'b1;
        #5000;
        rst_n = 1'b0;
        #300;
        rst_n = 1'b1;
        start = 1'b0;
        #500;
        start = 1'b1;
        wait (done === 1'b1);
        #1000;

        if (samples < 1000)
            $fatal(1, "too few samples (%0d)", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #1.0e6;
        $fatal(1, "reset test timed out");
    end

endmodule
