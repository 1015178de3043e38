`timescale 1ns/1fs

// Runs vfc_model at five inputs on each range (0, 25, 50, 75 and 100% of the span above
// vin_min) and prints each point's fout frequency as "fast_25_hz = N", from the last four of
// six whole periods after en rises. A point whose fout does not make six periods within the
// time limit prints 0.
//   +vin_min=V      the bottom of the span (from ip/vfc.spice), required
//   +span=V         the span, 0.5 unless given
//   +vfc_model_params=FILE  passed on to the model

module model_tb;

    real vin;
    logic en;
    logic slow;
    logic fout;

    vfc_model dut (.vin(vin), .en(en), .slow(slow), .fout(fout));

    real vin_min;
    real span;
    real edges [0:5];
    real frequency;
    real limit;
    integer share;
    integer range_slow;
    integer count;

    initial begin
        en = 1'b0;
        slow = 1'b0;
        vin = 0.0;
        if (!$value$plusargs("vin_min=%f", vin_min)) begin
            $display("model_tb: +vin_min= is required");
            $fatal(1);
        end
        if (!$value$plusargs("span=%f", span))
            span = 0.5;

        for (range_slow = 0; range_slow < 2; range_slow = range_slow + 1) begin
            for (share = 0; share <= 100; share = share + 25) begin
                en = 1'b0;
                slow = range_slow[0];
                vin = vin_min + span * share / 100.0;
                #10;
                en = 1'b1;
                count = 0;
                limit = range_slow ? 100000.0 : 10000.0;
                fork
                    begin
                        while (count < 6) begin
                            @(posedge fout);
                            edges[count] = $realtime;
                            count = count + 1;
                        end
                    end
                    #(limit);
                join_any
                disable fork;
                if (count < 6)
                    frequency = 0.0;
                else
                    frequency = 4.0e9 / (edges[5] - edges[1]);
                $display("%0s_%0d_hz = %.9e", range_slow ? "slow" : "fast", share, frequency);
            end
        end
        en = 1'b0;
        $finish;
    end

endmodule
