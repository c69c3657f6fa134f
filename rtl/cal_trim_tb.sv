// Calibration trim top

`timescale 1ns / 1fs

module cal_trim_tb;

    localparam real REF_HALF_NS = 15.625;

    // A calibration takes about 1340 reference cycles
    localparam integer DONE_LIMIT = 2000;

    logic ref_clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    wire div;
    wire [2:0] code;
    wire done;
    wire error;
    wire prescaler_en;

    vco_cal dut (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .start(start),
        .en(1'b1),
        .div(div),
        .code(code),
        .done(done),
        .error(error),
        .prescaler_en(prescaler_en)
    );

    cal_oscillator oscillator (
        .code(code),
        .mode(2'd0),
        .en(1'b1),
        .run(prescaler_en),
        .div(div)
    );

    always #(REF_HALF_NS) ref_clk = ~ref_clk;

    initial begin : run
        integer cycles;
        #1;
        if (!oscillator.loaded)
            $fatal(1, "cal_trim_tb: give the frequency file with +freqs=PATH");

        // Release reset and pulse start
        repeat (4) @(posedge ref_clk);
        #5;
        rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        #2;
        start = 1'b1;
        @(posedge ref_clk);
        #2;
        start = 1'b0;

        // Wait for done
        cycles = 0;
        while (done !== 1'b1 && cycles < DONE_LIMIT) begin
            @(posedge ref_clk);
            cycles = cycles + 1;
        end
        #2;
        $display("cal_trim_tb: %0d reference cycles after start", cycles);
        $display("code = %0d", code);
        $display("error = %b", error);
        $display("done = %b", done);
        $finish;
    end

    // Trace the sequence when +trace=PATH is given
    integer trace = 0;

    initial begin : open_trace
        string path;
        if ($value$plusargs("trace=%s", path)) begin
            trace = $fopen(path, "w");
            if (trace == 0)
                $fatal(1, "cal_trim_tb: cannot write the trace %s", path);
            $fdisplay(trace, "# time_ns event value, count lines give the code and its count");
            $fdisplay(trace, "%.3f code %0d", $realtime, code);
            $fdisplay(trace, "%.3f done %b", $realtime, done);
            $fdisplay(trace, "%.3f error %b", $realtime, error);
            $fdisplay(trace, "%.3f window %b", $realtime, dut.window);
        end
    end

    always @(code)
        if (trace != 0)
            $fdisplay(trace, "%.3f code %0d", $realtime, code);

    always @(done)
        if (trace != 0)
            $fdisplay(trace, "%.3f done %b", $realtime, done);

    always @(error)
        if (trace != 0)
            $fdisplay(trace, "%.3f error %b", $realtime, error);

    always @(dut.window)
        if (trace != 0)
            $fdisplay(trace, "%.3f window %b", $realtime, dut.window);

    // Log the count that the evaluate step compares
    always @(posedge ref_clk)
        if (trace != 0 && dut.state == dut.EVALUATE)
            $fdisplay(trace, "%.3f count %0d %0d", $realtime, code, dut.measured);

    final
        if (trace != 0)
            $fclose(trace);

endmodule
