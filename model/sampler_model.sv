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

    // parameters
    real step_ns;
    real temp_k;
    real ch;
    real cp;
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

    // state
    real plate_p;
    real plate_n;
    real held;
    real hold_noise;
    real stage1;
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

    task automatic need(input [8*32-1:0] name, input integer bit_index);
        if (!found[bit_index]) begin
            $display("sampler_model: %0s missing from %0s", name, path);
            $fatal(1);
        end
    endtask

    function automatic real lookup(input real x, input integer points, input integer which);
        integer i;
        real x0, x1, y0, y1;
        begin
            i = 0;
            while (i < points - 2 && x > (which ? gain_level[i+1] : ron_level[i+1])) i = i + 1;
            x0 = which ? gain_level[i] : ron_level[i];
            x1 = which ? gain_level[i+1] : ron_level[i+1];
            y0 = which ? gain_value[i] : ron_ohm[i];
            y1 = which ? gain_value[i+1] : ron_ohm[i+1];
            // held flat past either end of the table
            if (x < x0) x = x0;
            if (x > x1) x = x1;
            lookup = y0 + (y1 - y0) * (x - x0) / (x1 - x0);
        end
    endfunction

    function automatic real ron(input real level);
        ron = lookup(level, ron_points, 0);
    endfunction

    function automatic real open_loop_gain(input real swing);
        open_loop_gain = lookup(swing, gain_points, 1);
    endfunction

    // Box-Muller on the seeded generator
    function automatic real normal();
        real u1, u2;
        begin
            u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
            u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
            normal = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
        end
    endfunction

    function automatic real approach(input real value, input real target, input real decay);
        approach = target + (value - target) * decay;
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
        if (ron_points < 2 || gain_points < 2) begin
            $display("sampler_model: %0s needs two or more ron and gain rows", path);
            $fatal(1);
        end

        // The spectrum is compared with a noiseless transient, so +noiseless drops both draws.
        noiseless = $test$plusargs("noiseless");

        beta = ch / (ch + cp);
        ktc = $sqrt(2.0 * BOLTZMANN * temp_k * (ch + cp)) / ch;
        gain_mid = open_loop_gain(0.0);
        pole1 = 2.0 * PI * gbw_hz / a0;
        pole2 = 2.0 * PI * p2_hz;
        decay1 = $exp(-pole1 * step_ns * 1e-9);
        decay2 = $exp(-pole2 * step_ns * 1e-9);
        decay_cm1 = $exp(-2.0 * PI * cm1_ugf_hz * (1.0 + cm1_gain) / cm1_gain * step_ns * 1e-9);
        decay_cm2 = $exp(-2.0 * PI * cm2_ugf_hz * (1.0 + cm2_gain) / cm2_gain * step_ns * 1e-9);
        slew_step = slew * step_ns * 1e-9;

        // designed state at time zero
        plate_p = vcm;
        plate_n = vcm;
        held = 0.0;
        hold_noise = 0.0;
        stage1 = 0.0;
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

    task automatic integrate();
        real vid;
        real target;
        real change;

        // track: the bottom plates follow the inputs through the switches
        if (phi1) begin
            plate_p = approach(plate_p, inp, $exp(-step_ns * 1e-9 / (ron(inp) * ch)));
            plate_n = approach(plate_n, inn, $exp(-step_ns * 1e-9 / (ron(inn) * ch)));
        end

        // the top plates open: the differential charge is kept
        if (phi1e_last && !phi1e)
            held = plate_p - plate_n + (noiseless ? 0.0 : ktc * normal());
        if (!phi2_last && phi2)
            hold_noise = noiseless ? 0.0 : ota_noise * normal();
        phi1e_last = phi1e;
        phi2_last = phi2;

        // hold: the OTA closes the flip-around loop; the dc gain follows the output swing
        if (phi2) begin
            vid = beta * (vod - hold_noise - held);
            target = -a0 * open_loop_gain(vod) / gain_mid * vid;
            change = approach(stage1, target, decay1) - stage1;
            if (change > slew_step) change = slew_step;
            if (change < -slew_step) change = -slew_step;
            stage1 = stage1 + change;
            vod = approach(vod, stage1, decay2);
        end else begin
            // the output and stage-1 shorts
            stage1 = 0.0;
            vod = 0.0;
        end

        // common-mode loops, each with its dc gain and unity-gain frequency
        cm1_error = approach(cm1_error, cm1_gap / (1.0 + cm1_gain), decay_cm1);
        cm2_error = approach(cm2_error, cm2_gap / (1.0 + cm2_gain), decay_cm2);

        outp = vcm + cm2_error + vod / 2.0;
        outn = vcm + cm2_error - vod / 2.0;
        stage1_cm = vcm1 + cm1_error;
    endtask

endmodule
