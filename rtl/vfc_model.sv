`timescale 1ns/1fs

// vfc_model: timed real-number model of the semitone-vfc converter
//
//   shifter and pair  overdrive = shift_gain * vin + shift_offset - pair_vth
//   mirrors           is        = mirror_ratio * pair_beta * overdrive^2    above the threshold, else 0
//   multivibrator     half      = c * swing(is) / is + delay_a + delay_b / sqrt(is)
//   output            fout      = the core divided by two, so that its period is four half periods
//
// c, swing, delay_a and delay_b are those of the range that slow selects. swing is the timing
// capacitor's swing over one half period, a table over is for each range, interpolated linearly
// in is and held at its end values past either end. Each table value is the measured swing
// scaled by is over the current that the sinks carried in that run, because the sinks leave
// the mirror ratio by up to 15%, so c * swing / is is the sinks' own ramp time. The
// switching delay is a fixed part and a regeneration time that falls as the drivers' gm grows.
//
// en is sampled on the core edge that would raise fout. Once en is low, fout finishes its high
// time and stays low, and the multivibrator is clamped and the divide-by-two held in reset.
// When en rises again after the clamp, the first half period starts at once from the clamped
// state, with fout low. vin and slow are sampled at the start of each half period. Below the
// pair's threshold the core does not run and fout stays where it was until the input returns,
// or until en is low, which clamps a stalled core at once.
//
// The values in the task typical are the typical corner (tt, 1.8 V, 27 C). Another corner's
// fit reaches the model through a parameter file named by the plusarg +vfc_model_params=FILE,
// which the model bench (scripts/model.tcl) writes, one "name value" a line and one
// "point is swing_fast swing_slow" line for each table point, in SI units (V, A, A/V^2, F, s,
// and s * A^0.5 for the delay_b values).

module vfc_model (input real vin, input logic en, input logic slow, output logic fout);

    localparam int MAX_POINTS = 16;

    real shift_gain;
    real shift_offset;
    real pair_beta;
    real pair_vth;
    real mirror_ratio;
    real c_fast;
    real c_slow;
    real delay_a_fast;
    real delay_b_fast;
    real delay_a_slow;
    real delay_b_slow;
    integer points;
    real is_table [0:MAX_POINTS-1];
    real swing_fast [0:MAX_POINTS-1];
    real swing_slow [0:MAX_POINTS-1];

    // typical values: the fit of the model bench at tt on the extracted core,
    // signoff sim signoff/vfc.toml model --corner tt (model_parameters.txt of that run)
    task automatic typical;
        shift_gain = 0.998849643;
        shift_offset = 0.729599724;
        pair_beta = 6.44264326e-05;
        pair_vth = 0.508778501;
        mirror_ratio = 1.09738985;
        c_fast = 3.02637782e-13;
        c_slow = 2.86347312e-12;
        delay_a_fast = -6.59703202e-10;
        delay_b_fast = 7.61082222e-12;
        delay_a_slow = -4.51942928e-10;
        delay_b_slow = 3.61317352e-12;
        points = 10;
        is_table[0] = 9.49699127e-06; swing_fast[0] = 0.16361739; swing_slow[0] = 0.317222488;
        is_table[1] = 1.30776913e-05; swing_fast[1] = 0.15964331; swing_slow[1] = 0.315614523;
        is_table[2] = 1.71616641e-05; swing_fast[2] = 0.162591089; swing_slow[2] = 0.316668003;
        is_table[3] = 2.17417203e-05; swing_fast[3] = 0.16987558; swing_slow[3] = 0.31986067;
        is_table[4] = 2.68000133e-05; swing_fast[4] = 0.179553744; swing_slow[4] = 0.324788607;
        is_table[5] = 3.23277385e-05; swing_fast[5] = 0.190781475; swing_slow[5] = 0.331190238;
        is_table[6] = 3.83098705e-05; swing_fast[6] = 0.203101078; swing_slow[6] = 0.338907222;
        is_table[7] = 4.47342091e-05; swing_fast[7] = 0.216196795; swing_slow[7] = 0.347472337;
        is_table[8] = 5.15701905e-05; swing_fast[8] = 0.229817193; swing_slow[8] = 0.356751338;
        is_table[9] = 5.88004503e-05; swing_fast[9] = 0.243790681; swing_slow[9] = 0.366970687;
    endtask

    // a corner's fit from a parameter file; any line it cannot read stops the simulation
    task automatic read_parameters(input string path);
        integer file, status, point;
        reg [8*32-1:0] name;
        real value, is, fast, slow;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("vfc_model: cannot open the parameter file %0s", path);
            $fatal(1);
        end
        point = 0;
        while (!$feof(file)) begin
            status = $fscanf(file, "%s", name);
            if (status == 1) begin
                if (name == "point") begin
                    status = $fscanf(file, "%f %f %f", is, fast, slow);
                    if (status != 3 || point >= MAX_POINTS) begin
                        $display("vfc_model: %0s: bad table point %0d", path, point);
                        $fatal(1);
                    end
                    is_table[point] = is;
                    swing_fast[point] = fast;
                    swing_slow[point] = slow;
                    point = point + 1;
                end else begin
                    status = $fscanf(file, "%f", value);
                    if (status != 1) begin
                        $display("vfc_model: %0s: no value for %0s", path, name);
                        $fatal(1);
                    end
                    case (name)
                        "shift_gain": shift_gain = value;
                        "shift_offset": shift_offset = value;
                        "pair_beta": pair_beta = value;
                        "pair_vth": pair_vth = value;
                        "mirror_ratio": mirror_ratio = value;
                        "c_fast": c_fast = value;
                        "c_slow": c_slow = value;
                        "delay_a_fast": delay_a_fast = value;
                        "delay_b_fast": delay_b_fast = value;
                        "delay_a_slow": delay_a_slow = value;
                        "delay_b_slow": delay_b_slow = value;
                        default: begin
                            $display("vfc_model: %0s: unknown parameter %0s", path, name);
                            $fatal(1);
                        end
                    endcase
                end
            end
        end
        $fclose(file);
        if (point < 2) begin
            $display("vfc_model: %0s: %0d table points, fewer than 2", path, point);
            $fatal(1);
        end
        points = point;
    endtask

    string parameter_file;
    initial begin
        typical();
        if ($value$plusargs("vfc_model_params=%s", parameter_file))
            read_parameters(parameter_file);
    end

    // equations

    function real overdrive(input real v);
        overdrive = shift_gain * v + shift_offset - pair_vth;
    endfunction

    function real sink_current(input real v);
        real vov;
        vov = overdrive(v);
        sink_current = vov > 0.0 ? mirror_ratio * pair_beta * vov * vov : 0.0;
    endfunction

    function real swing(input real is, input logic slow_range);
        integer k, below;
        real share, low, high;
        below = 0;
        for (k = 0; k < points - 1; k = k + 1)
            if (is >= is_table[k])
                below = k;
        share = (is - is_table[below]) / (is_table[below + 1] - is_table[below]);
        share = share < 0.0 ? 0.0 : (share > 1.0 ? 1.0 : share);
        low = slow_range ? swing_slow[below] : swing_fast[below];
        high = slow_range ? swing_slow[below + 1] : swing_fast[below + 1];
        swing = low + share * (high - low);
    endfunction

    function real switching_delay(input real is, input logic slow_range);
        if (slow_range)
            switching_delay = delay_a_slow + delay_b_slow / $sqrt(is);
        else
            switching_delay = delay_a_fast + delay_b_fast / $sqrt(is);
    endfunction

    // half period in seconds, or 0 where the core does not run
    function real half_period(input real v, input logic slow_range);
        real is;
        is = sink_current(v);
        if (is <= 0.0)
            half_period = 0.0;
        else
            half_period = (slow_range ? c_slow : c_fast) * swing(is, slow_range) / is
                          + switching_delay(is, slow_range);
    endfunction

    // timing

    logic core;     // the multivibrator's side, which changes every half period
    logic running;
    real half;

    initial begin
        core = 1'b0;
        fout = 1'b0;
    end

    always begin
        wait (en === 1'b1);
        core = 1'b0;
        fout = 1'b0;
        running = 1'b1;
        while (running) begin
            half = half_period(vin, slow === 1'b1);
            if (half <= 0.0) begin
                // stalled below the threshold: look again in 1 ns
                if (en === 1'b1)
                    #1;
                else
                    running = 1'b0;
            end else begin
                #(half * 1e9);
                if (!core && !fout && en !== 1'b1)
                    running = 1'b0;
                else begin
                    core = ~core;
                    if (core)
                        fout = ~fout;
                end
            end
        end
        core = 1'b0;
        fout = 1'b0;
    end

endmodule
