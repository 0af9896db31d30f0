`timescale 1ps/1ps

// Read sequencer of the channel. A start pulse seen on a rising clk edge while
// idle captures the stop cell decoded from the parity word and its valid flag,
// then reads cells 0 to 15 in index order, four clk cycles a cell: bus reset,
// idle, and two cycles with the cell's read switch closed, sample marking the second.
// rd changes on rising edges and bus_rst on falling edges, so the two never overlap,
// and bus_rst stays asserted while the sequencer is idle.
module readout (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] par,
    input  logic        wrap,
    output logic [15:0] rd,
    output logic        bus_rst,
    output logic [3:0]  addr,
    output logic        sample,
    output logic [3:0]  stop_cell,
    output logic        valid,
    output logic        busy
);

    // stop cell decode
    logic [15:0] flipped;
    logic [3:0]  last_written;
    logic        thermometer;

    assign flipped      = par ^ {16{par[0]}};
    assign last_written = 4'd15 - 4'($countones(flipped));
    assign thermometer  = (flipped[14:0] & ~flipped[15:1]) == 15'd0;

    // cell and cycle counters
    logic [1:0] phase;
    logic       last;

    assign last = (addr == 4'd15) && (phase == 2'd3);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            addr      <= 4'd0;
            phase     <= 2'd0;
            stop_cell <= 4'd0;
            valid     <= 1'b0;
        end else if (!busy) begin
            if (start) begin
                busy      <= 1'b1;
                stop_cell <= last_written;
                valid     <= wrap && thermometer;
            end
        end else begin
            phase <= phase + 2'd1;
            if (phase == 2'd3)
                addr <= addr + 4'd1;
            if (last)
                busy <= 1'b0;
        end
    end

    // read switch and ADC strobe, launched on rising edges
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rd     <= 16'd0;
            sample <= 1'b0;
        end else begin
            if (busy && phase == 2'd1)
                rd <= 16'd1 << addr;
            else if (phase == 2'd3)
                rd <= 16'd0;
            sample <= busy && phase == 2'd2;
        end
    end

    // Bus reset, launched on falling edges. It is held while idle, so the bus
    // and the read amplifier wait at vref through a hold instead of drifting
    // towards a rail, from where the first cell of a read would settle late.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            bus_rst <= 1'b0;
        else
            bus_rst <= !busy || phase == 2'd0;
    end

endmodule
