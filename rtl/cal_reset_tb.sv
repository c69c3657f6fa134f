// Calibration reset testbench

`timescale 1ns / 1fs

module cal_reset_tb;

    localparam real REF_HALF_NS = 15.625;

    logic ref_clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic div_unknown = 1'bx;
    logic en_unknown = 1'bx;
    wire div_open;
    wire div;

    wire [2:0] code [0:4];
    wire done [0:4];
    wire error [0:4];
    wire prescaler_en [0:4];

    // unknown_outputs counts every output bit found X or Z, summed over the
    // instances and sample points
    integer unknown_outputs = 0;

    // Instances with div running, undriven and unknown
    vco_cal running (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .start(start),
        .en(1'b1),
        .div(div),
        .code(code[0]),
        .done(done[0]),
        .error(error[0]),
        .prescaler_en(prescaler_en[0])
    );

    vco_cal undriven (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .start(start),
        .en(1'b1),
        .div(div_open),
        .code(code[1]),
        .done(done[1]),
        .error(error[1]),
        .prescaler_en(prescaler_en[1])
    );

    vco_cal unknown (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .start(start),
        .en(1'b1),
        .div(div_unknown),
        .code(code[2]),
        .done(done[2]),
        .error(error[2]),
        .prescaler_en(prescaler_en[2])
    );

    // Instances with en low through reset and released with it, and with en
    // unknown
    vco_cal powered_with_reset (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .start(start),
        .en(rst_n),
        .div(div),
        .code(code[3]),
        .done(done[3]),
        .error(error[3]),
        .prescaler_en(prescaler_en[3])
    );

    vco_cal unknown_enable (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .start(start),
        .en(en_unknown),
        .div(div),
        .code(code[4]),
        .done(done[4]),
        .error(error[4]),
        .prescaler_en(prescaler_en[4])
    );

    cal_oscillator oscillator (
        .code(code[0]),
        .mode(2'd0),
        .en(1'b1),
        .run(prescaler_en[0]),
        .div(div)
    );

    always #(REF_HALF_NS) ref_clk = ~ref_clk;

    // Count the unknown output bits of every instance
    task automatic sample(input string label);
        integer index;
        integer bit_index;
        integer seen;
        logic [5:0] outputs;
        string codes;
        string dones;
        string errors;
        string prescalers;
        seen = 0;
        codes = "";
        dones = "";
        errors = "";
        prescalers = "";
        for (index = 0; index < 5; index = index + 1) begin
            outputs = {code[index], done[index], error[index], prescaler_en[index]};
            for (bit_index = 0; bit_index < 6; bit_index = bit_index + 1)
                if ($isunknown(outputs[bit_index]))
                    seen = seen + 1;
            codes = {codes, $sformatf(" %b", code[index])};
            dones = {dones, $sformatf(" %b", done[index])};
            errors = {errors, $sformatf(" %b", error[index])};
            prescalers = {prescalers, $sformatf(" %b", prescaler_en[index])};
        end
        unknown_outputs = unknown_outputs + seen;
        $display("%s: code%s, done%s, error%s, prescaler%s, %0d unknown",
                 label, codes, dones, errors, prescalers, seen);
    endtask

    // Assert reset between clock edges and sample while it is held
    task automatic hold_reset(input string phase);
        #3;
        rst_n = 1'b0;
        #1;
        sample({phase, ", reset just asserted"});
        repeat (4) @(posedge ref_clk);
        #2;
        sample({phase, ", reset held 4 cycles"});
        @(posedge ref_clk);
        #5;
        rst_n = 1'b1;
        #1;
        sample({phase, ", reset just released"});
        repeat (2) @(posedge ref_clk);
        #2;
        sample({phase, ", 2 cycles after release"});
        @(posedge ref_clk);
        #2;
        sample({phase, ", 3 cycles after release"});
        repeat (100) @(posedge ref_clk);
        #2;
        sample({phase, ", idle 100 cycles"});
        repeat (1000) @(posedge ref_clk);
        #2;
        sample({phase, ", idle 1100 cycles"});
    endtask

    initial begin : run
        integer cycles;
        #1;
        if (!oscillator.loaded)
            $fatal(1, "cal_reset_tb: give the frequency file with +freqs=PATH");

        // Reset at power-up
        #9;
        hold_reset("power-up");

        // Reset in the window of code 2
        @(posedge ref_clk);
        #2;
        start = 1'b1;
        @(posedge ref_clk);
        #2;
        start = 1'b0;
        cycles = 0;
        while (code[0] !== 3'd2 && cycles < 2000) begin
            @(posedge ref_clk);
            cycles = cycles + 1;
        end
        if (code[0] !== 3'd2)
            $fatal(1, "cal_reset_tb: the search never reached code 2");
        repeat (32 + 60) @(posedge ref_clk);
        hold_reset("search");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
