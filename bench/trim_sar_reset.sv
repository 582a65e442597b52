// Reset test of trim_sar in Icarus: every flop unknown, the clock stopped, rst_n low from power-up.
`timescale 1ns / 1ps

module trim_sar_reset;

    localparam logic [3:0] FUSE = 4'b1010;
    localparam real SAMPLE_NS = 50.0;
    localparam real RELEASE_NS = 20000.0;
    localparam real CLOCK_NS = 40000.0;
    localparam real END_NS = 100000.0;

    logic       clk = 1'b0;
    logic       start = 1'b0;
    logic       above = 1'b0;
    logic [3:0] fuse = FUSE;

    // HELD
    // rst_n is low by its declaration, so no edge reaches the flops and they stay unknown for the whole
    // run, and its clock never moves. Only the output gating can keep trim, hold, code and done known here.
    logic       held_clk = 1'b0;
    logic       held_rst_n = 1'b0;
    logic [3:0] held_trim, held_code;
    logic       held_hold, held_done;

    trim_sar held (
        .clk(held_clk), .rst_n(held_rst_n), .start(start), .above(above), .fuse(fuse),
        .trim(held_trim), .hold(held_hold), .code(held_code), .done(held_done)
    );

    // RELEASED
    // rst_n leaves x for 0 at 1 ns, as the pin does once its pull-down takes hold, and rises with the
    // clock still stopped.
    logic       rst_n = 1'bx;
    logic [3:0] trim, code;
    logic       hold, done;

    trim_sar released (
        .clk(clk), .rst_n(rst_n), .start(start), .above(above), .fuse(fuse),
        .trim(trim), .hold(hold), .code(code), .done(done)
    );

    int unknown = 0;
    int samples = 0;

    function automatic int unknown_bits(input logic [9:0] outputs);
        int count = 0;
        for (int index = 0; index < 10; index++) if ($isunknown(outputs[index])) count++;
        return count;
    endfunction

    task automatic sample(input string name, input logic [3:0] out_trim, input logic out_hold,
                          input logic [3:0] out_code, input logic out_done);
        int count;
        count = unknown_bits({out_trim, out_hold, out_code, out_done});
        samples++;
        if (count > 0 && unknown < 20)
            $display("UNKNOWN %s at %0t: trim %b hold %b code %b done %b", name, $time,
                     out_trim, out_hold, out_code, out_done);
        unknown += count;
    endtask

    function automatic bit flops_unknown(input int which);
        if (which == 0)
            return $isunknown(held.state) && $isunknown(held.trial) && $isunknown(held.bit_mask)
                   && $isunknown(held.count) && $isunknown(held.above_sync) && $isunknown(held.start_sync)
                   && $isunknown(held.start_seen);
        return $isunknown(released.state) && $isunknown(released.trial) && $isunknown(released.bit_mask)
               && $isunknown(released.count) && $isunknown(released.above_sync)
               && $isunknown(released.start_sync) && $isunknown(released.start_seen);
    endfunction

    // STIMULUS
    initial begin
        #0.5;
        if (!flops_unknown(0) || !flops_unknown(1))
            $fatal(1, "the flops do not start unknown, so the test shows nothing");
        #0.5 rst_n = 1'b0;
        #(RELEASE_NS - 1.0) rst_n = 1'b1;

        // start and above move while the clock is stopped
        #1000 start = 1'b1;
        #1000 above = 1'b1;
        #1000 start = 1'b0;
        above = 1'b0;
    end

    initial begin
        #(CLOCK_NS);
        forever #500 clk = ~clk;
    end

    // SAMPLING
    initial begin
        #2;
        while ($realtime < END_NS) begin
            sample("held", held_trim, held_hold, held_code, held_done);
            sample("released", trim, hold, code, done);
            #(SAMPLE_NS);
        end
        if (!flops_unknown(0))
            $fatal(1, "the held instance's flops left x, so its outputs were not tested against unknown flops");
        if (samples == 0) unknown++;
        $display("samples = %0d", samples);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
