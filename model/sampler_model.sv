// Real-number model of the richold_sampler sample-and-hold, integrated on a fixed time step. In track
// each bottom plate follows its input through the sampling switch, whose resistance is a table over the
// input level, and when phi1e falls the differential sample is kept with a kT/C draw. In hold the
// flip-around loop (beta = CH/(CH + Cp)) drives the output through a two-pole Miller OTA that slews at
// SR, whose dc gain is a table over the output swing, and each hold adds a draw of the OTA's own noise.
// Both common-mode loops are first order. Every parameter comes from the file named by +params=.

`timescale 1ns / 1ps

module sampler_model (
    input  real  inp,
    input  real  inn,
    input  logic phi1,
    input  logic phi1e,
    input  logic phi2,
    output real  outp,
    output real  outn,
    output real  stage1_cm
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI = 3.141592653589793;
    localparam integer TABLE_SIZE = 32;
    localparam integer GRID = 64;

    // parameters
    real step_ns;
    real temp_k;
    real ch;
    real cp;
    real cp_hold;
    real a0;
    real gbw_hz;
    real p2_hz;
    real slew;
    real ota_noise;
    real vcm;
    real vcm1;
    real cm1_gain;
    real cm1_ugf_hz;
    real cm1_gap;
    real cm2_gain;
    real cm2_ugf_hz;
    real cm2_gap;
    real ron_level [0:TABLE_SIZE-1];
    real ron_ohm [0:TABLE_SIZE-1];
    real gain_level [0:TABLE_SIZE-1];
    real gain_value [0:TABLE_SIZE-1];
    integer ron_points;
    integer gain_points;
    integer seed;
    integer noiseless;

    // derived
    real beta;
    real ktc;
    real pole1;
    real pole2;
    real gain_mid;
    real decay1;
    real decay2;
    real decay_cm1;
    real decay_cm2;
    real slew_step;
    real cm1_final;
    real cm2_final;
    real ron_first;
    real ron_scale;
    real gain_first;
    real gain_scale;
    real tau_grid [0:GRID-1];
    real decay_grid [0:GRID-1];
    real gain_grid [0:GRID-1];

    // step variables
    real tau;
    real lag;
    real vid;
    real target;
    real change;

    // state
    real plate_p;
    real plate_n;
    real held;
    real hold_noise;
    real input_p;
    real input_n;
    real drive;
    real vod;
    real cm1_error;
    real cm2_error;
    logic phi1e_last;
    logic phi2_last;

    // reading the parameter file
    reg [8*256-1:0] path;
    reg [8*256-1:0] line;
    reg [8*32-1:0] key;
    integer found;
    integer file;
    integer fields;
    real first;
    real second;

    task need(input [8*32-1:0] name, input integer bit_index);
        if (!found[bit_index]) begin
            $display("sampler_model: %0s missing from %0s", name, path);
            $fatal(1);
        end
    endtask

    // Box-Muller on the seeded generator
    function real normal();
        real u1, u2;
        begin
            u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
            u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
            normal = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
        end
    endfunction

    // linear interpolation in a table sampled on a uniform grid, held flat past its ends
    function real grid_value(input real x, input real first, input real scale, input integer which);
        real position;
        integer index;
        begin
            position = (x - first) * scale;
            if (position < 0.0) position = 0.0;
            if (position > GRID - 1.001) position = GRID - 1.001;
            index = $rtoi(position);
            position = position - index;
            case (which)
                0: grid_value = tau_grid[index] + (tau_grid[index+1] - tau_grid[index]) * position;
                1: grid_value = decay_grid[index] + (decay_grid[index+1] - decay_grid[index]) * position;
                default: grid_value = gain_grid[index] + (gain_grid[index+1] - gain_grid[index]) * position;
            endcase
        end
    endfunction

    // the measured tables, interpolated linearly, for the grids
    function real measured(input real x, input integer points, input integer which);
        integer i;
        real x0, x1, y0, y1;
        begin
            i = 0;
            while (i < points - 2 && x > (which ? gain_level[i+1] : ron_level[i+1])) i = i + 1;
            x0 = which ? gain_level[i] : ron_level[i];
            x1 = which ? gain_level[i+1] : ron_level[i+1];
            y0 = which ? gain_value[i] : ron_ohm[i];
            y1 = which ? gain_value[i+1] : ron_ohm[i+1];
            if (x < x0) x = x0;
            if (x > x1) x = x1;
            measured = y0 + (y1 - y0) * (x - x0) / (x1 - x0);
        end
    endfunction

    initial begin
        if (!$value$plusargs("params=%s", path)) begin
            $display("sampler_model: no +params=FILE");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("sampler_model: cannot open %0s", path);
            $fatal(1);
        end

        found = 0;
        ron_points = 0;
        gain_points = 0;
        while (!$feof(file)) begin
            line = 0;
            fields = $fgets(line, file);
            key = 0;
            fields = $sscanf(line, "%s %f %f", key, first, second);
            if (fields <= 0 || key == "#") begin
            end else if (fields == 3 && key == "ron" && ron_points < TABLE_SIZE) begin
                ron_level[ron_points] = first;
                ron_ohm[ron_points] = second;
                ron_points = ron_points + 1;
            end else if (fields == 3 && key == "gain" && gain_points < TABLE_SIZE) begin
                gain_level[gain_points] = first;
                gain_value[gain_points] = second;
                gain_points = gain_points + 1;
            end else if (fields == 2) begin
                case (key)
                    "step_ns":    begin step_ns = first;    found[0] = 1; end
                    "temp_c":     begin temp_k = first + 273.15; found[1] = 1; end
                    "ch":         begin ch = first;         found[2] = 1; end
                    "cp":         begin cp = first;         found[3] = 1; end
                    "a0":         begin a0 = first;         found[4] = 1; end
                    "gbw_hz":     begin gbw_hz = first;     found[5] = 1; end
                    "p2_hz":      begin p2_hz = first;      found[6] = 1; end
                    "slew":       begin slew = first;       found[7] = 1; end
                    "ota_noise":  begin ota_noise = first;  found[8] = 1; end
                    "vcm":        begin vcm = first;        found[9] = 1; end
                    "vcm1":       begin vcm1 = first;       found[10] = 1; end
                    "cm1_gain":   begin cm1_gain = first;   found[11] = 1; end
                    "cm1_ugf_hz": begin cm1_ugf_hz = first; found[12] = 1; end
                    "cm1_gap":    begin cm1_gap = first;    found[13] = 1; end
                    "cm2_gain":   begin cm2_gain = first;   found[14] = 1; end
                    "cm2_ugf_hz": begin cm2_ugf_hz = first; found[15] = 1; end
                    "cm2_gap":    begin cm2_gap = first;    found[16] = 1; end
                    "seed":       begin seed = $rtoi(first); found[17] = 1; end
                    "cp_hold":    begin cp_hold = first;    found[18] = 1; end
                    default: begin
                        $display("sampler_model: unknown parameter %0s in %0s", key, path);
                        $fatal(1);
                    end
                endcase
            end else begin
                $display("sampler_model: cannot read the line '%0s' of %0s", line, path);
                $fatal(1);
            end
        end
        $fclose(file);

        need("step_ns", 0);
        need("temp_c", 1);
        need("ch", 2);
        need("cp", 3);
        need("a0", 4);
        need("gbw_hz", 5);
        need("p2_hz", 6);
        need("slew", 7);
        need("ota_noise", 8);
        need("vcm", 9);
        need("vcm1", 10);
        need("cm1_gain", 11);
        need("cm1_ugf_hz", 12);
        need("cm1_gap", 13);
        need("cm2_gain", 14);
        need("cm2_ugf_hz", 15);
        need("cm2_gap", 16);
        need("seed", 17);
        need("cp_hold", 18);
        if (ron_points < 2 || gain_points < 2) begin
            $display("sampler_model: %0s needs two or more ron and gain rows", path);
            $fatal(1);
        end
        for (fields = 1; fields < ron_points; fields = fields + 1)
            if (ron_level[fields] <= ron_level[fields-1]) begin
                $display("sampler_model: ron rows of %0s are not in rising order", path);
                $fatal(1);
            end
        for (fields = 1; fields < gain_points; fields = fields + 1)
            if (gain_level[fields] <= gain_level[fields-1]) begin
                $display("sampler_model: gain rows of %0s are not in rising order", path);
                $fatal(1);
            end
        // a step under the 1 ps precision would round to a zero delay and stall the loop
        if (step_ns < 0.001) begin
            $display("sampler_model: step_ns = %g is under 1 ps", step_ns);
            $fatal(1);
        end

        // The spectrum is compared with a noiseless transient, so +noiseless drops both draws.
        noiseless = $test$plusargs("noiseless");

        // Cp at the sampling instant sets kT/C, and Cp in hold, with the input pair's Miller part, sets beta.
        beta = ch / (ch + cp_hold);
        ktc = $sqrt(2.0 * BOLTZMANN * temp_k * (ch + cp)) / ch;
        gain_mid = measured(0.0, gain_points, 1);
        pole1 = 2.0 * PI * gbw_hz / a0;
        pole2 = 2.0 * PI * p2_hz;
        decay1 = $exp(-pole1 * step_ns * 1e-9);
        decay2 = $exp(-pole2 * step_ns * 1e-9);
        decay_cm1 = $exp(-2.0 * PI * cm1_ugf_hz * (1.0 + cm1_gain) / cm1_gain * step_ns * 1e-9);
        decay_cm2 = $exp(-2.0 * PI * cm2_ugf_hz * (1.0 + cm2_gain) / cm2_gain * step_ns * 1e-9);
        slew_step = slew * step_ns * 1e-9;
        cm1_final = cm1_gap / (1.0 + cm1_gain);
        cm2_final = cm2_gap / (1.0 + cm2_gain);

        // Both tables are resampled on uniform grids, so a step reads them by index. The switch's
        // grid holds its time constant and that constant's decay over one step.
        ron_first = ron_level[0];
        ron_scale = (GRID - 1) / (ron_level[ron_points-1] - ron_level[0]);
        gain_first = gain_level[0];
        gain_scale = (GRID - 1) / (gain_level[gain_points-1] - gain_level[0]);
        for (fields = 0; fields < GRID; fields = fields + 1) begin
            tau_grid[fields] = measured(ron_first + fields / ron_scale, ron_points, 0) * ch;
            decay_grid[fields] = $exp(-step_ns * 1e-9 / tau_grid[fields]);
            gain_grid[fields] = a0 * measured(gain_first + fields / gain_scale, gain_points, 1) / gain_mid;
        end

        // designed state at time zero
        plate_p = vcm;
        plate_n = vcm;
        held = 0.0;
        hold_noise = 0.0;
        input_p = vcm;
        input_n = vcm;
        drive = 0.0;
        vod = 0.0;
        cm1_error = 0.0;
        cm2_error = 0.0;
        phi1e_last = 1'b1;
        phi2_last = 1'b0;
        outp = vcm;
        outn = vcm;
        stage1_cm = vcm1;

        // The loop starts only once the step is read, so it never runs with a zero delay.
        forever #(step_ns) integrate();
    end

    task integrate();
        // Track: the bottom plates follow the inputs through the switches. The input is taken as a
        // ramp over each step, so the plates lag it by Ron CH whatever the step.
        if (phi1) begin
            tau = grid_value(inp, ron_first, ron_scale, 0);
            lag = (inp - input_p) / (step_ns * 1e-9) * tau;
            plate_p = inp - lag + (plate_p - input_p + lag) * grid_value(inp, ron_first, ron_scale, 1);
            tau = grid_value(inn, ron_first, ron_scale, 0);
            lag = (inn - input_n) / (step_ns * 1e-9) * tau;
            plate_n = inn - lag + (plate_n - input_n + lag) * grid_value(inn, ron_first, ron_scale, 1);
        end
        input_p = inp;
        input_n = inn;

        // the top plates open: the differential charge is kept
        if (phi1e_last && !phi1e)
            held = plate_p - plate_n + (noiseless ? 0.0 : ktc * normal());
        if (!phi2_last && phi2)
            hold_noise = noiseless ? 0.0 : ota_noise * normal();
        phi1e_last = phi1e;
        phi2_last = phi2;

        // Hold: the OTA closes the flip-around loop, with its dc gain following the output swing. The
        // second pole comes ahead of the Miller integrator, so slewing limits the output itself, and
        // the input pair's tanh turns the linear rate into SR as its tail current runs out.
        if (phi2) begin
            vid = beta * (vod - hold_noise - held);
            target = -grid_value(vod, gain_first, gain_scale, 2) * vid;
            drive = target + (drive - target) * decay2;
            change = (drive - vod) * (1.0 - decay1);
            vod = vod + slew_step * $tanh(change / slew_step);
        end else begin
            // the output and stage-1 shorts
            drive = 0.0;
            vod = 0.0;
        end

        // common-mode loops, each with its dc gain and unity-gain frequency
        cm1_error = cm1_final + (cm1_error - cm1_final) * decay_cm1;
        cm2_error = cm2_final + (cm2_error - cm2_final) * decay_cm2;

        outp = vcm + cm2_error + vod / 2.0;
        outn = vcm + cm2_error - vod / 2.0;
        stage1_cm = vcm1 + cm1_error;
    endtask

endmodule
