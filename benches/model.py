#!/usr/bin/env python3
"""The cycle model's parameters from block simulations at the corner, the model in Verilator, and
transistor cycles at V_I 200 and 50 mV and the same code to compare its I_P with. The timer is
fitted at 100 and 300 mV, so neither comparison point holds by construction; the idle current is
the macro's after the 200 mV cycle."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import spice_run
import waves

CODE = 32
# the comparison points; the timer is fitted at 100 and 300 mV
VI = 0.2
VI_LOW = 0.05
VREF = 0.4
ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = [ROOT / "model/boost_cycle.sv", ROOT / "model/run_model.sv"]

# the off-chip parts as the benches have them
INDUCTANCE = 10e-6
R_INDUCTOR = 0.1
R_GENERATOR = 3.0

# ZD ramps: LX - V_O falling at the high side's slope at 200 mV (1 V across 10 uH through 2.8 ohm),
# and 30 times slower for the static threshold
ZD_FAST_SLOPE = 0.3e6
ZD_SLOW_SLOPE = 0.01e6


def fail(message):
    spice_run.die("model", message)


def deck(title, head, netlist, body):
    return f"{title}\n{head}\n.include \"{netlist}\"\n{body}\n.end\n"


def bench_body(path):
    """A bench deck of the project without its title, its cell includes and its .end."""
    lines = path.read_text().splitlines()[1:]
    kept = [line for line in lines if not re.match(r"(?i)\s*\.include\s+cells/", line) and line.strip().lower() != ".end"]
    return "\n".join(kept)


def converter_body(path):
    """A converter bench whose relative includes are made absolute, so that it runs in the run folder."""
    lines = path.read_text().splitlines()[1:]
    text = "\n".join(line for line in lines if line.strip().lower() != ".end")
    return re.sub(r"(?im)^(\s*\.include\s+)((cells|benches)/\S+)", lambda m: f'{m[1]}"{ROOT / m[2]}"', text)


# the untrimmed code on the TRIM pins
CODE_SOURCES = "".join(f"vt{bit} t{bit} 0 {{vdd*{CODE >> bit & 1}}}\n" for bit in range(5, -1, -1))

# C_LS: one array a weight, from the admittance at 100 kHz with the reset switch open
CLS_BODY = """
vsupply vo 0 {vdd}
vreset reset 0 0
""" + "\n".join(f"""xcls{k} cls{k} reset {' '.join(f't{k}_{bit}' for bit in range(5, -1, -1))} 0 cls_array
""" + "\n".join(f"vcode{k}_{bit} t{k}_{bit} 0 {{vdd*{1 if k == bit + 1 else 0}}}" for bit in range(6)) + f"""
iac{k} 0 cls{k} dc 0 ac 1
rleak{k} cls{k} 0 1g""" for k in range(7)) + """
.control
ac lin 1 100k 100k
""" + "\n".join(f"let c{k} = 1/(2*pi*1e5*mag(v(cls{k})))\necho \"c_code{k} = $&c{k}\"" for k in range(7)) + """
.endc"""

# power stage: one low-side and one high-side pulse for the gate charge and the drivers' delays (R_LS and
# R_HS come from the switches bench). LX follows a source through 1 ohm, at the level the inductor would
# hold it: V_I in idle, 0 V in the low side, V_O in the high side.
SWITCH_BODY = """
vsupply vo 0 {vdd}
vinput vi 0 0.2
vls_src ls_in 0 pwl(0 0 100n 0 102n {vdd} 1.1u {vdd} 1.102u 0)
rls ls_in ls_cmd 100
vhs_src hs_in 0 pwl(0 0 1.11u 0 1.112u {vdd} 1.4u {vdd} 1.402u 0)
rhs hs_in hs_cmd 100
vdamp_src damp_in 0 pwl(0 {vdd} 90n {vdd} 92n 0 1.5u 0 1.502u {vdd})
rdamp damp_in damp 100
vlx_src lx_in 0 pwl(0 0.2 100n 0.2 102n 0 1.1u 0 1.102u {vdd} 1.45u {vdd} 1.452u 0.2)
rlx lx_in lx 1
xdut ls_cmd hs_cmd damp lx vi lsmon hs_on vo 0 power_stage
clsmon lsmon 0 20f
chs_on hs_on 0 15f
.control
tran 0.1n 2u 0 1n
meas tran q_all integ i(vsupply) from=0 to=1.9u
meas tran i_rest avg i(vsupply) from=1.7u to=1.9u
let q_gate = -(q_all - i_rest*1.9e-6)
echo "q_gate = $&q_gate"
meas tran t_ls_on trig v(ls_cmd) val=%(half)g rise=1 targ v(xdut.lsg) val=%(half)g rise=1
meas tran t_ls_off trig v(ls_cmd) val=%(half)g fall=1 targ v(xdut.lsg) val=%(half)g fall=1
meas tran t_hs_off trig v(hs_cmd) val=%(half)g fall=1 targ v(xdut.hsg) val=%(half)g rise=1
.endc"""

def charge_run(name, stop, alter):
    """One run of the timer deck: C_LS's charge time from its release to V_REF, printed as name."""
    change = f"alterparam {alter}\nreset\n" if alter else ""
    return (f"{change}tran 5n {stop}\n"
            "meas tran t_release when v(cls_rst)=v(half) fall=1\n"
            "meas tran t_cross when v(cls)=v(vref) rise=1 from=1.5u\n"
            f"let {name} = t_cross - t_release\n"
            f'echo "{name} = $&{name}"')


# The timer as boost_ctl joins it (vi_conv into C_LS, the LS comparator's plate and the wire on CLS),
# with phi1 from sources: C_LS released at 1.5 us, its crossing of VREF timed. Three runs fit the
# model's timer at points the comparisons do not use: V_I 100 and 300 mV at code 32 give g/C and
# V_os from 1/t = g*(V_I + V_os)/(C*V_REF); code 0 at 300 mV then splits g from C_LS's load.
TIMER_BODY = """
.param vi_fit=0.1 code=%(code)d
vsupply vo 0 {vdd}
vinput vi_source 0 {vi_fit}
rinput vi_source vi 3
vref_src vref_in 0 0.4
rref vref_in vref 1k
vact_src act_in 0 pwl(0 0 50n 0 52n {vdd})
ract act_in act 100
vazls_src azls_in 0 pwl(0 0 50n 0 52n {vdd} 1.4u {vdd} 1.402u 0)
razls azls_in az_ls 100
vsells_src sells_in 0 pwl(0 0 1.4005u 0 1.4025u {vdd})
rsells sells_in sel_ls 100
vrst_src rst_in 0 pwl(0 {vdd} 1.5u {vdd} 1.502u 0)
rrst rst_in cls_rst 100
xbias 0 act i_ls i_zd i_vi i_dly i_check vo 0 bias
xload_zd i_zd i_zd 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
xload_dly i_dly i_dly 0 0 sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xload_check i_check i_check 0 0 sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xvi vi i_vi act az_ls cls vi_fb vi_fb vo 0 vi_conv
xcls cls cls_rst t5 t4 t3 t2 t1 t0 0 cls_array
xcmpls vref cls i_ls az_ls sel_ls 0 lsoff vo 0 ls_sample ls_sample cmp_az
vt5 t5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
* boost_ctl's wire load on CLS, and the sequencer's input on lsoff
cw_cls cls 0 30f
clsoff lsoff 0 15f
rhalf_top vo half 1meg
rhalf_bottom half 0 1meg
.save v(cls) v(vref) v(cls_rst) v(half)
.control
%(runs)s
.endc""" % {"code": CODE, "runs": "\n".join(charge_run(*run) for run in (
    # 100 mV: about 2.6 us of charge at tt, 3.4 us at ss_cold
    ("t_100", "6.5u", ""), ("t_300", "3.5u", "vi_fit=0.3"), ("t_300_code0", "3.5u", "code=0")))}


def timer_fit(c_code, c_zero, t_100, t_300, t_300_code0):
    """g, V_os and C_LS's load from the three charge times (c_code and c_zero: the array at CODE and at 0).

    1/t is linear in V_I: its slope over 100 to 300 mV is g/(C*V_REF), its zero at -V_os. The ratio of
    the two codes' times at 300 mV is (c_zero + c_load)/(c_code + c_load)."""
    slope = (1 / t_300 - 1 / t_100) / 0.2
    offset = (1 / t_100) / slope - 0.1
    c_load = (c_zero * t_300 - c_code * t_300_code0) / (t_300_code0 - t_300)
    g = slope * (c_code + c_load) * VREF
    return g, offset, c_load


# The controller's blocks as boost_ctl joins them, with the sequencer's phases from sources: phi1 from
# 50 ns (the delay line times its own done), the low side from 1.5 us with C_LS charging at V_I 200 mV,
# the high side from 3.3 us with LX falling through V_O at the slope zd_slope, then idle.
CONTROLLER_BODY = """
.param zd_slope=0.3meg zd_start=75m t_end=3.7u
vsupply vo 0 {vdd}
* V_I through the generator's 3 ohm; the input capacitor is left out, as only gates load V_I here
vinput vi_source 0 0.2
rinput vi_source vi 3
vref_src vref_in 0 0.4
rref vref_in vref 1k

vact_src act_in 0 pwl(0 0 50n 0 52n {vdd} {t_end} {vdd} {t_end+2n} 0)
ract act_in act 100
vrun_src run_in 0 pwl(0 0 60n 0 62n {vdd} {t_end} {vdd} {t_end+2n} 0)
rrun run_in run 100
vcheck_src check_in 0 pwl(0 0 50n 0 52n {vdd} 1.5u {vdd} 1.502u 0)
rcheck check_in check 100
vazls_src azls_in 0 pwl(0 0 50n 0 52n {vdd} 1.4u {vdd} 1.402u 0)
razls azls_in az_ls 100
vsells_src sells_in 0 pwl(0 0 1.4005u 0 1.4025u {vdd} {t_end} {vdd} {t_end+2n} 0)
rsells sells_in sel_ls 100
vrst_src rst_in 0 pwl(0 {vdd} 1.5u {vdd} 1.502u 0 {t_end} 0 {t_end+2n} {vdd})
rrst rst_in cls_rst 100
vazzd_src azzd_in 0 pwl(0 0 50n 0 52n {vdd} 3.3u {vdd} 3.302u 0)
razzd azzd_in az_zd 100
vth_src th_in 0 pwl(0 0 3.3005u 0 3.3025u {vdd} {t_end} {vdd} {t_end+2n} 0)
rth th_in th_zd 100
vhson_src hson_in 0 pwl(0 0 3.303u 0 3.305u {vdd} {t_end} {vdd} {t_end+2n} 0)
rhson hson_in hs_on 100
vlx_src lx_in 0 pwl(0 0.05 3.3u 0.05 3.302u {vdd+zd_start} {3.302u+(zd_start+20m)/zd_slope} {vdd-20m})
rlx lx_in lx 3

xbias 0 act i_ls i_zd i_vi i_dly i_check vo 0 bias
xdly run i_dly tap done limit vo 0 dly
xchk vi i_check check ready pass vo 0 vi_check
xvi vi i_vi act az_ls cls vi_fb vi_fb vo 0 vi_conv
xcls cls cls_rst t5 t4 t3 t2 t1 t0 0 cls_array
xcmpls vref cls i_ls az_ls sel_ls 0 lsoff vo 0 ls_sample ls_sample cmp_az
xcmpzd vo lx i_zd az_zd hs_on th_zd zout vo 0 zd_sample zd_sample cmp_az
%(code)s
* boost_ctl's wire load on CLS, and the sequencer's inputs
cw_cls cls 0 30f
ctap tap 0 10f
cdone done 0 10f
climit limit 0 10f
clsoff lsoff 0 15f
czout zout 0 15f
cpass pass 0 10f
rhalf_top vo half 1meg
rhalf_bottom half 0 1meg

.save v(vo) v(half) v(cls) v(vref) v(lsoff) v(zout) v(lx) v(run) v(done) v(cls_rst) i(vsupply)
.control
tran 5n 3.7u 0 5n
meas tran t_run when v(run)=v(half) rise=1
meas tran t_done when v(done)=v(half) rise=1
let t_phi1 = t_done - t_run
echo "t_phi1 = $&t_phi1"
meas tran t_cross when v(cls)=v(vref) rise=1 from=1.5u
meas tran t_lsoff when v(lsoff)=v(half) rise=1 from=1.5u
let t_ls_compare = t_lsoff - t_cross
echo "t_ls_compare = $&t_ls_compare"
meas tran i_phi1_avg avg i(vsupply) from=0.1u to=1.5u
meas tran i_ls_avg avg i(vsupply) from=1.55u to=3.3u
meas tran i_hs_avg avg i(vsupply) from=3.31u to=3.6u
meas tran t_zd when v(zout)=v(half) fall=1 from=3.31u
meas tran lx_zd find v(lx) at=t_zd
meas tran vo_zd find v(vo) at=t_zd
let v_trip_fast = lx_zd - vo_zd
echo "v_trip_fast = $&v_trip_fast"
echo "i_phi1 = $&i_phi1_avg"
echo "i_low_side = $&i_ls_avg"
echo "i_high_side = $&i_hs_avg"
alterparam zd_slope=%(slow)g
alterparam zd_start=12m
alterparam t_end=5.5u
reset
tran 10n 5.5u 0 10n
meas tran t_zd when v(zout)=v(half) fall=1 from=3.31u
meas tran lx_zd find v(lx) at=t_zd
meas tran vo_zd find v(vo) at=t_zd
let v_trip_slow = lx_zd - vo_zd
echo "v_trip_slow = $&v_trip_slow"
.endc""" % {"slow": ZD_SLOW_SLOPE, "code": CODE_SOURCES}

def parameters(folder, head, netlist, vdd):
    """Every model parameter from the block runs, with the run that gave it."""
    found = {}

    log, _ = spice_run.simulate(folder, "cls", deck("C_LS weights", head, netlist, CLS_BODY))
    c_code = [spice_run.value(log, f"c_code{k}", "cls") for k in range(7)]
    found["c_fixed"] = c_code[0]
    for bit in range(6):
        found[f"c_bit{bit}"] = c_code[bit + 1] - c_code[0]
    c_untrimmed = c_code[0] + sum(found[f"c_bit{bit}"] for bit in range(6) if CODE >> bit & 1)

    # the timer, fitted at 100 and 300 mV (the comparisons are at 50 and 200 mV)
    log, _ = spice_run.simulate(folder, "timer", deck("timer at 100 and 300 mV", head, netlist, TIMER_BODY))
    times = [spice_run.value(log, name, "timer") for name in ("t_100", "t_300", "t_300_code0")]
    found["g"], found["vi_offset"], found["c_load"] = timer_fit(c_untrimmed, c_code[0], *times)

    # the maximum on-time, from the timer bench of the delay line
    log, _ = spice_run.simulate(folder, "on_time", deck("maximum on-time", head, netlist,
                                                       bench_body(ROOT / "benches/on_time.sp")))
    found["t_max_on"] = spice_run.value(log, "t_max_us", "on_time") * 1e-6

    # the V_I check: its threshold and the charge of one check, from its own bench
    log, _ = spice_run.simulate(folder, "vi_check", deck("V_I check", head, netlist,
                                                        bench_body(ROOT / "benches/vi_check.sp")))
    found["vi_threshold"] = spice_run.value(log, "threshold_mv", "vi_check") * 1e-3
    found["q_check"] = spice_run.value(log, "charge_pc", "vi_check") * 1e-12

    log, _ = spice_run.simulate(folder, "resistance", deck("switch resistance", head, netlist,
                                                          bench_body(ROOT / "benches/switches.sp")))
    found["r_ls"] = spice_run.value(log, "r_ls_ohm", "resistance")
    found["r_hs"] = spice_run.value(log, "r_hs_ohm", "resistance")
    log, _ = spice_run.simulate(folder, "switches", deck("power stage", head, netlist, SWITCH_BODY % {"half": vdd / 2}))
    found["q_gate"] = spice_run.value(log, "q_gate", "switches")
    t_ls_on = spice_run.value(log, "t_ls_on", "switches")
    t_ls_off = spice_run.value(log, "t_ls_off", "switches")
    t_hs_off = spice_run.value(log, "t_hs_off", "switches")

    log, _ = spice_run.simulate(folder, "controller", deck("controller blocks", head, netlist, CONTROLLER_BODY))
    for name in ("t_phi1", "i_phi1", "i_low_side", "i_high_side"):
        found[name] = abs(spice_run.value(log, name, "controller"))
    t_ls_compare = spice_run.value(log, "t_ls_compare", "controller")
    v_trip_fast = spice_run.value(log, "v_trip_fast", "controller")
    v_trip_slow = spice_run.value(log, "v_trip_slow", "controller")
    found["ls_delay"] = t_ls_compare + t_ls_off - t_ls_on
    found["zd_threshold"] = v_trip_slow
    found["zd_delay"] = (v_trip_slow - v_trip_fast) / ZD_FAST_SLOPE + t_hs_off


    found.update(vref=VREF, r_inductor=R_INDUCTOR, r_generator=R_GENERATOR, inductance=INDUCTANCE, vo=vdd)
    for name, number in found.items():
        if number != number or abs(number) == float("inf"):
            fail(f"parameter {name} is {number}")
    return found, {"t_ls_compare": t_ls_compare, "t_ls_on": t_ls_on, "t_ls_off": t_ls_off, "t_hs_off": t_hs_off,
                   "v_trip_fast": v_trip_fast}


def run_model(folder, parameter_file):
    """Builds the model with Verilator in the run folder and runs it on the parameter file."""
    if not shutil.which("verilator"):
        fail("verilator is not on PATH")
    for source in MODEL_SOURCES:
        if not source.exists():
            fail(f"missing {source}")
    build = subprocess.run(["verilator", "--binary", "--top-module", "run_model", "-Mdir", str(folder / "model_obj"),
                            "-o", "run_model", *map(str, MODEL_SOURCES)], capture_output=True, text=True)
    if build.returncode != 0:
        fail(f"verilator: {build.stderr.strip()[-2000:]}")
    done = subprocess.run([str(folder / "model_obj/run_model"), f"+params={parameter_file}"],
                          capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "$finish" not in done.stdout + done.stderr:
        fail(f"the model stopped: {(done.stdout + done.stderr).strip()[-2000:]}")
    return done.stdout


SWEEP_POINTS = 58


def read_model_output(output):
    """The model's figures and the lines of its sweep; a missing figure or a short sweep is an error."""
    figures = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line)
        if match:
            figures[match[1]] = float(match[2])
    for name in ("ip_ma", "ip50_ma", "t_on_us", "eta300_pct", "trim_code", "trim_ip_ma"):
        if name not in figures:
            raise ValueError(f"the model printed no {name}")
    sweep = [line[len("sweep "):] for line in output.splitlines() if re.match(r"^sweep \d", line)]
    if len(sweep) != SWEEP_POINTS or any(len(line.split()) != 7 for line in sweep):
        raise ValueError(f"the model's sweep has {len(sweep)} points, not {SWEEP_POINTS} of 7 fields")
    return figures, sweep


def transistor_cycle(folder, head, netlist, vdd, vi, to_next_edge):
    """One cycle of the transistor converter at V_I vi and the model's code, as the zero_detect bench runs
    it; with to_next_edge the run goes on to the next CLK edge, and the idle current after the cycle is
    averaged from act falling to that edge, as the idle bench does."""
    body = converter_body(ROOT / "benches/zero_detect.sp")
    body = re.sub(r"(?m)^\.param vi=\S+ code=\S+", f".param vi={vi:g} code={CODE}", body)
    if f".param vi={vi:g} code={CODE}" not in body:
        fail("benches/zero_detect.sp: no '.param vi=... code=...' line to set")
    if to_next_edge:
        body, found = re.subn(r"(?m)^\.tran 1n \{[^}]*\} 0 1u uic$", ".tran 1n {t_edge+100u} 0 1u uic", body)
        if found != 1:
            fail("benches/zero_detect.sp: no '.tran 1n ... 0 1u uic' line to extend")
    name = f"converter_{vi * 1e3:.0f}mv"
    spice_run.simulate(folder, name, deck(f"converter, one cycle at {vi:g} V", head, netlist, body))
    try:
        data = waves.load(str(folder / "waves.txt"))
    except waves.WaveError as err:
        fail(str(err))
    (folder / "waves.txt").rename(folder / f"{name}_waves.txt")
    rises = waves.crossings(data["t"], data["lsmon"], vdd / 2, "rise")
    falls = waves.crossings(data["t"], data["lsmon"], vdd / 2, "fall")
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        fail(f"{name}: {len(rises)} LSMON rises and {len(falls)} falls, not one low-side pulse")
    cycle = {"ip": float(data["il"].max()), "t_on": float(falls[0] - rises[0])}
    if to_next_edge:
        ends = waves.crossings(data["t"], data["act"], vdd / 2, "fall")
        if len(ends) != 1:
            fail(f"{name}: act fell {len(ends)} times, not once")
        cycle["i_idle"] = waves.average(data["t"], data["imac"], ends[0], data["t"][-1])
    return cycle


def main():
    try:
        env = spice_run.environment()
    except spice_run.RunError as err:
        fail(str(err))
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    head = spice_run.header(Path(env["SIGNOFF_HEADER"]).read_text(), temp, vdd)

    try:
        found, details = parameters(folder, head, netlist, vdd)
        # the transistor cycles to compare with, the first one run on to the next edge for the idle current
        cycles = {vi: transistor_cycle(folder, head, netlist, vdd, vi, vi == VI) for vi in (VI, VI_LOW)}
    except spice_run.RunError as err:
        fail(str(err))
    found["i_idle"] = cycles[VI]["i_idle"]
    parameter_file = folder / "params.txt"
    parameter_file.write_text(f"# model parameters at {env['SIGNOFF_CORNER']}, from the block runs in this folder\n"
                              + "".join(f"{name} {number:.6e}\n" for name, number in found.items()))
    for name, number in found.items():
        print(f"param_{name} = {number:.6g}")
    for name, number in details.items():
        print(f"block_{name} = {number:.6g}")

    output = run_model(folder, parameter_file)
    try:
        model, sweep = read_model_output(output)
    except ValueError as err:
        fail(str(err))
    for name, number in model.items():
        print(f"model_{name} = {number:.6g}")
    (folder / "sweep.txt").write_text("# code vi_v t_on_us i_peak_ma i_off_ma eta_pct e_in_nj\n" + "\n".join(sweep) + "\n")

    for vi, suffix, model_ip in ((VI, "", model["ip_ma"]), (VI_LOW, "_50mv", model["ip50_ma"])):
        cycle = cycles[vi]
        print(f"transistor_ip{suffix}_ma = {cycle['ip'] * 1e3:.4f}")
        print(f"transistor_t_on{suffix}_us = {cycle['t_on'] * 1e6:.4f}")
        print(f"ip_err{suffix}_pct = {(model_ip / (cycle['ip'] * 1e3) - 1) * 100:.3f}")
    print(f"eta300_pct = {model['eta300_pct']:.3f}")

if __name__ == "__main__":
    main()
