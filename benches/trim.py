#!/usr/bin/env python3
"""Trim search with trim_ctl in d_cosim on the transistor macro, then I_P at the found code."""

import re
import subprocess
import sys
from pathlib import Path

import spice_run
from spice_run import header

TARGET = 125
VI = 0.2
PERIOD = 100e-6
FIRST_EDGE = 2e-6
SEARCH_EDGES = 7
SEARCH_TEMP = 27
SEARCH_VDD = 1.2
CLOCK_HALF_PS = 5000
CLOCK_PHASE_PS = 1730
MAX_STEP = 1e-6
MEASURE_AFTER_EDGE = 8e-6

# d_cosim cannot step the logic back. Where SPICE refuses a step after Icarus has run on to its next
# count-clock event, the shim reports a time reversal of the refused step's length; the runner takes
# those up to 1 ns (spice_run.harmless_reversal). The search's refusals all lie 20 to 30 ns after a
# request edge, where act rises and the bias starts: breakpoints every 0.5 ns from 5 to 85 ns after
# each edge hold the steps there under 1 ns (160 timepoints an edge).
DENSE_FROM = 5e-9
DENSE_SPAN = 80e-9
DENSE_STEP = 0.5e-9

# The first time step is a tenth of the print step: from 1 ns the macro's uic start fails at ss,
# and a 1 ns print step makes the run five times slower.
PRINT_STEP = 5e-9

# The count clock lives in the logic simulation: it loads nothing analog, and a SPICE clock
# would hold every time step at 5 ns for 600 us. LSMON still reaches the counter at its own
# threshold crossing, so only the clock's phase against CLK is chosen here (not aligned).
LOGIC = """`timescale 1ps / 1ps

module trim_bench_logic (
    input  logic       req,
    input  logic       ls_mon,
    output logic [5:0] code,
    output logic       done
);
    logic       clk = 1'b0;
    logic       rst_n;
    logic [7:0] count;
    integer     edges = 0;

    trim_ctl logic_under_test (
        .clk(clk), .rst_n(rst_n), .trim_en(1'b1), .req(req), .ls_mon(ls_mon),
        .target(8'd%(target)d), .code_in(6'd0), .code(code), .count(count), .done(done)
    );

    initial begin
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #100000 rst_n = 1'b1;
    end

    initial begin
        #%(phase)d;
        forever #%(half)d clk = ~clk;
    end

    // Read back after the synchronisers and the closing clock edge.
    always @(posedge req) begin
        edges = edges + 1;
        #200000;
        $display("trim_step %%0d count %%0d code %%0d done %%0d", edges, count, code, done);
    end
endmodule
"""


def fail(message):
    print(f"trim: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    try:
        return spice_run.environment()
    except spice_run.RunError as err:
        fail(str(err))


def network(offchip, logic_drives_trim):
    """The converter benches' shared network; in the search the logic's drivers replace the static code sources."""
    text = offchip.read_text()
    if not logic_drives_trim:
        return f'.include "{offchip}"'
    static = re.compile(r"(?im)^vb([0-5])\s+b\1\s+0\s.*$")
    if len(static.findall(text)) != 6:
        fail(f"{offchip}: expected the six static code sources vb5 to vb0 on nodes b5 to b0")
    drivers = "\n".join(f"Rdrive{bit} trim_in{bit} b{bit} 100" for bit in range(6))
    return static.sub("", text) + "\n* code from the logic, through 100 ohm\n" + drivers


def dense_steps():
    """A breakpoint source: DENSE_STEP apart over DENSE_SPAN, from DENSE_FROM after every request edge."""
    count = round(DENSE_SPAN / DENSE_STEP)
    points = " ".join(f"{k * DENSE_STEP * 1e9:g}n {k % 2}m" for k in range(count + 1))
    return (f"vdense dense 0 pwl({points} {PERIOD * 1e6:g}u 0m) r=0 td={{t_edge+{DENSE_FROM * 1e9:g}n}}\n"
            "rdense dense 0 1meg")


def search_deck(root, head, netlist, offchip, vdd):
    stop = FIRST_EDGE + (SEARCH_EDGES - 1) * PERIOD + 1e-6
    inverted = " ".join(f"trim_bit_n{bit}" for bit in range(5, -1, -1))
    ons = "\n".join(f"meas tran t_on{k} trig v(lsmon) val={vdd / 2:g} rise={k} targ v(lsmon) val={vdd / 2:g} fall={k}"
                    for k in range(1, SEARCH_EDGES))
    levels = "\n".join(f"meas tran trim_v{bit} find v(trim{bit}) at={stop:g}" for bit in range(6))
    return f"""* trim search at {SEARCH_TEMP} C and {SEARCH_VDD} V
{head}
.include "{netlist}"
.include "{root / 'cells/boost_ctl.sp'}"
.param vi={VI:g} code=32 t_edge={FIRST_EDGE:g} clk_high=50u
{network(offchip, True)}
.include "{root / 'benches/guide.inc'}"
{dense_steps()}

* logic in Icarus
Abridge_in [clk lsmon] [request_digital lsmon_digital] threshold_bridge
.model threshold_bridge adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=100p fall_delay=100p
Alogic [request_digital lsmon_digital] [{' '.join('~trim_bit_n' + str(bit) for bit in range(5, -1, -1))} done_digital] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["trim.vvp"] delay=100p
Abridge_out [{inverted} done_digital] [trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 done] level_bridge
.model level_bridge dac_bridge out_low=0 out_high={vdd:g} t_rise=2n t_fall=2n
Rdone done 0 1meg

.control
save v(lsmon) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(clk)
tran {PRINT_STEP:g} {stop:g} 0 {MAX_STEP:g} uic
{ons}
{levels}
meas tran done_v find v(done) at={stop:g}
.endc
.end
"""


def measure_deck(root, head, netlist, offchip, vdd, code):
    # one cycle, as zero_detect judges it: it ends about 4 us after its edge at every corner, so the
    # run stops 8 us after that edge
    stop = FIRST_EDGE + MEASURE_AFTER_EDGE
    return f"""* I_P at code {code}
{head}
.include "{netlist}"
.include "{root / 'cells/boost_ctl.sp'}"
.param vi={VI:g} code={code} t_edge={FIRST_EDGE:g} clk_high=50u
{network(offchip, False)}
.include "{root / 'benches/guide.inc'}"


.control
save v(lsmon) v(vi) v(vo) i(vil)
tran {PRINT_STEP:g} {stop:g} 0 {MAX_STEP:g} uic
meas tran t_on1 trig v(lsmon) val={vdd / 2:g} rise=1 targ v(lsmon) val={vdd / 2:g} fall=1
meas tran i_peak max i(vil) from={FIRST_EDGE:g} to={stop:g}
meas tran vi_mean avg v(vi) from={FIRST_EDGE:g} to={stop:g}
.endc
.end
"""


def simulate(folder, name, deck):
    try:
        return spice_run.simulate(folder, name, deck)
    except spice_run.RunError as err:
        fail(str(err))


def value(log, name, run):
    try:
        return spice_run.value(log, name, run)
    except spice_run.RunError as err:
        fail(str(err))


def main():
    env = environment()
    root, folder = Path.cwd(), Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
    corner_header = Path(env["SIGNOFF_HEADER"]).read_text()
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    offchip = root / "benches/offchip.inc"
    for needed in (root / "cells/boost_ctl.sp", offchip, root / "rtl/trim_ctl.sv"):
        if not needed.exists():
            fail(f"missing {needed}")

    # logic build
    source = folder / "trim_bench_logic.sv"
    source.write_text(LOGIC % {"target": TARGET, "phase": CLOCK_PHASE_PS, "half": CLOCK_HALF_PS})
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "trim.vvp"), "-s", "trim_bench_logic",
                            str(root / "rtl/trim_ctl.sv"), str(source)], capture_output=True, text=True)
    if build.returncode != 0:
        fail(f"iverilog: {build.stderr.strip()}")

    # search at 27 C and 1.2 V
    head = header(corner_header, SEARCH_TEMP, SEARCH_VDD)
    log, search_seconds = simulate(folder, "search", search_deck(root, head, netlist, offchip, SEARCH_VDD))
    steps = [tuple(map(int, found)) for found in re.findall(r"(?m)^trim_step (\d+) count (\d+) code (\d+) done (\d+)", log)]
    if [step[0] for step in steps] != list(range(1, SEARCH_EDGES + 1)):
        fail(f"search: the logic reported edges {[step[0] for step in steps]}, not 1 to {SEARCH_EDGES}")
    levels = [value(log, f"trim_v{bit}", "search") for bit in range(6)]
    code = sum(1 << bit for bit, level in enumerate(levels) if level > SEARCH_VDD / 2)
    if any(SEARCH_VDD * 0.1 < level < SEARCH_VDD * 0.9 for level in levels):
        fail(f"search: TRIM levels {levels} are not settled logic levels")
    done_level = value(log, "done_v", "search")
    *_, (_, count_last, logic_code, logic_done) = steps
    if not logic_done or done_level < SEARCH_VDD / 2 or logic_code != code:
        fail(f"search: done {logic_done} ({done_level:.2f} V), logic code {logic_code}, TRIM pins decode to {code}")

    print(f"search at {SEARCH_TEMP} C, V_O {SEARCH_VDD} V, V_I {VI * 1e3:g} mV, target {TARGET}, "
          f"count clock {1e6 / (2 * CLOCK_HALF_PS):g} MHz: {search_seconds:.0f} s")
    for edge, count, _, _ in steps[1:]:
        t_on = value(log, f"t_on{edge - 1}", "search")
        counted = t_on / (2 * CLOCK_HALF_PS * 1e-12)
        if abs(count - counted) > 2:
            fail(f"search: cycle {edge - 1} counted {count} for a T_ON of {t_on * 1e6:.3f} us")
        print(f"count_step{edge - 1} = {count}")
        print(f"t_on_step{edge - 1}_us = {t_on * 1e6:.4f}")
    print(f"code = {code}")
    print(f"count_last = {count_last}")

    # I_P at the corner
    log, measure_seconds = simulate(folder, "measure", measure_deck(root, corner_header, netlist, offchip, vdd, code))
    print(f"I_P at code {code}, {temp:g} C, V_O {vdd:g} V: {measure_seconds:.0f} s")
    print(f"t_on1_us = {value(log, 't_on1', 'measure') * 1e6:.4f}")
    print(f"vi_mean_mv = {value(log, 'vi_mean', 'measure') * 1e3:.2f}")
    print(f"ip_ma = {value(log, 'i_peak', 'measure') * 1e3:.3f}")


if __name__ == "__main__":
    main()
