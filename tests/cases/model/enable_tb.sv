`timescale 1ns/1fs

// fout of vfc_model against en, with half periods of 5.5 ns (vin = 0.15 V and the parameter
// file of the model test), so that fout rises 5.5 ns after en and has a period of 22 ns
module enable_tb;

    real vin = 0.15;
    logic en = 1'b0;
    logic slow = 1'b0;
    logic fout;

    vfc_model dut (.vin(vin), .en(en), .slow(slow), .fout(fout));

    real rises [$];
    real falls [$];
    always @(posedge fout) rises.push_back($realtime);
    always @(negedge fout) falls.push_back($realtime);

    int failures = 0;

    real want_rises [6] = '{15.5, 37.5, 105.5, 155.5, 177.5, 215.5};
    real want_falls [6] = '{26.5, 48.5, 116.5, 166.5, 188.5, 229.0};

    function automatic int misses(input real got, input real want);
        misses = (got < want - 0.001 || got > want + 0.001) ? 1 : 0;
    endfunction

    initial begin
        // running, then en low while fout is high: the high time ends and fout stays low
        #10 en = 1'b1;
        #30 en = 1'b0;

        // running again from the clamp, then en low while fout is low
        #60 en = 1'b1;
        #18 en = 1'b0;

        // a low pulse of en between two edges that would raise fout is never seen
        #32 en = 1'b1;
        #18 en = 1'b0;
        #4 en = 1'b1;
        #8 en = 1'b0;

        // a core stalled below the threshold with fout high is clamped as soon as en is low
        #30 en = 1'b1;
        #8 vin = -0.2;
        #10.5 en = 1'b0;
        #30;

        if (rises.size() != 6 || falls.size() != 6) begin
            failures++;
            $display("miss: %0d rising and %0d falling edges of fout, not 6 and 6", rises.size(), falls.size());
        end else
            for (int k = 0; k < 6; k++)
                if (misses(rises[k], want_rises[k]) || misses(falls[k], want_falls[k])) begin
                    failures++;
                    $display("miss: edge pair %0d at %.3f and %.3f ns, not %.3f and %.3f ns",
                             k, rises[k], falls[k], want_rises[k], want_falls[k]);
                end
        if (fout !== 1'b0) begin
            failures++;
            $display("miss: fout is %b at the end, not 0", fout);
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
