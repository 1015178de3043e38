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
// the switching delay of one half period. Both are tables over is, one pair of tables for
// each range; between two points swing is interpolated linearly in is, and delay as the
// charge delay * is linearly in is. Past either end of a table swing and that charge
// hold their end values.
//
// en low clamps the multivibrator and holds the divide-by-two in reset, so fout is low. When
// en rises the first half period starts at once, from the clamped state, with fout low.
// vin and slow are sampled at the start of each half period. Below the pair's threshold the
// core does not run, and fout stays where it was until the input returns.
//
// The values below are the typical corner (tt, 1.8 V, 27 C): see typical_source. Another
// corner's fit reaches the model through a parameter file named by the plusarg
// +vfc_model_params=FILE, which the model bench (scripts/model.tcl) writes, one
// "name value" a line and one "point is swing_fast delay_fast swing_slow delay_slow" line for
// each table point, in SI units (V, A, A/V^2, F, s).

module vfc_model (input real vin, input logic en, input logic slow, output logic fout);

    localparam int MAX_POINTS = 16;

    // the run that made the typical values
    localparam string typical_source =
        "signoff sim signoff/vfc.toml model --corner tt, extracted vfc_core (build/layout/vfc_core.gds)";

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

    // typical values, from the fit at tt
    task automatic typical;
        shift_gain = 1.0;
        shift_offset = 0.5;
        pair_beta = 7.26e-5;
        pair_vth = 0.45;
        mirror_ratio = 1.0;
        c_fast = 260e-15;
        c_slow = 2.9e-12;
        points = 3;
        is_table[0] = 4e-6;  swing_fast[0] = 0.246; delay_fast[0] = 5.85e-9;
        swing_slow[0] = 0.246; delay_slow[0] = 5.85e-9;
        is_table[1] = 18e-6; swing_fast[1] = 0.152; delay_fast[1] = 1.25e-9;
        swing_slow[1] = 0.152; delay_slow[1] = 1.25e-9;
        is_table[2] = 40e-6; swing_fast[2] = 0.184; delay_fast[2] = 0.54e-9;
        swing_slow[2] = 0.184; delay_slow[2] = 0.54e-9;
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
