`timescale 1ns / 1ps

module trim_ctl_bench;
    import boost_model::*;

    localparam real VI = 0.2;
    localparam int TARGET = 125;
    localparam real COUNT_CLOCK = 100e6;       // the clk below; the model's count_clock default
    localparam real CLOCK_HALF_NS = 5.0;
    localparam real REQ_HALF_NS = 50_000.0;    // 10 kHz, 50% duty
    localparam real REQ_START_NS = 10_003.3;   // req edges 8.3 ns after a clk edge
    localparam real PHI1_NS = 1_500.0;
    localparam real HIGH_PHASE_NS = 30_000.0;  // after a req edge, the cycle's pulse over
    localparam real LOW_PHASE_NS = 70_000.0;   // after a req edge
    localparam real CHECK_AFTER_EDGE_NS = 200.0;

    // ls_mon rises 1 ns after a clk edge, so the logic counts floor((T_ON + 1 ns) * 100 MHz). A converter's
    // LSMON is asynchronous to clk: at a free phase a count on the target reads either side of it, and the
    // found code need not be the model's. use_plant stops the run if the 1 ns moves any code across the target.
    localparam real LS_PHASE_NS = 1.0;

    // T_ON that each search plant gives at its aimed code: count 125 at both phases, and 126 one LSB up
    localparam real AIM_T_ON = 1.2535e-6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trim_en = 1'b0;
    logic       req = 1'b0;
    logic       ls_mon = 1'b0;
    logic [7:0] target = 8'(TARGET);
    logic [5:0] code_in = 6'd0;
    logic [5:0] code;
    logic [7:0] count;
    logic       done;
    bit         clock_running = 1'b1;

    trim_ctl logic_under_test (.*);

    // clocks
    always #(CLOCK_HALF_NS) if (clock_running) clk = ~clk;

    initial begin
        #(REQ_START_NS);
        forever begin
            req = 1'b1;
            #(REQ_HALF_NS);
            req = 1'b0;
            #(REQ_HALF_NS);
        end
    end

    // plant: phi1, then the low side for the plant's T_ON at the code on TRIM
    string      plant_name = "none";
    boost_cycle plant;
    int         pulse_code;
    real        pulse_t_on;

    always @(posedge req) begin
        if (plant != null) begin
            #(PHI1_NS);
            @(posedge clk);
            #(LS_PHASE_NS);
            pulse_code = int'(code);
            pulse_t_on = plant.t_on(VI, pulse_code);
            ls_mon = 1'b1;
            #(pulse_t_on * 1e9);
            ls_mon = 1'b0;
        end
    end

    // checks
    int fails = 0;
    int checks = 0;

    task automatic check(bit ok, string what);
        checks++;
        if (!ok) begin
            fails++;
            $display("FAIL %s: %s", plant_name, what);
        end
    endtask

    function automatic int floor_count(real t_on);
        return $rtoi(t_on * COUNT_CLOCK);
    endfunction

    // The g that gives t_on at aimed_code with the model's other parameters at their defaults
    function automatic real plant_g(int aimed_code, real t_on);
        cycle_params defaults = new();
        boost_cycle nominal = new(defaults);
        return nominal.c_ls(aimed_code) * defaults.vref / ((t_on - defaults.ls_delay) * (VI + defaults.vi_offset));
    endfunction

    // saturated_code: a code whose count must saturate (-1: none)
    task automatic use_plant(string name, real g, int lowest_code, int highest_code, int saturated_code);
        cycle_params params = new();
        int found;
        params.set("g", g);
        plant = new(params);
        plant_name = name;
        found = plant.trim(VI, TARGET);
        if (found < lowest_code || found > highest_code)
            $fatal(1, "plant %s: the model's trim gives code %0d, outside %0d to %0d", name, found, lowest_code,
                   highest_code);
        if (saturated_code >= 0 && floor_count(plant.t_on(VI, saturated_code)) < 256)
            $fatal(1, "plant %s: code %0d's count does not saturate", name, saturated_code);
        for (int trial_code = 0; trial_code < 64; trial_code++) begin
            real t_on = plant.t_on(VI, trial_code);
            if ((floor_count(t_on) <= TARGET) != (floor_count(t_on + LS_PHASE_NS * 1e-9) <= TARGET))
                $fatal(1, "plant %s: code %0d's count crosses the target with ls_mon's phase", name, trial_code);
        end
    endtask

    // Reset with trim_en low in the low phase of req, then trim_en high in the high phase
    task automatic start(logic [5:0] stored_code);
        @(posedge req);
        #(LOW_PHASE_NS);
        trim_en = 1'b0;
        code_in = stored_code;
        rst_n = 1'b0;
        repeat (5) @(posedge clk);
        rst_n = 1'b1;
        repeat (5) @(posedge clk);
        check(code == stored_code, $sformatf("code %0d, not code_in %0d, before the search", code, stored_code));
        @(posedge req);
        #(HIGH_PHASE_NS);
        trim_en = 1'b1;
    endtask

    // Within one count of the model's, or exactly 255 from a model count of 256 up
    task automatic check_count(int cycle_code, real t_on, int edge_number);
        int model_count = floor_count(t_on);
        check(model_count >= 256 ? count == 8'd255 : int'(count) >= model_count - 1 && int'(count) <= model_count + 1,
              $sformatf("count %0d after req edge %0d; T_ON %.4f us at code %0d gives %0d", count, edge_number,
                        t_on * 1e6, cycle_code, model_count));
    endtask

    // Seven req edges from the next one, and an eighth that closes the cycle at the found code
    task automatic search();
        int expected = plant.trim(VI, TARGET);
        int closed_code = -1;
        real closed_t_on;
        @(posedge req);
        for (int edge_number = 2; edge_number <= 8; edge_number++) begin
            @(negedge req);
            #(REQ_HALF_NS - 1_000.0);
            if (edge_number <= 7) check(!done, $sformatf("done high before req edge %0d", edge_number));
            @(posedge req);
            closed_code = pulse_code;
            closed_t_on = pulse_t_on;
            #(CHECK_AFTER_EDGE_NS);
            check_count(closed_code, closed_t_on, edge_number);
            if (edge_number == 7) begin
                check(done, "done low after the seventh req edge");
                check(int'(code) == expected, $sformatf("found code %0d, the model's trim %0d", code, expected));
            end
        end
        check(closed_code == expected, $sformatf("the cycle after done ran at code %0d, not %0d", closed_code,
                                                 expected));
        check(done, "done low after the eighth req edge");
        check(int'(code) == expected, $sformatf("code %0d after the eighth req edge, not %0d", code, expected));
        $display("plant %s: g %.4g A/V, code %0d (model %0d), last count %0d (model %0d)", plant_name, plant.p.g,
                 code, expected, count, floor_count(plant.t_on(VI, expected)));
    endtask

    // trim_en low with the clock stopped: code is code_in
    task automatic normal_mode();
        logic [5:0] stored_codes[4] = '{6'd0, 6'd63, 6'd42, 6'd21};
        @(negedge req);
        #(20_000.0);
        clock_running = 1'b0;
        #(20.0);
        trim_en = 1'b0;
        foreach (stored_codes[index]) begin
            code_in = stored_codes[index];
            #(5.0);
            check(code == stored_codes[index], $sformatf("code %0d with trim_en low and code_in %0d", code,
                                                         stored_codes[index]));
        end
        clock_running = 1'b1;
    endtask

    task automatic run_plant(string name, real g, int lowest_code, int highest_code, int saturated_code,
                             logic [5:0] stored_code);
        use_plant(name, g, lowest_code, highest_code, saturated_code);
        start(stored_code);
        search();
        normal_mode();
    endtask

    // Reset after two decisions, held over a req edge, released in either phase of req
    task automatic reset_in_search(string name, real g, int lowest_code, int highest_code, logic [5:0] stored_code,
                                   bit release_in_high_phase);
        use_plant(name, g, lowest_code, highest_code, -1);
        start(stored_code);
        repeat (3) @(posedge req);
        #(HIGH_PHASE_NS);
        rst_n = 1'b0;
        #(20.0);
        check(!done, "done high in reset");
        check(count == 8'd0, $sformatf("count %0d in reset", count));
        check(code == 6'b100000, $sformatf("code %0d in reset with trim_en high, not the MSB on trial", code));
        @(posedge req);
        if (release_in_high_phase) #(HIGH_PHASE_NS);
        else #(LOW_PHASE_NS);
        rst_n = 1'b1;
        search();
        normal_mode();
    endtask

    initial begin
        run_plant("low_end", plant_g(1, AIM_T_ON), 1, 2, -1, 6'd21);
        run_plant("middle", plant_g(32, AIM_T_ON), 31, 33, -1, 6'd5);
        run_plant("top_end", plant_g(62, AIM_T_ON), 61, 62, -1, 6'd40);
        // off range: T_ON 1.1 us at code 63 and 1.5 us at code 0
        run_plant("too_fast", plant_g(63, 1.1e-6), 63, 63, -1, 6'd21);
        run_plant("too_slow", plant_g(0, 1.5e-6), 0, 0, -1, 6'd21);
        // 2.4 us at code 0 puts 3.4 us at code 32, the first code on trial: the counts at codes 32, 16 and 8 saturate
        run_plant("saturating", plant_g(0, 2.405e-6), 0, 0, 32, 6'd21);
        reset_in_search("reset_low_phase", plant_g(32, AIM_T_ON), 31, 33, 6'd9, 1'b0);
        reset_in_search("reset_high_phase", plant_g(1, AIM_T_ON), 1, 2, 6'd9, 1'b1);
        $display("fails = %0d", fails);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
