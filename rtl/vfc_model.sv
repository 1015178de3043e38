`timescale 1ns/1fs

// vfc_model: timed real-number model of the semitone-vfc converter
//
//   shifter        vg    = shift_gain * vin + shift_offset
//   pair           ipair = pair_beta * (vg - pair_vth)^2    above the threshold, else 0
//   mirrors        is    = mirror_ratio * ipair             the current of each sink
//   multivibrator  half  = c * swing(is) / is + delay(is)   c = c_slow when slow, else c_fast
//   output         fout  = the core divided by two, so that its period is four half periods
//
// swing is the change of the timing capacitor's voltage over one half period, and delay is
// the switching delay of one half period: the rest of the half period after the ramp of C
// over swing at is. Both are tables over is, one pair of tables for each range, measured on
// the blocks at the corner. On the slow range at the bottom of the span the sinks carry more
// than the mirror ratio times the pair current, and the capacitor's voltage steps as the
// switches change over, so that rest comes out negative there. Between two points swing is
// interpolated linearly in is, and delay as the charge delay * is linearly in is; past
// either end of a table swing and that charge hold their end values.
//
// en low clamps the multivibrator and holds the divide-by-two in reset, so fout is low. When
// en rises the first half period starts at once, from the clamped state, with fout low.
// vin and slow are sampled at the start of each half period. Below the pair's threshold the
// core does not run, and fout stays where it was until the input returns.
//
// The values in the task typical are the typical corner (tt, 1.8 V, 27 C). Another
// corner's fit reaches the model through a parameter file named by the plusarg
// +vfc_model_params=FILE, which the model bench (scripts/model.tcl) writes, one
// "name value" a line and one "point is swing_fast delay_fast swing_slow delay_slow" line for
// each table point, in SI units (V, A, A/V^2, F, s).

module vfc_model (input real vin, input logic en, input logic slow, output logic fout);

    localparam int MAX_POINTS = 16;

    real shift_gain;
    real shift_offset;
    real pair_beta;
    real pair_vth;
    real mirror_ratio;
    real c_fast;
    real c_slow;
    integer points;
    real is_table [0:MAX_POINTS-1];
    real swing_fast [0:MAX_POINTS-1];
    real delay_fast [0:MAX_POINTS-1];
    real swing_slow [0:MAX_POINTS-1];
    real delay_slow [0:MAX_POINTS-1];

    // typical values: the fit of the model bench at tt on the extracted core,
    // signoff sim signoff/vfc.toml model --corner tt (model_parameters.txt of that run)
    task automatic typical;
        shift_gain = 0.998849643;
        shift_offset = 0.729599724;
        pair_beta = 6.24716059e-05;
        pair_vth = 0.500598083;
        mirror_ratio = 1.09467898;
        c_fast = 3.0201828e-13;
        c_slow = 2.86381734e-12;
        points = 6;
        //          is                     swing_fast                delay_fast                swing_slow                delay_slow
        is_table[0] = 9.47353099e-06; swing_fast[0] = 0.180598022; delay_fast[0] = 1.50810173e-09; swing_slow[0] = 0.358616315; delay_slow[0] = -1.20536108e-08;
        is_table[1] = 1.6266286e-05; swing_fast[1] = 0.169990649; delay_fast[1] = 1.14262681e-09; swing_slow[1] = 0.340003645; delay_slow[1] = -3.87591263e-09;
        is_table[2] = 2.46577162e-05; swing_fast[2] = 0.178667063; delay_fast[2] = 8.29204944e-10; swing_slow[2] = 0.335000144; delay_slow[2] = -1.25855763e-09;
        is_table[3] = 3.45823257e-05; swing_fast[3] = 0.194475859; delay_fast[3] = 6.22356888e-10; swing_slow[3] = 0.338301484; delay_slow[3] = -2.56376687e-10;
        is_table[4] = 4.59527554e-05; swing_fast[4] = 0.213689635; delay_fast[4] = 4.851405e-10; swing_slow[4] = 0.34692119; delay_slow[4] = 1.68333014e-10;
        is_table[5] = 5.86551964e-05; swing_fast[5] = 0.234603916; delay_fast[5] = 3.92035424e-10; swing_slow[5] = 0.359004943; delay_slow[5] = 3.5998663e-10;
    endtask

    // a corner's fit from a parameter file; any line it cannot read stops the simulation
    task automatic read_parameters(input string path);
        integer file, status, point;
        reg [8*32-1:0] name;
        real value, is, sf, df, ss, ds;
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
                    status = $fscanf(file, "%f %f %f %f %f", is, sf, df, ss, ds);
                    if (status != 5 || point >= MAX_POINTS) begin
                        $display("vfc_model: %0s: bad table point %0d", path, point);
                        $fatal(1);
                    end
                    is_table[point] = is;
                    swing_fast[point] = sf;
                    delay_fast[point] = df;
                    swing_slow[point] = ss;
                    delay_slow[point] = ds;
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

    function real gate_voltage(input real v);
        gate_voltage = shift_gain * v + shift_offset;
    endfunction

    function real pair_current(input real vg);
        real overdrive;
        overdrive = vg - pair_vth;
        pair_current = overdrive > 0.0 ? pair_beta * overdrive * overdrive : 0.0;
    endfunction

    function real sink_current(input real v);
        sink_current = mirror_ratio * pair_current(gate_voltage(v));
    endfunction

    // share of the way from point k to point k + 1 of the table, with k chosen by index_below
    function integer index_below(input real is);
        integer k;
        index_below = 0;
        for (k = 0; k < points - 1; k = k + 1)
            if (is >= is_table[k])
                index_below = k;
    endfunction

    function real share_between(input real is, input integer k);
        real share;
        share = (is - is_table[k]) / (is_table[k + 1] - is_table[k]);
        share_between = share < 0.0 ? 0.0 : (share > 1.0 ? 1.0 : share);
    endfunction

    function real swing(input real is, input logic slow_range);
        integer k;
        real share, low, high;
        k = index_below(is);
        share = share_between(is, k);
        low = slow_range ? swing_slow[k] : swing_fast[k];
        high = slow_range ? swing_slow[k + 1] : swing_fast[k + 1];
        swing = low + share * (high - low);
    endfunction

    function real delay(input real is, input logic slow_range);
        integer k;
        real share, low, high;
        k = index_below(is);
        share = share_between(is, k);
        low = (slow_range ? delay_slow[k] : delay_fast[k]) * is_table[k];
        high = (slow_range ? delay_slow[k + 1] : delay_fast[k + 1]) * is_table[k + 1];
        delay = (low + share * (high - low)) / is;
    endfunction

    // half period in seconds, or 0 where the core does not run
    function real half_period(input real v, input logic slow_range);
        real is;
        is = sink_current(v);
        if (is <= 0.0)
            half_period = 0.0;
        else
            half_period = (slow_range ? c_slow : c_fast) * swing(is, slow_range) / is
                          + delay(is, slow_range);
    endfunction

    // timing

    logic core;     // the multivibrator's side, which changes every half period
    real half;

    initial begin
        core = 1'b0;
        fout = 1'b0;
    end

    always @(posedge en) begin : running
        core = 1'b0;
        fout = 1'b0;
        forever begin
            half = half_period(vin, slow === 1'b1);
            if (half <= 0.0) begin
                #1;     // stopped below the threshold: look again in 1 ns
            end else begin
                #(half * 1e9);
                core = ~core;
                if (core)
                    fout = ~fout;   // divide by two on each rising side of the core
            end
        end
    end

    always @(negedge en) begin
        disable running;
        core = 1'b0;
        fout = 1'b0;
    end

endmodule
