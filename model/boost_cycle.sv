// Real-number model of one switching cycle of the boost converter.
// A request first runs the V_I check: below its threshold the cycle ends there. Otherwise the timer
// gives T_ON = C_LS(code)*V_REF/(g*(V_I + V_os)) plus the low side's turn-off delay, cut at the
// maximum on-time. The inductor current then rises with its resistive droop, falls through the
// high side until the zero-detect comparator trips on LX - V_O = i*R_HS (or the maximum high-side
// time ends it), and the energies of the period give the efficiency as the converter benches
// define it.

`timescale 1ns / 1ps

package boost_model;

    // Everything that sets a figure, at one corner; the defaults are first-cut values
    class cycle_params;
        // timer
        real g = 12.8e-6;              // vi_conv transconductance (A/V)
        real vi_offset = 0.0;          // vi_conv residual input offset after auto-zero (V)
        real c_fixed = 5.81e-12;       // C_LS at code 0 (F)
        real c_bit[6] = '{79e-15, 158e-15, 316e-15, 632e-15, 1.26e-12, 2.53e-12};
        real c_load = 0.15e-12;        // the LS comparator's plate and the wire on C_LS (F)
        real vref = 0.4;
        real ls_delay = 20e-9;         // C_LS through V_REF to the low-side gate off, less its on delay

        // zero detection
        real zd_threshold = 6e-3;      // LX - V_O where the comparator trips on a slow ramp (V)
        real zd_delay = 20e-9;         // trip to the high-side gate off

        // power path
        real r_ls = 0.21;
        real r_hs = 2.8;
        real r_inductor = 0.1;
        real r_generator = 3.0;
        real inductance = 10e-6;

        // timeouts and the V_I check
        real t_max_on = 12e-6;         // the delay line's maximum on-time, from the low side's start
        real t_max_hs = 0.6e-6;        // the maximum high-side time
        real vi_threshold = 17e-3;     // the V_I check passes above this V_I
        real q_check = 8e-12;          // charge from V_O of one V_I check (C)

        // controller draw from V_O
        real t_phi1 = 1.5e-6;
        real i_phi1 = 60e-6;           // bias, vi_conv, both comparators, delay line, V_I check
        real i_low_side = 60e-6;
        real i_high_side = 60e-6;
        real q_gate = 30e-12;          // both switches and their drivers, one cycle
        real i_idle = 0.2e-6;

        // operating conditions
        real vo = 1.2;
        real period = 100e-6;
        real count_clock = 100e6;

        // "name value" lines; an unknown name or an unread line stops the run
        function void load(string path);
            int file;
            int found;
            string name;
            real value;
            string line;

            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "model: cannot open %s", path);
            while (!$feof(file)) begin
                line = "";
                void'($fgets(line, file));
                if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;
                found = $sscanf(line, "%s %f", name, value);
                if (found != 2) $fatal(1, "model: unread line in %s: %s", path, line);
                set(name, value);
            end
            $fclose(file);
        endfunction

        function void set(string name, real value);
            case (name)
                "g":            g = value;
                "vi_offset":    vi_offset = value;
                "c_fixed":      c_fixed = value;
                "c_bit0":       c_bit[0] = value;
                "c_bit1":       c_bit[1] = value;
                "c_bit2":       c_bit[2] = value;
                "c_bit3":       c_bit[3] = value;
                "c_bit4":       c_bit[4] = value;
                "c_bit5":       c_bit[5] = value;
                "c_load":       c_load = value;
                "vref":         vref = value;
                "ls_delay":     ls_delay = value;
                "zd_threshold": zd_threshold = value;
                "zd_delay":     zd_delay = value;
                "r_ls":         r_ls = value;
                "r_hs":         r_hs = value;
                "r_inductor":   r_inductor = value;
                "r_generator":  r_generator = value;
                "inductance":   inductance = value;
                "t_max_on":     t_max_on = value;
                "t_max_hs":     t_max_hs = value;
                "vi_threshold": vi_threshold = value;
                "q_check":      q_check = value;
                "t_phi1":       t_phi1 = value;
                "i_phi1":       i_phi1 = value;
                "i_low_side":   i_low_side = value;
                "i_high_side":  i_high_side = value;
                "q_gate":       q_gate = value;
                "i_idle":       i_idle = value;
                "vo":           vo = value;
                "period":       period = value;
                "count_clock":  count_clock = value;
                default:        $fatal(1, "model: unknown parameter %s", name);
            endcase
        endfunction
    endclass

    // What one cycle gives
    class cycle_result;
        real t_on;
        real i_peak;
        real t_high_side;
        real i_off;
        real e_in;          // from V_I: integral of V_I*i_L over the cycle
        real e_out;         // into V_O through the high side
        real e_controller;  // drawn from V_O over the whole period
        real eta;
        real v_generator;   // the generator's open-circuit voltage that holds this V_I
        bit skipped;        // the V_I check ended the cycle
        bit timed_out;      // the maximum on-time ended the low side
        bit hs_timed_out;   // the maximum high-side time ended the high side
    endclass

    class boost_cycle;
        cycle_params p;
        real step = 0.1e-9;

        function new(cycle_params params);
            p = params;
        endfunction

        function real c_ls(int code);
            real c = p.c_fixed + p.c_load;
            for (int bit_index = 0; bit_index < 6; bit_index++)
                if (code[bit_index]) c += p.c_bit[bit_index];
            return c;
        endfunction

        // the timer's on-time; at V_I + V_os <= 0 it never trips
        function real t_timer(real vi, int code);
            if (vi + p.vi_offset <= 0.0) return 1.0;
            return c_ls(code) * p.vref / (p.g * (vi + p.vi_offset)) + p.ls_delay;
        endfunction

        function real t_on(real vi, int code);
            real t = t_timer(vi, code);
            return t < p.t_max_on ? t : p.t_max_on;
        endfunction

        // T_ON in count clock periods, as the trim logic counts it
        function int count(real vi, int code);
            return $rtoi(t_on(vi, code) * p.count_clock);
        endfunction

        function cycle_result run(real vi, int code);
            cycle_result r = new();
            real i = 0.0;
            real t = 0.0;
            real t_trip;
            bit tripped = 0;

            // the V_I check: a skipped request costs the check and idle for the period
            r.skipped = vi <= p.vi_threshold;
            if (r.skipped) begin
                r.e_controller = p.vo * (p.q_check + p.i_idle * p.period);
                r.eta = 0.0;
                r.v_generator = vi;
                return r;
            end

            // low side: L di/dt = V_I - i*(R_LS + R_L)
            r.t_on = t_on(vi, code);
            r.timed_out = t_timer(vi, code) > p.t_max_on;
            r.e_in = 0.0;
            while (t < r.t_on) begin
                r.e_in += vi * i * step;
                i += (vi - i * (p.r_ls + p.r_inductor)) / p.inductance * step;
                t += step;
            end
            r.i_peak = i;

            // high side: L di/dt = V_I - V_O - i*(R_HS + R_L), until the comparator's trip plus its delay
            r.e_out = 0.0;
            t = 0.0;
            while ((!tripped || t < t_trip + p.zd_delay) && t < p.t_max_hs) begin
                if (!tripped && i * p.r_hs < p.zd_threshold) begin
                    tripped = 1;
                    t_trip = t;
                end
                r.e_in += vi * i * step;
                r.e_out += p.vo * i * step;
                i += (vi - p.vo - i * (p.r_hs + p.r_inductor)) / p.inductance * step;
                t += step;
            end
            r.t_high_side = t;
            r.i_off = i;
            r.hs_timed_out = !tripped || t < t_trip + p.zd_delay;

            // controller: each phase's draw, the gates, and idle for the rest of the period
            r.e_controller = p.vo * (p.q_check + p.i_phi1 * p.t_phi1 + p.i_low_side * r.t_on
                                     + p.i_high_side * r.t_high_side + p.q_gate
                                     + p.i_idle * (p.period - p.t_phi1 - r.t_on - r.t_high_side));
            r.eta = (r.e_out - r.e_controller) / r.e_in;

            r.v_generator = vi + p.r_generator * (r.e_in / vi) / p.period;
            return r;
        endfunction

        // The trim logic's search: from the MSB, a bit stays if the count is at most the target
        function int trim(real vi, int target);
            int code = 0;
            for (int bit_index = 5; bit_index >= 0; bit_index--) begin
                code[bit_index] = 1'b1;
                if (count(vi, code) > target) code[bit_index] = 1'b0;
            end
            return code;
        endfunction
    endclass

endpackage
