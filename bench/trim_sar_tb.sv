// Self-checking testbench of trim_sar on a behavioural divider and comparator with the rail forced.
`timescale 1ns / 1ps

module trim_sar_tb;

    localparam real PERIOD_NS = 1000.0;      // tester's 1 MHz clock
    localparam real RAIL_V = 0.95;           // forced rail at test
    localparam real STEP = 0.01;             // threshold change a code
    localparam real MARGIN_V = 0.5e-3;       // threshold offset from the rail in the boundary cases
    localparam real COMPARATOR_NS = 7300.0;  // divider and comparator settling after trim or the rail moves
    localparam int START_EDGES = 3;          // two synchroniser flops and the edge detector
    localparam int BIT_CYCLES = 33;          // 32 clocks of settling, then the decision
    localparam int DONE_EDGE = START_EDGES + 4 * BIT_CYCLES;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       above = 1'b0;
    logic [3:0] fuse = 4'b0000;
    logic [3:0] trim;
    logic       hold;
    logic [3:0] code;
    logic       done;

    real base_v = 0.95;                      // rising threshold at code 8
    real rail_v = 0.95;
    logic decision;

    int checks = 0;
    int failures = 0;

    trim_sar dut (
        .clk(clk), .rst_n(rst_n), .start(start), .above(above), .fuse(fuse),
        .trim(trim), .hold(hold), .code(code), .done(done)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // DIVIDER AND COMPARATOR
    // The threshold rises 1% a code from code 8. pgood follows the comparison after the settling time,
    // and keeps its old level until then.
    function automatic real threshold(input logic [3:0] setting, input real base);
        return base * (1.0 + STEP * (int'(setting) - 8));
    endfunction

    always @(rail_v or trim or base_v) decision = rail_v > threshold(trim, base_v);
    always @(decision) above <= #(COMPARATOR_NS) decision;

    // REFERENCE SEARCH
    // The bit under trial stays when the comparator, as the synchroniser sees it two clocks before the
    // decision, finds the rail above the threshold. The rail steps from early_v to RAIL_V at the falling
    // clock edge after rail_edge.
    function automatic logic [3:0] trial_of(input int index, input real base, input real early_v, input int rail_edge);
        logic [3:0] trial;
        real rail;
        int sample_edge;
        trial = 4'b0000;
        for (int position = 0; position < 4; position++) begin
            trial[3 - position] = 1'b1;
            if (position == index) return trial;
            sample_edge = 1 + BIT_CYCLES * (position + 1);
            rail = (rail_edge + 0.5 + COMPARATOR_NS / PERIOD_NS <= sample_edge) ? RAIL_V : early_v;
            if (!(rail > threshold(trial, base))) trial[3 - position] = 1'b0;
        end
        return trial;
    endfunction

    // CHECKS
    task automatic check(input string name, input logic [3:0] want_trim, input logic want_hold,
                         input logic [3:0] want_code, input logic want_done);
        checks++;
        if (trim !== want_trim || hold !== want_hold || code !== want_code || done !== want_done) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %s at %0t: trim %b hold %b code %b done %b, expected %b %b %b %b", name, $time,
                         trim, hold, code, done, want_trim, want_hold, want_code, want_done);
        end
    endtask

    task automatic expect_answer(input string name, input logic [3:0] got, input logic [3:0] want);
        checks++;
        if (got !== want) begin
            failures++;
            $display("FAIL %s: the reference search ends on %b, the case was built for %b", name, got, want);
        end
    endtask

    // Reset, release, and a full search. start stays high for start_cycles and is pulsed again after
    // restart_edge when that is positive; a start after done must change nothing.
    task automatic search(input string name, input real base, input logic [3:0] fuse_code,
                          input real early_v = RAIL_V, input int rail_edge = 0,
                          input int start_cycles = 2, input int restart_edge = 0, input int abort_edge = 0);
        logic [3:0] trials [5];
        logic [3:0] want;
        for (int index = 0; index < 5; index++) trials[index] = trial_of(index, base, early_v, rail_edge);

        // RESET
        @(negedge clk);
        rst_n = 1'b0;
        fuse = fuse_code;
        base_v = base;
        rail_v = early_v;
        #1 check({name, " reset"}, fuse_code, 1'b0, 4'b0000, 1'b0);
        repeat (12) begin
            @(negedge clk);
            check({name, " reset"}, fuse_code, 1'b0, 4'b0000, 1'b0);
        end
        rst_n = 1'b1;
        repeat (3) begin
            @(negedge clk);
            check({name, " idle"}, fuse_code, 1'b0, 4'b0000, 1'b0);
        end

        // SEARCH
        start = 1'b1;
        for (int edge_count = 1; edge_count <= DONE_EDGE + 12; edge_count++) begin
            @(posedge clk);
            @(negedge clk);
            if (edge_count < START_EDGES)
                check({name, " start"}, fuse_code, 1'b0, 4'b0000, 1'b0);
            else if (edge_count < DONE_EDGE) begin
                want = trials[(edge_count - START_EDGES) / BIT_CYCLES];
                check({name, " search"}, want, 1'b1, want, 1'b0);
            end else
                check({name, " done"}, trials[4], 1'b1, trials[4], 1'b1);
            start = edge_count < start_cycles
                    || (restart_edge > 0 && edge_count >= restart_edge && edge_count < restart_edge + 2)
                    || (edge_count >= DONE_EDGE + 4 && edge_count < DONE_EDGE + 6);
            if (edge_count == rail_edge) rail_v = RAIL_V;
            if (edge_count == abort_edge) begin
                // rst_n must take trim back to the fuses and drop hold without a clock edge
                rst_n = 1'b0;
                #1 check({name, " abort"}, fuse_code, 1'b0, 4'b0000, 1'b0);
                start = 1'b0;
                rail_v = RAIL_V;
                return;
            end
        end
        start = 1'b0;
    endtask

    // CASES
    initial begin
        for (int answer = 0; answer < 16; answer++) begin
            // threshold of the answer just below the rail, the next code's above it
            real base;
            base = (RAIL_V - MARGIN_V) / (1.0 + STEP * (answer - 8));
            expect_answer($sformatf("below %0d", answer), trial_of(4, base, RAIL_V, 0), 4'(answer));
            search($sformatf("below %0d", answer), base, ~4'(answer));
        end
        for (int code_above = 0; code_above < 16; code_above++) begin
            // threshold of this code just above the rail, so the search ends one code lower
            real base;
            base = (RAIL_V + MARGIN_V) / (1.0 + STEP * (code_above - 8));
            expect_answer($sformatf("above %0d", code_above), trial_of(4, base, RAIL_V, 0),
                          code_above == 0 ? 4'd0 : 4'(code_above - 1));
            search($sformatf("above %0d", code_above), base, 4'(code_above));
        end

        begin
            real base;
            base = (RAIL_V - MARGIN_V) / (1.0 + STEP * 2);
            // start again during the search, and start held high through it
            search("restart", base, 4'b0110, RAIL_V, 0, 2, 40);
            search("restart late", base, 4'b0110, RAIL_V, 0, 2, 120);
            search("start held", base, 4'b0110, RAIL_V, 0, DONE_EDGE + 20);

            // rail still low at the start; late enough to miss the first decision in the second case
            expect_answer("rail late", trial_of(4, base, 0.90, 18), 4'd10);
            search("rail late", base, 4'b1111, 0.90, 18);
            expect_answer("rail later", trial_of(4, base, 0.90, 50), 4'd7);
            search("rail later", base, 4'b1111, 0.90, 50);

            // reset in the middle of a search, then a clean search
            search("abort", base, 4'b0011, RAIL_V, 0, 2, 0, 70);
            search("after abort", base, 4'b0011);
        end

        if (checks == 0) failures++;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
