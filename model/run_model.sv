// The cycle model at one corner: figures at the comparison points (200 and 50 mV), then the sweep from 20 to 300 mV
// at the untrimmed code and at the code the trim search finds.

`timescale 1ns / 1ps

module run_model;
    import boost_model::*;

    localparam int UNTRIMMED_CODE = 32;
    localparam int TARGET = 125;

    cycle_params params;
    boost_cycle converter;
    cycle_result r;
    string path;
    int trimmed;

    task automatic figure(string name, real value);
        $display("%s = %.6g", name, value);
    endtask

    task automatic sweep_line(int code, real vi);
        cycle_result point = converter.run(vi, code);
        $display("sweep %0d %.4f %.6g %.6g %.6g %.6g %.6g", code, vi, point.t_on * 1e6, point.i_peak * 1e3,
                 point.i_off * 1e3, point.eta * 100, point.e_in * 1e9);
    endtask

    initial begin
        params = new();
        if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE");
        params.load(path);
        converter = new(params);

        // the comparison point: V_I 200 mV at the untrimmed code
        r = converter.run(0.2, UNTRIMMED_CODE);
        figure("t_on_us", r.t_on * 1e6);
        figure("ip_ma", r.i_peak * 1e3);
        figure("i_off_ma", r.i_off * 1e3);
        figure("t_high_side_us", r.t_high_side * 1e6);
        figure("e_in_nj", r.e_in * 1e9);
        figure("e_controller_nj", r.e_controller * 1e9);

        // the second comparison point: V_I 50 mV at the untrimmed code
        r = converter.run(0.05, UNTRIMMED_CODE);
        figure("ip50_ma", r.i_peak * 1e3);
        figure("t_on50_us", r.t_on * 1e6);
        r = converter.run(0.2, UNTRIMMED_CODE);

        // efficiency at the untrimmed code, as the efficiency and boost benches run it
        figure("eta20_pct", converter.run(0.02, UNTRIMMED_CODE).eta * 100);
        figure("eta50_pct", converter.run(0.05, UNTRIMMED_CODE).eta * 100);
        figure("eta100_pct", converter.run(0.1, UNTRIMMED_CODE).eta * 100);
        figure("eta200_pct", r.eta * 100);
        figure("eta300_pct", converter.run(0.3, UNTRIMMED_CODE).eta * 100);

        // the model's own trim at 200 mV, and I_P there
        trimmed = converter.trim(0.2, TARGET);
        figure("trim_code", trimmed);
        figure("trim_ip_ma", converter.run(0.2, trimmed).i_peak * 1e3);

        $display("sweep code vi_v t_on_us i_peak_ma i_off_ma eta_pct e_in_nj");
        for (int millivolts = 20; millivolts <= 300; millivolts += 10) begin
            sweep_line(UNTRIMMED_CODE, millivolts / 1000.0);
            sweep_line(trimmed, millivolts / 1000.0);
        end
        $finish;
    end
endmodule
