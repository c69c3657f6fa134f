// Calibration top for the closed loop in ngspice

// d_cosim needs a timescale, and maps the inputs and then the outputs in
// the order of this port list, buses most significant bit first
`timescale 1ns / 1ps

module cal_cosim #(
    parameter int SETTLE_CYCLES = 32,
    parameter int WINDOW_CYCLES = 128,
    parameter int TARGET = 610,
    parameter int TOLERANCE = 15,
    parameter int COUNT_MIN = 480,
    parameter int COUNT_MAX = 760
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       en,
    input  logic       div,
    output logic [2:0] code,
    output logic       done,
    output logic       error,
    output logic       prescaler_en
);

    vco_cal #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .WINDOW_CYCLES(WINDOW_CYCLES),
        .TARGET(TARGET),
        .TOLERANCE(TOLERANCE),
        .COUNT_MIN(COUNT_MIN),
        .COUNT_MAX(COUNT_MAX)
    ) dut (.*);

    // Trace the search into the run folder. Every line is flushed, because
    // ngspice ends the simulation without closing the file.
    integer trace = 0;

    task automatic note(input string event_name, input integer value);
        if (trace != 0) begin
            $fdisplay(trace, "%.3f %s %0d", $realtime, event_name, value);
            $fflush(trace);
        end
    endtask

    initial begin
        trace = $fopen("cal_cosim_trace.txt", "w");
        if (trace == 0)
            $fatal(1, "cal_cosim: cannot write cal_cosim_trace.txt");
        $fdisplay(trace, "# time_ns event value, a count line gives the code and its count");
        $fflush(trace);
    end

    always @(code) note("code", code);
    always @(done) note("done", done);
    always @(error) note("error", error);
    always @(prescaler_en) note("prescaler_en", prescaler_en);
    always @(dut.window) note("window", dut.window);

    // Log the count that the evaluate step compares
    always @(posedge ref_clk)
        if (dut.state == dut.EVALUATE && trace != 0) begin
            $fdisplay(trace, "%.3f count %0d %0d", $realtime, code, dut.measured);
            $fflush(trace);
        end

endmodule
