// Behavioural oscillator for the calibration benches

`timescale 1ns / 1fs

module cal_oscillator #(
    parameter string FREQ_FILE = "",
    parameter integer SEED = 7
) (
    input  logic [2:0] code,
    input  logic [1:0] mode,
    input  logic       en,
    input  logic       run,
    output logic       div
);

    localparam [1:0] MODE_NORMAL = 2'd0;
    localparam [1:0] MODE_LOW = 2'd1;
    localparam [1:0] MODE_HIGH = 2'd2;
    localparam [1:0] MODE_DIV3 = 2'd3;

    real frequency [0:7];
    logic loaded = 1'b0;
    integer seed = SEED;
    real next_edge;
    real start_phase;

    // Time that the oscillator takes to restart after en rises, in ns
    real restart_ns = 0.0;
    real awake_at = 0.0;

    // Read eight code frequencies in Hz, code 0 first, # starts a comment line
    task automatic load(input string path);
        integer file;
        integer index;
        integer fields;
        string line;
        string word;
        real value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cal_oscillator: cannot open %s", path);
        index = 0;
        while ($fgets(line, file) > 0) begin
            fields = $sscanf(line, "%s", word);
            if (fields == 1 && word[0] != "#") begin
                if (index > 7)
                    $fatal(1, "cal_oscillator: %s holds more than eight frequencies", path);
                fields = $sscanf(word, "%f", value);
                if (fields != 1 || !(value > 1.0e9 && value < 1.0e10))
                    $fatal(1, "cal_oscillator: %s has a line that is not a frequency in Hz: %s",
                           path, word);
                frequency[index] = value;
                index = index + 1;
            end
        end
        $fclose(file);
        if (index != 8)
            $fatal(1, "cal_oscillator: %s holds %0d frequencies, 8 needed", path, index);
        $display("cal_oscillator: read %s", path);
        loaded = 1'b1;
    endtask

    // Give half a period of div in ns at the present code
    function automatic real half_period();
        if (mode == MODE_DIV3)
            return 1.5e9 / frequency[code];
        return 8.0e9 / frequency[code];
    endfunction

    // Load the file named by +freqs= or by the parameter
    initial begin : startup
        string path;
        if ($value$plusargs("freqs=%s", path))
            load(path);
        else if (FREQ_FILE != "")
            load(FREQ_FILE);
    end

    // Note when the oscillator runs again after a power-down
    always @(posedge en)
        awake_at = $realtime + restart_ns;

    // Toggle div from a random phase while the prescaler runs, and hold it
    // low while it is stopped or the oscillator is down, as vco_top does.
    // Each edge is placed on the exact time of the ideal waveform, so
    // rounding to the time step does not add up over a window.
    initial begin
        div = 1'b0;
        wait (loaded);
        start_phase = ($random(seed) & 32'hffff) / 65536.0;
        next_edge = $realtime + 1.0 + start_phase * 16.0;
        forever begin
            #(next_edge - $realtime);
            if ($isunknown(code) || run !== 1'b1 || en !== 1'b1 || $realtime < awake_at) begin
                div = 1'b0;
                next_edge = next_edge + 1.0;
            end else begin
                case (mode)
                    MODE_LOW: div = 1'b0;
                    MODE_HIGH: div = 1'b1;
                    default: div = ~div;
                endcase
                next_edge = next_edge + half_period();
            end
        end
    end

endmodule
