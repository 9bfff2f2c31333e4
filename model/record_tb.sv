// Model on a coherent record: a 1.2 Vpp differential sine at bin/samples of the sample rate, read at
// each falling edge of HOLD, two samples after reset to settle.

`timescale 1ns / 1ps

module record_tb;

    localparam real MASTER = 12.5;
    localparam real COMMON_MODE = 0.6;
    localparam real PI = 3.141592653589793;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic slow;
    logic fast = 1'b0;      // the model is fitted at 5 and 1.25 MS/s only
    logic phi1, phi1_b, phi1e, phi1e_b, phi2, phi2_b, hold;
    real inp, inn, outp, outn, stage1_cm;

    real sample_ns, frequency_ghz;
    integer samples, signal_bin, holds, out;
    reg [8*256-1:0] path;

    phase_gen generator (.*);

    sampler_model model (
        .inp(inp), .inn(inn), .phi1(phi1), .phi1e(phi1e), .phi2(phi2),
        .outp(outp), .outn(outn), .stage1_cm(stage1_cm)
    );

    initial begin
        if (!$value$plusargs("out=%s", path) || !$value$plusargs("samples=%d", samples)
                || !$value$plusargs("bin=%d", signal_bin)) begin
            $display("record_tb: needs +out=FILE, +samples=N and +bin=K");
            $fatal(1);
        end
        slow = $test$plusargs("slow");
        sample_ns = (slow ? 64 : 16) * MASTER;
        frequency_ghz = signal_bin / (samples * sample_ns);
        holds = 0;

        out = $fopen(path, "w");
        if (out == 0) begin
            $display("record_tb: cannot write %0s", path);
            $fatal(1);
        end
    end

    // clock and reset as on the benches
    initial begin
        #(MASTER / 2);
        forever begin
            clk = 1'b1;
            #(MASTER / 2);
            clk = 1'b0;
            #(MASTER / 2);
        end
    end
    initial #22 rst_n = 1'b1;

    // Sine input with the bench's 30 degree phase, updated once in each of the model's steps and
    // just after its step instants, so the model reads one new value a step.
    initial begin
        inp = COMMON_MODE;
        inn = COMMON_MODE;
        #0.01;
        forever begin
            inp = COMMON_MODE + 0.3 * $sin(2.0 * PI * frequency_ghz * $realtime + PI / 6.0);
            inn = COMMON_MODE - 0.3 * $sin(2.0 * PI * frequency_ghz * $realtime + PI / 6.0);
            #(model.step_ns);
        end
    end

    // the ADC's sample
    always @(negedge hold) if (rst_n) begin
        holds = holds + 1;
        if (holds > 2) $fwrite(out, "%.12e\n", outp - outn);
        if (holds == samples + 2) begin
            $fclose(out);
            $finish;
        end
    end

endmodule
