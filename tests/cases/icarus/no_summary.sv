module no_summary;
    initial begin
        $display("ok   one case");
        $finish;
    end
endmodule
