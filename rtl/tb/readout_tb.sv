`timescale 1ps/1ps

// Self-checking testbench of readout against a reference model
module readout_tb;

    localparam int PERIOD  = 12500;
    localparam int QUARTER = PERIOD / 4;
    localparam int CYCLES  = 64;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [15:0] par = 16'd0;
    logic        wrap = 1'b0;
    logic [15:0] rd;
    logic        bus_rst;
    logic [3:0]  addr;
    logic        sample;
    logic [3:0]  stop_cell;
    logic        valid;
    logic        busy;

    readout dut (.*);

    // Icarus 13 gives $isunknown of a concatenation as 1 for known values, so
    // the reduction XOR, which is X when any bit is X or Z, is used instead.
    wire [27:0] outputs = {rd, bus_rst, addr, sample, stop_cell, valid, busy};

    int  passed = 0;
    int  failed = 0;
    int  unknown = 0;
    bit  running = 1'b0;
    bit  watching = 1'b0;

    function automatic void check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endfunction

    // reference model
    // The last cell written is the count of cells whose parity equals cell 0's, less one.
    // The word is valid after a full pass when exactly cells 0 to that cell match cell 0.
    task automatic decode(input logic [15:0] word, input logic full,
                          output int stop, output bit ok);
        int equal;
        equal = 0;
        for (int i = 0; i < 16; i++)
            if (word[i] == word[0])
                equal++;
        stop = equal - 1;
        ok = full;
        for (int i = 0; i < 16; i++)
            if ((word[i] == word[0]) != (i <= stop))
                ok = 1'b0;
    endtask

    // clock
    always begin
        if (running) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end else begin
            #(QUARTER);
        end
    end

    // edge bookkeeping
    time rise_time = 0;
    time fall_time = 0;
    time rd_rise_time = 0;

    always @(posedge clk) rise_time = $time;
    always @(negedge clk) fall_time = $time;

    // No output may be X or Z once the first reset has been applied.
    always @(outputs or clk)
        if (watching && ^outputs === 1'bx) begin
            unknown++;
            check(1'b0, $sformatf("unknown output rd=%b bus_rst=%b addr=%b sample=%b stop_cell=%b valid=%b busy=%b",
                                  rd, bus_rst, addr, sample, stop_cell, valid, busy));
        end

    // edge rules, checked on every change while reset is released
    always @(rd) begin
        if (rst_n) begin
            check(rise_time == $time, "rd changed away from a rising clk edge");
            check($countones(rd) <= 1, "more than one read switch closed");
        end
        if (rd != 16'd0)
            rd_rise_time = $time;
    end

    always @(bus_rst)
        if (rst_n)
            check(fall_time == $time, "bus_rst changed away from a falling clk edge");

    always @(sample)
        if (rst_n) begin
            check(rise_time == $time, "sample changed away from a rising clk edge");
            if (sample)
                check(rd != 16'd0 && $time - rd_rise_time == PERIOD,
                      "sample did not rise one cycle after rd");
            else
                check(rd == 16'd0, "sample fell while rd stayed closed");
        end

    always @(rd or bus_rst)
        check(!(bus_rst && rd != 16'd0), "bus_rst and rd overlap");

    always @(negedge clk)
        if (sample)
            check($time - rd_rise_time == PERIOD + PERIOD / 2,
                  "ADC edge not 18.75 ns after rd rose");

    // Outputs between edges for cycle k of a pass, cell k/4 and cycle k%4.
    task automatic expect_cycle(input int k, input bit after_fall, input int stop, input bit ok);
        int index;
        int step;
        logic [15:0] rd_expected;
        logic        bus_expected;
        index = k / 4;
        step = k % 4;
        rd_expected = (step >= 2) ? (16'd1 << index) : 16'd0;
        // before the first fall, bus_rst still holds its idle level
        bus_expected = after_fall ? (step == 0) : (k == 0 || step == 1);
        check(busy === 1'b1, $sformatf("busy low in cycle %0d", k));
        check(addr === 4'(index), $sformatf("addr %0d in cycle %0d", addr, k));
        check(rd === rd_expected, $sformatf("rd %h in cycle %0d", rd, k));
        check(sample === (step == 3), $sformatf("sample %b in cycle %0d", sample, k));
        check(bus_rst === bus_expected, $sformatf("bus_rst %b in cycle %0d", bus_rst, k));
        check(stop_cell === 4'(stop), $sformatf("stop_cell %0d, expected %0d", stop_cell, stop));
        check(valid === ok, $sformatf("valid %b, expected %b", valid, ok));
    endtask

    task automatic expect_idle(input int stop, input bit ok);
        check(busy === 1'b0, "busy after the pass");
        check(rd === 16'd0 && bus_rst === 1'b0 && sample === 1'b0 && addr === 4'd0,
              "controls not idle after the pass");
        check(stop_cell === 4'(stop) && valid === ok, "decoded word lost after the pass");
        @(negedge clk);
        #(QUARTER) check(bus_rst === 1'b1 && rd === 16'd0, "bus not held in reset while idle");
    endtask

    // One full pass of word with wrap flag full. With garble set, par changes and
    // start pulses again during the pass, which must change nothing.
    task automatic read_pass(input logic [15:0] word, input logic full, input bit garble);
        int stop;
        bit ok;
        decode(word, full, stop, ok);
        @(negedge clk);
        par = word;
        wrap = full;
        start = 1'b1;
        @(posedge clk);
        for (int k = 0; k < CYCLES; k++) begin
            #(QUARTER);
            if (k == 0 || (garble && k == 21)) begin
                start = 1'b0;
                par = ~word ^ 16'h0f0f;
                wrap = ~full;
            end
            if (garble && k == 20)
                start = 1'b1;
            expect_cycle(k, 1'b0, stop, ok);
            @(negedge clk);
            #(QUARTER);
            expect_cycle(k, 1'b1, stop, ok);
            @(posedge clk);
        end
        #(QUARTER);
        expect_idle(stop, ok);
    endtask

    // every output low in reset; once released, bus_rst high from the first fall
    task automatic expect_reset(input string when, input logic idle_bus);
        check(^outputs !== 1'bx, $sformatf("unknown output %s", when));
        check(outputs === {16'd0, idle_bus, 11'd0},
              $sformatf("output not idle %s", when));
    endtask

    logic [15:0] word;

    initial begin
        // reset with the clock still
        #1000 rst_n = 1'b0;
        #1 watching = 1'b1;
        #1000 expect_reset("after reset with the clock still", 1'b0);

        // start while held in reset is ignored
        start = 1'b1;
        par = 16'h00ff;
        wrap = 1'b1;
        running = 1'b1;
        repeat (3) @(posedge clk);
        #(QUARTER) expect_reset("while held in reset", 1'b0);
        start = 1'b0;
        @(negedge clk);
        #(QUARTER) rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #(QUARTER) expect_reset("after release without start", 1'b1);

        // every stop cell after a full pass, both parity polarities
        for (int j = 0; j < 16; j++) begin
            word = (j == 15) ? 16'hffff : 16'((32'd1 << (j + 1)) - 1);
            read_pass(word, 1'b1, 1'b0);
            read_pass(~word, 1'b1, 1'b0);
        end

        // every first-pass word: no cell written, or cells 0 to j written once
        read_pass(16'h0000, 1'b0, 1'b0);
        for (int j = 0; j < 16; j++) begin
            word = (j == 15) ? 16'hffff : 16'((32'd1 << (j + 1)) - 1);
            read_pass(word, 1'b0, 1'b0);
        end

        // words that are no thermometer code
        read_pass(16'h00f0, 1'b1, 1'b0);
        read_pass(16'h5555, 1'b1, 1'b0);
        read_pass(16'h8000, 1'b1, 1'b0);
        read_pass(16'hfeff, 1'b1, 1'b0);
        read_pass(16'h7ffe, 1'b1, 1'b0);

        // inputs that change during a pass
        read_pass(16'h003f, 1'b1, 1'b1);

        // reset in the middle of a read, then a clean pass
        @(negedge clk);
        par = 16'h0fff;
        wrap = 1'b1;
        start = 1'b1;
        @(posedge clk);
        #(QUARTER) start = 1'b0;
        repeat (30) @(posedge clk);
        #2000 check(rd != 16'd0, "no read switch closed before the reset");
        rst_n = 1'b0;
        #1 expect_reset("right after a reset during a read", 1'b0);
        repeat (2) @(posedge clk);
        #(QUARTER) expect_reset("while held in reset during a pass", 1'b0);
        @(negedge clk);
        #(QUARTER) rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #(QUARTER) expect_reset("after release during a pass", 1'b1);
        read_pass(16'h001f, 1'b1, 1'b0);

        repeat (4) @(posedge clk);
        $display("%0d unknown outputs", unknown);
        if (failed != 0)
            $fatal(1, "readout checks failed");
        $finish;
    end

    final $display("%0d passed, %0d failed", passed, failed);

endmodule
