// Self-checking testbench of the phase generator driving the sample-and-hold model

`timescale 1ns / 1ps

module phase_gen_tb;

    localparam real PERIOD = 12.5;
    localparam real EPSILON = 0.0005;
    localparam real INPUT_CM = 0.6;
    localparam real INPUT_AMPLITUDE = 0.3;
    localparam real INPUT_HZ = 437e3;
    localparam real PI = 3.141592653589793;

    // The held sample differs from the input by the finite-gain error 1/(1 + A beta) of up
    // to 0.6 V (3.7 mV with A = 200 and beta = 0.8 at the swing ends), by kT/C and OTA hold
    // noise of about 0.25 mV rms (1.3 mV at 5 sigma) and by tracking lag under 1 mV, so
    // 10 mV passes a sound model while a sample one master period off near a zero crossing
    // is 20 mV away.
    localparam real TOLERANCE = 10e-3;

    localparam integer PHI1 = 0;
    localparam integer PHI1E = 1;
    localparam integer PHI2 = 2;
    localparam integer HOLD = 3;

    localparam integer RANGE_FAST = 0;
    localparam integer RANGE_NORMAL = 1;
    localparam integer RANGE_SLOW = 2;

    logic clk = 1'b0;
    logic rst_n;
    logic slow = 1'b0;
    logic fast = 1'b0;
    logic phi1, phi1_b, phi1e, phi1e_b, phi2, phi2_b, hold;
    real inp, inn, outp, outn, stage1_cm;

    integer failures = 0;
    integer checks = 0;
    integer range_failures [RANGE_FAST:RANGE_SLOW];
    integer range_checks [RANGE_FAST:RANGE_SLOW];
    logic armed = 1'b0;

    phase_gen dut (
        .clk, .rst_n, .slow, .fast,
        .phi1, .phi1_b, .phi1e, .phi1e_b, .phi2, .phi2_b, .hold
    );

    sampler_model model (
        .inp, .inn, .phi1, .phi1e, .phi2, .outp, .outn, .stage1_cm
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // input sine, updated on the model's time step
    function automatic real differential_input(input real time_ns);
        differential_input = 2.0 * INPUT_AMPLITUDE * $sin(2.0 * PI * INPUT_HZ * time_ns * 1e-9);
    endfunction

    initial begin
        inp = INPUT_CM;
        inn = INPUT_CM;
        forever begin
            #0.05;
            inp = INPUT_CM + differential_input($realtime) / 2.0;
            inn = INPUT_CM - differential_input($realtime) / 2.0;
        end
    end

    // slow overrides fast
    integer range;
    assign range = slow ? RANGE_SLOW : (fast ? RANGE_FAST : RANGE_NORMAL);

    function automatic string range_name(input integer which_range);
        case (which_range)
            RANGE_FAST:   range_name = "10 MS/s";
            RANGE_NORMAL: range_name = "5 MS/s";
            default:      range_name = "1.25 MS/s";
        endcase
    endfunction

    initial
        for (int which_range = RANGE_FAST; which_range <= RANGE_SLOW; which_range++) begin
            range_failures[which_range] = 0;
            range_checks[which_range] = 0;
        end

    task automatic check(input logic ok, input string message);
        checks = checks + 1;
        range_checks[range] = range_checks[range] + 1;
        if (ok !== 1'b1) begin
            failures = failures + 1;
            range_failures[range] = range_failures[range] + 1;
            $display("FAIL at %0.3f ns, slow %b fast %b (%0s): %0s",
                     $realtime, slow, fast, range_name(range), message);
        end
    endtask

    function automatic logic same_time(input real a, input real b);
        same_time = (a - b < EPSILON) && (b - a < EPSILON);
    endfunction

    function automatic logic inverse(input logic a, input logic b);
        inverse = (a === 1'b1 && b === 1'b0) || (a === 1'b0 && b === 1'b1);
    endfunction

    // The phase table is written out for each range instead of being derived from N and K,
    // so that a slip in the RTL's rule is not copied into the bench.
    integer n;
    integer start;
    assign n = range == RANGE_FAST ? 8 : (range == RANGE_NORMAL ? 16 : 64);
    assign start = range == RANGE_FAST ? 3 : (range == RANGE_NORMAL ? 8 : 32);

    function automatic integer first_count(input integer which);
        case (which)
            PHI1, PHI1E: first_count = 0;
            default:     first_count = start;
        endcase
    endfunction

    function automatic integer last_count(input integer which);
        case (range)
            RANGE_FAST:
                case (which)
                    PHI1:    last_count = 1;
                    PHI1E:   last_count = 0;
                    PHI2:    last_count = 6;
                    default: last_count = 5;
                endcase
            RANGE_NORMAL:
                case (which)
                    PHI1:    last_count = 6;
                    PHI1E:   last_count = 5;
                    PHI2:    last_count = 14;
                    default: last_count = 13;
                endcase
            default:
                case (which)
                    PHI1:    last_count = 30;
                    PHI1E:   last_count = 29;
                    PHI2:    last_count = 62;
                    default: last_count = 61;
                endcase
        endcase
    endfunction

    function automatic logic expected(input integer which, input integer at_count);
        expected = at_count >= first_count(which) && at_count <= last_count(which);
    endfunction

    function automatic logic phase(input integer which);
        case (which)
            PHI1:    phase = phi1;
            PHI1E:   phase = phi1e;
            PHI2:    phase = phi2;
            default: phase = hold;
        endcase
    endfunction

    function automatic string phase_name(input integer which);
        case (which)
            PHI1:    phase_name = "phi1";
            PHI1E:   phase_name = "phi1e";
            PHI2:    phase_name = "phi2";
            default: phase_name = "hold";
        endcase
    endfunction

    // reference count, kept apart from the design's own
    integer count = 0;
    integer edges_since_release = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= 0;
            edges_since_release <= 0;
        end else begin
            count <= (count + 1) % n;
            edges_since_release <= edges_since_release + 1;
        end
    end

    // every phase and complement against the table
    task automatic check_state(input string when);
        integer which;
        for (which = PHI1; which <= HOLD; which = which + 1)
            check(phase(which) === expected(which, count),
                  $sformatf("%0s is %b %0s at count %0d", phase_name(which), phase(which), when, count));
        check(inverse(phi1, phi1_b), $sformatf("phi1_b is %b with phi1 %b %0s", phi1_b, phi1, when));
        check(inverse(phi1e, phi1e_b), $sformatf("phi1e_b is %b with phi1e %b %0s", phi1e_b, phi1e, when));
        check(inverse(phi2, phi2_b), $sformatf("phi2_b is %b with phi2 %b %0s", phi2_b, phi2, when));
    endtask

    always @(posedge clk) if (armed) begin
        #0.001 check_state("at the rising clock edge");
        #0.999 check_state("1 ns after the rising clock edge");
    end

    always @(negedge clk) if (armed) begin
        #0.001 check_state("at the falling clock edge");
        #6.149 check_state("just before the rising clock edge");
    end

    // complements right after every change
    always @(phi1 or phi1_b) if (armed) begin
        #0.001 check(inverse(phi1, phi1_b), $sformatf("phi1_b is %b with phi1 %b after a change", phi1_b, phi1));
    end

    always @(phi1e or phi1e_b) if (armed) begin
        #0.001 check(inverse(phi1e, phi1e_b), $sformatf("phi1e_b is %b with phi1e %b after a change", phi1e_b, phi1e));
    end

    always @(phi2 or phi2_b) if (armed) begin
        #0.001 check(inverse(phi2, phi2_b), $sformatf("phi2_b is %b with phi2 %b after a change", phi2_b, phi2));
    end

    // edge times since the last reset release; a negative time is not yet seen
    real last_rise [PHI1:HOLD];
    real last_fall [PHI1:HOLD];
    integer rises [PHI1:HOLD];
    integer falls [PHI1:HOLD];
    logic first_phi1_fall;
    logic first_phi2_rise;

    task automatic forget_edges();
        integer which;
        for (which = PHI1; which <= HOLD; which = which + 1) begin
            last_rise[which] = -1.0;
            last_fall[which] = -1.0;
            rises[which] = 0;
            falls[which] = 0;
        end
        first_phi1_fall = 1'b1;
        first_phi2_rise = 1'b1;
    endtask

    function automatic integer high_periods(input integer which);
        high_periods = last_count(which) - first_count(which) + 1;
    endfunction

    task automatic order_after(input integer earlier, input logic earlier_rising, input string message);
        real seen;
        seen = earlier_rising ? last_rise[earlier] : last_fall[earlier];
        if (seen < 0.0)
            check(1'b0, $sformatf("%0s with no %0s edge before it since release", message, phase_name(earlier)));
        else
            check(same_time($realtime - seen, PERIOD),
                  $sformatf("%0s %0.3f ns after the %0s edge, one master period wanted",
                            message, $realtime - seen, phase_name(earlier)));
    endtask

    task automatic on_edge(input integer which, input logic rising);
        real now;
        now = $realtime;
        if (rising) begin
            if (last_rise[which] >= 0.0)
                check(same_time(now - last_rise[which], n * PERIOD),
                      $sformatf("%0s rises %0.3f ns after its last rise", phase_name(which), now - last_rise[which]));
            if (which == PHI1 && last_fall[PHI2] >= 0.0)
                order_after(PHI2, 1'b0, "phi1 rises");
            if (which == PHI2) begin
                order_after(PHI1, 1'b0, "phi2 rises");
                if (first_phi2_rise)
                    check(edges_since_release == start,
                          $sformatf("first phi2 rise %0d clock edges after release", edges_since_release));
                first_phi2_rise = 1'b0;
            end
            last_rise[which] = now;
            rises[which] = rises[which] + 1;
        end else begin
            if (last_rise[which] >= 0.0)
                check(same_time(now - last_rise[which], high_periods(which) * PERIOD),
                      $sformatf("%0s high for %0.3f ns", phase_name(which), now - last_rise[which]));
            if (last_fall[which] >= 0.0)
                check(same_time(now - last_fall[which], n * PERIOD),
                      $sformatf("%0s falls %0.3f ns after its last fall", phase_name(which), now - last_fall[which]));
            if (which == PHI1) begin
                order_after(PHI1E, 1'b0, "phi1 falls");
                if (first_phi1_fall)
                    check(edges_since_release == start - 1,
                          $sformatf("first phi1 fall %0d clock edges after release", edges_since_release));
                first_phi1_fall = 1'b0;
            end
            if (which == PHI2)
                order_after(HOLD, 1'b0, "phi2 falls");
            last_fall[which] = now;
            falls[which] = falls[which] + 1;
        end
    endtask

    // Edges that the reset itself makes are left out here, because check_state judges them.
    always @(posedge phi1) if (armed && rst_n === 1'b1) on_edge(PHI1, 1'b1);
    always @(negedge phi1) if (armed && rst_n === 1'b1) on_edge(PHI1, 1'b0);
    always @(posedge phi1e) if (armed && rst_n === 1'b1) on_edge(PHI1E, 1'b1);
    always @(negedge phi1e) if (armed && rst_n === 1'b1) on_edge(PHI1E, 1'b0);
    always @(posedge phi2) if (armed && rst_n === 1'b1) on_edge(PHI2, 1'b1);
    always @(negedge phi2) if (armed && rst_n === 1'b1) on_edge(PHI2, 1'b0);
    always @(posedge hold) if (armed && rst_n === 1'b1) on_edge(HOLD, 1'b1);
    always @(negedge hold) if (armed && rst_n === 1'b1) on_edge(HOLD, 1'b0);

    // Held samples against the input. The model is fitted to the 5 and 1.25 MS/s ranges only,
    // so at 10 MS/s the samples are counted but their values are not judged.
    real sampled_input;
    logic sampled = 1'b0;
    integer samples = 0;
    integer all_samples = 0;
    integer unjudged_samples = 0;
    real worst_error = 0.0;

    always @(negedge phi1e) if (armed && rst_n === 1'b1) begin
        sampled_input = differential_input($realtime);
        sampled = 1'b1;
    end

    always @(negedge hold) if (armed && rst_n === 1'b1) begin
        real error;
        error = (outp - outn) - sampled_input;
        check(sampled, "hold falls with no sample taken since reset");
        if (range == RANGE_FAST)
            unjudged_samples = unjudged_samples + 1;
        else if (sampled) begin
            check(error <= TOLERANCE && error >= -TOLERANCE,
                  $sformatf("held output %0.4f V against input %0.4f V", outp - outn, sampled_input));
            if (error > worst_error) worst_error = error;
            if (-error > worst_error) worst_error = -error;
        end
        sampled = 1'b0;
        samples = samples + 1;
        all_samples = all_samples + 1;
    end

    // sequence steps, every wait bounded by clock periods
    task automatic enter_reset();
        rst_n = 1'b0;
        sampled = 1'b0;
        forget_edges();
    endtask

    task automatic release_reset();
        @(negedge clk);
        #2.0 rst_n = 1'b1;
        forget_edges();
        samples = 0;
    endtask

    task automatic run_periods(input integer periods);
        integer which;
        repeat (periods * n) @(posedge clk);
        #1.0;
        for (which = PHI1; which <= HOLD; which = which + 1) begin
            check(rises[which] == periods && falls[which] == periods,
                  $sformatf("%0s rose %0d and fell %0d times in %0d periods",
                            phase_name(which), rises[which], falls[which], periods));
        end
        check(samples == periods, $sformatf("%0d held samples in %0d periods", samples, periods));
    endtask

    // waits for the phase to reach level from the other one, for two periods at most
    task automatic wait_for_edge(input integer which, input logic level);
        integer cycles;
        cycles = 0;
        while (phase(which) !== !level && cycles < 2 * n) begin
            @(posedge clk) #0.001;
            cycles = cycles + 1;
        end
        while (phase(which) !== level && cycles < 2 * n) begin
            @(posedge clk) #0.001;
            cycles = cycles + 1;
        end
        check(phase(which) === level, $sformatf("no %0s of %0s in %0d clock periods",
                                                level ? "rise" : "fall", phase_name(which), cycles));
    endtask

    // The reset lands 3.3 ns after a clock edge, so the check 1 ps later sees the track
    // state only if the reset acts without a clock.
    task automatic reset_now(input string where);
        #3.3 enter_reset();
        #0.001;
        check(phi1 === 1'b1 && phi1_b === 1'b0 && phi1e === 1'b1 && phi1e_b === 1'b0
              && phi2 === 1'b0 && phi2_b === 1'b1 && hold === 1'b0,
              $sformatf("outputs %b%b %b%b %b%b %b, not the track state, at once after a reset %0s",
                        phi1, phi1_b, phi1e, phi1e_b, phi2, phi2_b, hold, where));
    endtask

    task automatic reset_in_count(input string where);
        reset_now(where);
        repeat (3) @(posedge clk);
        release_reset();
    endtask

    // The range changes in the middle of a reset taken in hold, away from every clock edge.
    task automatic change_range(input logic slow_level, input logic fast_level);
        if (rst_n === 1'b1) begin
            wait_for_edge(PHI2, 1'b1);
            repeat (2) @(posedge clk);
            reset_now("in hold, before a range change");
        end else
            enter_reset();
        repeat (2) @(posedge clk);
        @(negedge clk);
        #3.0;
        slow = slow_level;
        fast = fast_level;
        repeat (2) @(posedge clk);
        release_reset();
    endtask

    task automatic exercise_range(input logic slow_level, input logic fast_level, input integer periods);
        change_range(slow_level, fast_level);
        run_periods(periods);

        wait_for_edge(PHI2, 1'b1);
        repeat (2) @(posedge clk);
        reset_in_count("in hold");
        run_periods(2);

        wait_for_edge(PHI1E, 1'b0);
        reset_in_count("between the falls of phi1e and phi1");
        run_periods(2);
    endtask

    initial begin
        rst_n = 1'bx;
        forget_edges();
        #1.0 enter_reset();
        #0.001 armed = 1'b1;

        exercise_range(1'b0, 1'b0, 8);
        exercise_range(1'b0, 1'b1, 8);
        exercise_range(1'b1, 1'b0, 3);
        exercise_range(1'b1, 1'b1, 2);
        exercise_range(1'b0, 1'b1, 2);
        exercise_range(1'b0, 1'b0, 2);

        for (int which_range = RANGE_FAST; which_range <= RANGE_SLOW; which_range++)
            $display("%0s range: %0d checks, %0d failures", range_name(which_range),
                     range_checks[which_range], range_failures[which_range]);
        $display("%0d held samples against the input within %0.1f mV, worst %0.2f mV, and %0d at 10 MS/s not judged",
                 all_samples - unjudged_samples, TOLERANCE * 1e3, worst_error * 1e3, unjudged_samples);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
