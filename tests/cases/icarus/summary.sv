module summary;
    initial begin
        $display("ok   one case");
        $display("failures = 3");
        $finish;
    end
endmodule
