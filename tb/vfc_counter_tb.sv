`timescale 1ns/1ps

module vfc_counter_tb;

    localparam real CLK_NS = 20.0;
    localparam int TIMEOUT_CYCLES = 128;
    localparam real VIN_MIN = 0.17;
    localparam real SPAN = 0.5;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [11:0] gate_cycles = 12'd100;
    logic        en = 1'b0;
    logic        slow = 1'b0;
    real         vin = VIN_MIN;
    wire         fin, model_fin;
    logic        direct = 1'b0;
    logic        direct_fin = 1'b0;
    wire  [15:0] count;
    wire         done;

    vfc_model model (.vin(vin), .en(en), .slow(slow), .fout(model_fin));

    // a 424 MHz fin, the highest rate at any corner with the input up to vdd, for the counter's top bits
    always #1.18 direct_fin = direct && en && !direct_fin;
    assign fin = direct ? direct_fin : model_fin;

    vfc_counter counter (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (start),
        .gate_cycles (gate_cycles),
        .fin         (fin),
        .count       (count),
        .done        (done)
    );

    always #(CLK_NS / 2) clk = ~clk;

    // fin period from the model's own edges, and the edges inside the counter's gate for the log
    logic measuring = 1'b0;
    int   edges = 0;
    int   gated_edges = 0;
    real  first_edge, last_edge;

    always @(posedge fin)
        if (measuring) begin
            if (edges == 0)
                first_edge = $realtime;
            last_edge = $realtime;
            edges++;
            if (counter.gate)
                gated_edges++;
        end

    int    cases = 0;
    int    failures = 0;
    string missed [$];

    // one gate: en rises at a share of the clk period and start follows at the same share of the fin
    // period, so that both the fin edges against clk and the gate against the fin edges are swept
    task automatic run_case(input string name, input real input_volts, input logic slow_range,
                            input logic running, input real phase, input int gate,
                            input real stop_periods = -1.0);
        real    period, expected, error;
        int     latency, limit;
        logic   timely, cleared, held;
        logic   [15:0] first_count;
        string  line;

        en = 1'b0;
        slow = slow_range;
        vin = input_volts;
        gate_cycles = 12'(gate);
        repeat (3) @(posedge clk);
        #(phase * CLK_NS);
        edges = 0;
        gated_edges = 0;
        measuring = 1'b1;
        en = running;

        // two fin edges before the gate, or none when en stays low
        for (int cycle = 0; cycle < 400 && edges < 2 && running; cycle++)
            @(posedge clk);
        period = edges >= 2 ? (last_edge - first_edge) / (edges - 1) : 0.0;
        #(phase * period);

        @(negedge clk) start = 1'b1;
        @(negedge clk) cleared = (done === 1'b0);
        @(negedge clk) start = 1'b0;

        // en falls a chosen number of fin periods after the gate closes
        limit = gate + TIMEOUT_CYCLES + 16;
        timely = 1'b0;
        fork
            if (stop_periods >= 0.0) begin
                @(negedge counter.gate);
                #(stop_periods * period);
                en = 1'b0;
            end
            for (latency = 2; latency <= limit; latency++) begin
                @(posedge clk);
                #1;
                if (done === 1'b1) begin
                    timely = 1'b1;
                    break;
                end
            end
        join
        first_count = count;
        repeat (8) @(posedge clk);
        held = (done === 1'b1) && (count === first_count);

        // a fin slower than the gate needs more edges for its period
        for (int cycle = 0; cycle < 10000 && edges < 3 && en; cycle++)
            @(posedge clk);
        measuring = 1'b0;
        if (running && edges < 2) begin
            $display("FATAL: %0s: fewer than two fin edges, so the model gives no period", name);
            $fatal(1);
        end
        period = running ? (last_edge - first_edge) / (edges - 1) : 0.0;
        expected = running ? gate * CLK_NS / period : 0.0;
        error = $isunknown(first_count) ? 1.0e6 : first_count - expected;

        cases++;
        line = $sformatf("%-24s %s range, vin %.3f V, phase %.3f, gate %0d cycles, fin period %.3f ns, expected %.2f, count %0d, %0d edges in the gate, done after %0d cycles",
                         name, slow_range ? "slow" : "fast", input_volts, phase, gate, period, expected,
                         first_count, gated_edges, latency);
        if (stop_periods >= 0.0)
            line = {line, $sformatf(", en low %.1f fin periods after the gate", stop_periods)};
        if (!timely || !cleared || !held || error > 1.0 || error < -1.0) begin
            failures++;
            line = {line, !timely ? ", no done within the timeout" : "",
                    !cleared ? ", done not cleared at start" : "",
                    timely && !held ? ", done or count changed after done" : "",
                    $isunknown(first_count) ? ", count unknown" : "",
                    !$isunknown(first_count) && (error > 1.0 || error < -1.0) ? $sformatf(", count off by %.2f", error) : ""};
            missed.push_back(line);
            $display("miss %0s", line);
        end else
            $display("ok   %0s", line);
    endtask

    // period of the slow range at an input, from three fin edges
    task automatic slow_period(input real input_volts, output real period);
        en = 1'b0;
        slow = 1'b1;
        vin = input_volts;
        repeat (3) @(posedge clk);
        edges = 0;
        measuring = 1'b1;
        en = 1'b1;
        for (int cycle = 0; cycle < 20000 && edges < 3; cycle++)
            @(posedge clk);
        measuring = 1'b0;
        en = 1'b0;
        if (edges < 3) begin
            $display("FATAL: the slow range gives fewer than three fin edges at %.3f V", input_volts);
            $fatal(1);
        end
        period = (last_edge - first_edge) / (edges - 1);
    endtask

    real fractions [4] = '{0.0, 0.25, 0.5, 0.75};
    real bottom;

    initial begin
        #(2.5 * CLK_NS) rst_n = 1'b1;
        repeat (4) @(posedge clk);

        // five inputs on each range, four phases of fin
        foreach (fractions[p])
            for (int k = 0; k <= 4; k++)
                run_case($sformatf("fast_%0d_phase_%0d", k, p), VIN_MIN + k * SPAN / 4, 1'b0, 1'b1, fractions[p], 100);
        foreach (fractions[p])
            for (int k = 0; k <= 4; k++)
                run_case($sformatf("slow_%0d_phase_%0d", k, p), VIN_MIN + k * SPAN / 4, 1'b1, 1'b1, fractions[p], 100);

        // long and short gates
        run_case("slow_long_gate_bottom", VIN_MIN, 1'b1, 1'b1, 0.1, 1000);
        run_case("slow_long_gate_top", VIN_MIN + SPAN, 1'b1, 1'b1, 0.6, 1000);
        run_case("fast_longest_gate_top", VIN_MIN + SPAN, 1'b0, 1'b1, 0.125, 4095);
        run_case("fast_longest_gate_mid", VIN_MIN + SPAN / 2, 1'b0, 1'b1, 0.625, 4095);
        direct = 1'b1;
        run_case("direct_424mhz_longest_gate", VIN_MIN + SPAN, 1'b0, 1'b1, 0.4, 4095);
        direct = 1'b0;
        for (int gate = 1; gate <= 3; gate++)
            run_case($sformatf("fast_gate_%0d", gate), VIN_MIN + SPAN, 1'b0, 1'b1, 0.3, gate);

        // fin stopped by en low
        run_case("stopped_fast", VIN_MIN + SPAN / 2, 1'b0, 1'b0, 0.0, 100);
        run_case("stopped_slow", VIN_MIN + SPAN / 2, 1'b1, 1'b0, 0.5, 100);
        run_case("stopped_long_gate", VIN_MIN + SPAN, 1'b0, 1'b0, 0.5, 1000);

        // fin slower than the gate, at a fifth and four fifths of its period
        slow_period(VIN_MIN, bottom);
        foreach (fractions[p]) begin
            run_case($sformatf("slower_gate_fifth_phase_%0d", p), VIN_MIN, 1'b1, 1'b1, fractions[p],
                     int'(0.2 * bottom / CLK_NS));
            run_case($sformatf("slower_gate_four_fifths_phase_%0d", p), VIN_MIN, 1'b1, 1'b1, fractions[p],
                     int'(0.8 * bottom / CLK_NS));
        end

        // en falls a few fin periods after the gate closes
        for (int k = 0; k <= 3; k++)
            foreach (fractions[p]) begin
                run_case($sformatf("stop_%.1f_fast_0_phase_%0d", 0.5 + k, p), VIN_MIN, 1'b0, 1'b1,
                         fractions[p], 100, 0.5 + k);
                run_case($sformatf("stop_%.1f_slow_1_phase_%0d", 0.5 + k, p), VIN_MIN + SPAN / 4, 1'b1, 1'b1,
                         fractions[p], 100, 0.5 + k);
                run_case($sformatf("stop_%.1f_slow_3_phase_%0d", 0.5 + k, p), VIN_MIN + 3 * SPAN / 4, 1'b1, 1'b1,
                         fractions[p], 100, 0.5 + k);
            end

        $display("%0d cases, %0d missed", cases, failures);
        foreach (missed[i])
            $display("missed: %0s", missed[i]);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(20ms);
        $display("FATAL: the counter bench ran out of time after %0d cases", cases);
        $fatal(1);
    end

endmodule
