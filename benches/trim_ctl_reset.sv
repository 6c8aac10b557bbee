`timescale 1ns / 1ps

module trim_ctl_reset;

    localparam int OUTPUT_BITS = 15;

    // One instance for each trim_en state, so that both start from power-up (every flop x)
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       req = 1'b0;
    logic       ls_mon = 1'b0;
    logic [7:0] target = 8'd125;
    logic [5:0] code_in = 6'd21;

    logic [5:0] code_normal;
    logic [7:0] count_normal;
    logic       done_normal;
    logic [5:0] code_trim;
    logic [7:0] count_trim;
    logic       done_trim;

    trim_ctl normal (.clk(clk), .rst_n(rst_n), .trim_en(1'b0), .req(req), .ls_mon(ls_mon), .target(target),
                     .code_in(code_in), .code(code_normal), .count(count_normal), .done(done_normal));
    trim_ctl trim (.clk(clk), .rst_n(rst_n), .trim_en(1'b1), .req(req), .ls_mon(ls_mon), .target(target),
                   .code_in(code_in), .code(code_trim), .count(count_trim), .done(done_trim));

    always #5 clk = ~clk;

    // checks
    int checks = 0;
    logic [OUTPUT_BITS-1:0] unknown_normal = '0;
    logic [OUTPUT_BITS-1:0] unknown_trim = '0;

    // Each output bit counts once, at the first check that finds it x or z
    task automatic check_outputs(string when);
        logic [OUTPUT_BITS-1:0] outputs_normal;
        logic [OUTPUT_BITS-1:0] outputs_trim;
        outputs_normal = {code_normal, count_normal, done_normal};
        outputs_trim = {code_trim, count_trim, done_trim};
        checks += 2;
        for (int index = 0; index < OUTPUT_BITS; index++) begin
            if ($isunknown(outputs_normal[index]) && !unknown_normal[index]) begin
                unknown_normal[index] = 1'b1;
                $display("UNKNOWN trim_en low, %s: output bit %0d of {code, count, done}", when, index);
            end
            if ($isunknown(outputs_trim[index]) && !unknown_trim[index]) begin
                unknown_trim[index] = 1'b1;
                $display("UNKNOWN trim_en high, %s: output bit %0d of {code, count, done}", when, index);
            end
        end
    endtask

    function automatic int ones(logic [OUTPUT_BITS-1:0] bits);
        int total = 0;
        for (int index = 0; index < OUTPUT_BITS; index++) if (bits[index] === 1'b1) total++;
        return total;
    endfunction

    initial begin
        repeat (4) @(posedge clk);
        #1 check_outputs("in reset after 4 clocks");
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1 check_outputs("4 clocks after release");
        repeat (16) @(posedge clk);
        #1 check_outputs("20 clocks after release");
        $display("x_outputs = %0d", ones(unknown_normal) + ones(unknown_trim));
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
