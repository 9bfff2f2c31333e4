// Model on the settle bench's step: the input alternates between -0.6 and +0.6 V differential each
// sample, switching in mid-hold, and the clock stops one master period into the third hold.

`timescale 1ns / 1ps

module step_tb;

    localparam real MASTER = 12.5;
    localparam real COMMON_MODE = 0.6;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic slow;
    logic fast = 1'b0;      // the model is fitted at 5 and 1.25 MS/s only
    logic phi1, phi1_b, phi1e, phi1e_b, phi2, phi2_b, hold;
    real inp, inn, outp, outn, stage1_cm;

    real vdd, sample_ns, flip_ns, last_ns, clock_stop_ns, stop_ns, print_ns;
    integer samples_per_period, out;
    reg [8*256-1:0] path;

    phase_gen generator (.*);

    sampler_model model (
        .inp(inp), .inn(inn), .phi1(phi1), .phi1e(phi1e), .phi2(phi2),
        .outp(outp), .outn(outn), .stage1_cm(stage1_cm)
    );

    initial begin
        if (!$value$plusargs("out=%s", path) || !$value$plusargs("vdd=%f", vdd)) begin
            $display("step_tb: needs +out=FILE and +vdd=V");
            $fatal(1);
        end
        slow = $test$plusargs("slow");
        samples_per_period = slow ? 64 : 16;
        sample_ns = samples_per_period * MASTER;
        flip_ns = 2.5 * MASTER + (samples_per_period / 2 - 1) * MASTER + sample_ns / 4;
        last_ns = 2.5 * MASTER + (samples_per_period / 2 - 1) * MASTER + 2 * sample_ns;
        clock_stop_ns = last_ns + MASTER;
        // longer than the bench's record, so a slow model still shows its final value
        stop_ns = clock_stop_ns + 2.0 * sample_ns;
        print_ns = 0.1;

        out = $fopen(path, "w");
        if (out == 0) begin
            $display("step_tb: cannot write %0s", path);
            $fatal(1);
        end
        $fwrite(out, "time phi2 vod\n");
    end

    // clock and reset as on the bench
    initial begin
        #(MASTER / 2);
        while ($realtime < clock_stop_ns) begin
            clk = 1'b1;
            #(MASTER / 2);
            clk = 1'b0;
            #(MASTER / 2);
        end
    end
    initial #22 rst_n = 1'b1;

    // input, and the output written every 0.1 ns
    initial begin
        inp = COMMON_MODE - 0.3;
        inn = COMMON_MODE + 0.3;
        #0.01;
        forever begin
            #(print_ns);
            if ($realtime > stop_ns) begin
                $fclose(out);
                $finish;
            end
            // -0.6 V, then +0.6 V from the flip and every other sample after it
            if ($realtime >= flip_ns && $rtoi(($realtime - flip_ns) / sample_ns) % 2 == 0) begin
                inp = COMMON_MODE + 0.3;
                inn = COMMON_MODE - 0.3;
            end else begin
                inp = COMMON_MODE - 0.3;
                inn = COMMON_MODE + 0.3;
            end
            $fwrite(out, "%.6e %.6e %.9e\n", $realtime * 1e-9, phi2 ? vdd : 0.0, outp - outn);
        end
    end

endmodule
