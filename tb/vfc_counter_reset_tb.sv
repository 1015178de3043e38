`timescale 1ns/1ps

module vfc_counter_reset_tb;

    localparam real CLK_NS = 20.0;
    localparam real FIN_NS = 7.3;

    logic        clk;
    logic        rst_n;
    logic        start;
    logic [11:0] gate_cycles;
    logic        fin;
    wire  [15:0] count;
    wire         done;

    vfc_counter counter (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (start),
        .gate_cycles (gate_cycles),
        .fin         (fin),
        .count       (count),
        .done        (done)
    );

    // free-running clocks, held unknown until enabled
    logic clocks_on = 1'b0;
    always begin
        #(CLK_NS / 2);
        clk = clocks_on ? (clk === 1'b1 ? 1'b0 : 1'b1) : 1'bx;
    end
    always begin
        #(FIN_NS / 2);
        fin = clocks_on ? (fin === 1'b1 ? 1'b0 : 1'b1) : 1'bx;
    end

    // output bits that were ever unknown once reset was asserted
    logic [16:0] unknown = '0;
    logic        watching = 1'b0;
    string       phase = "";

    task automatic look;
        logic [16:0] outputs;
        outputs = {done, count};
        for (int i = 0; i < 17; i++)
            if ($isunknown(outputs[i]) && !unknown[i]) begin
                unknown[i] = 1'b1;
                if (i == 16)
                    $display("unknown done at %.1f ns, %0s", $realtime, phase);
                else
                    $display("unknown count[%0d] at %.1f ns, %0s", i, $realtime, phase);
            end
    endtask

    always #0.5
        if (watching)
            look();

    initial begin
        int total;

        // power-up: every input unknown, then reset with no clock
        rst_n = 1'bx;
        start = 1'bx;
        gate_cycles = 'x;
        #35 rst_n = 1'b0;
        phase = "reset asserted with the clocks unknown";
        #1 watching = 1'b1;
        look();
        #40;

        // clocks and start toggle while reset is held
        phase = "reset held with clk, fin and start toggling";
        clocks_on = 1'b1;
        repeat (10)
            @(negedge clk) start = (start === 1'b1) ? 1'b0 : 1'b1;
        start = 1'bx;
        repeat (4) @(negedge clk);

        // release with gate_cycles still unknown and start low
        phase = "after release, gate_cycles unknown";
        start = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (20) @(negedge clk);

        // one gate after the release
        phase = "first gate after reset";
        gate_cycles = 12'd8;
        @(negedge clk) start = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b0;
        repeat (40) @(negedge clk);
        $display("first gate after reset: done %b, count %0d", done, count);

        // reset in the middle of an open gate, with the inputs unknown
        phase = "reset asserted during an open gate";
        gate_cycles = 12'd50;
        @(negedge clk) start = 1'b1;
        repeat (10) @(negedge clk);
        #3 rst_n = 1'b0;
        start = 1'bx;
        gate_cycles = 'x;
        repeat (10) @(negedge clk);
        phase = "after the second release";
        start = 1'b0;
        rst_n = 1'b1;
        repeat (20) @(negedge clk);

        total = 0;
        for (int i = 0; i < 17; i++)
            total += unknown[i];
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
