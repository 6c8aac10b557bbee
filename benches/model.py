#!/usr/bin/env python3
"""The cycle model's parameters from block simulations at the corner, the model in Verilator, and one
transistor cycle at V_I 200 mV and the same code to compare its I_P with."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import spice_run
import waves

CODE = 32
VI = 0.2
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

xbias act i_ls i_zd i_vi i_dly i_check vo 0 bias
xdly run i_dly tap done limit vo 0 dly
xchk vi i_check check vi_low vo 0 vi_check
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
cvi_low vi_low 0 10f
rhalf_top vo half 1meg
rhalf_bottom half 0 1meg

.save v(vo) v(half) v(cls) v(vref) v(lsoff) v(zout) v(lx) v(run) v(done) v(cls_rst) i(vsupply)
.control
tran 5n 3.7u 0 5n
meas tran t_run when v(run)=v(half) rise=1
meas tran t_done when v(done)=v(half) rise=1
let t_phi1 = t_done - t_run
echo "t_phi1 = $&t_phi1"
meas tran t_release when v(cls_rst)=v(half) fall=1
meas tran t_cross when v(cls)=v(vref) rise=1 from=1.5u
let t_charge = t_cross - t_release
echo "t_charge = $&t_charge"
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

# idle: the whole macro after a 2 us supply ramp, CLK low, LX held at V_I by the damping switch; V_I
# comes through the generator's 3 ohm without the input capacitor, whose charging would need a working
# operating point
IDLE_BODY = """
.include "%(macro)s"
vsupply vo 0 pwl(0 0 2u {vdd})
vinput vi_source 0 0.2
rinput vi_source vi 3
vref_src vref_in 0 0.4
rref vref_in vref 1k
vclk clk_in 0 0
rclk clk_in clk 100
%(code)sclsmon lsmon 0 20f
xdut vo 0 lx vi vref clk t5 t4 t3 t2 t1 t0 lsmon boost_ctl
.save i(vsupply) v(vo)
.control
tran 10n 30u 0 100n
meas tran i_idle_avg avg i(vsupply) from=20u to=30u
let i_idle = -i_idle_avg
echo "i_idle = $&i_idle"
.endc""" % {"macro": ROOT / "cells/boost_ctl.sp", "code": CODE_SOURCES}


def parameters(folder, head, netlist, vdd):
    """Every model parameter from the block runs, with the run that gave it."""
    found = {}

    log, _ = spice_run.simulate(folder, "cls", deck("C_LS weights", head, netlist, CLS_BODY))
    c_code = [spice_run.value(log, f"c_code{k}", "cls") for k in range(7)]
    found["c_fixed"] = c_code[0]
    for bit in range(6):
        found[f"c_bit{bit}"] = c_code[bit + 1] - c_code[0]
    c_untrimmed = c_code[0] + sum(found[f"c_bit{bit}"] for bit in range(6) if CODE >> bit & 1)

    # T_ON = C_LS*V_REF/(g*(V_I + V_os)) at 50 and 200 mV, from the vi_offset bench
    # The vi_offset bench's runs stop for tt; at ss_cold T_ON at 50 mV is 30% longer, so they run on.
    timer = bench_body(ROOT / "benches/vi_offset.sp")
    timer, stops = re.subn(r"(?m)^tran 10n (7\.5|4\.5)u$", lambda m: f"tran 10n {float(m[1]) * 1.6:g}u", timer)
    if stops != 2:
        fail("benches/vi_offset.sp: expected its two runs 'tran 10n 7.5u' and 'tran 10n 4.5u'")
    log, _ = spice_run.simulate(folder, "timer", deck("timer at 50 and 200 mV", head, netlist, timer))
    t_200 = spice_run.value(log, "t_on_200mv_us", "timer") * 1e-6
    found["vi_offset"] = spice_run.value(log, "offset_mv", "timer") * 1e-3
    found["g"] = c_untrimmed * VREF / (t_200 * (VI + found["vi_offset"]))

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
    # the comparator's plate and the wire on C_LS, from the charge time with them on the node
    t_charge = spice_run.value(log, "t_charge", "controller")
    found["c_load"] = t_charge * found["g"] * (VI + found["vi_offset"]) / VREF - c_untrimmed
    found["ls_delay"] = t_ls_compare + t_ls_off - t_ls_on
    found["zd_threshold"] = v_trip_slow
    found["zd_delay"] = (v_trip_slow - v_trip_fast) / ZD_FAST_SLOPE + t_hs_off

    log, _ = spice_run.simulate(folder, "idle", deck("macro in idle", head, netlist, IDLE_BODY))
    found["i_idle"] = spice_run.value(log, "i_idle", "idle")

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
    for name in ("ip_ma", "t_on_us", "eta300_pct", "trim_code", "trim_ip_ma"):
        if name not in figures:
            raise ValueError(f"the model printed no {name}")
    sweep = [line[len("sweep "):] for line in output.splitlines() if re.match(r"^sweep \d", line)]
    if len(sweep) != SWEEP_POINTS or any(len(line.split()) != 7 for line in sweep):
        raise ValueError(f"the model's sweep has {len(sweep)} points, not {SWEEP_POINTS} of 7 fields")
    return figures, sweep


def transistor_cycle(folder, head, netlist, vdd):
    """One cycle of the transistor converter at V_I 200 mV and the same code, as the zero_detect bench runs it."""
    body = converter_body(ROOT / "benches/zero_detect.sp")
    body = re.sub(r"(?m)^\.param vi=\S+ code=\S+", f".param vi={VI:g} code={CODE}", body)
    if f".param vi={VI:g} code={CODE}" not in body:
        fail("benches/zero_detect.sp: no '.param vi=... code=...' line to set")
    spice_run.simulate(folder, "converter", deck("converter, one cycle", head, netlist, body))
    try:
        data = waves.load(str(folder / "waves.txt"))
    except waves.WaveError as err:
        fail(str(err))
    rises = waves.crossings(data["t"], data["lsmon"], vdd / 2, "rise")
    falls = waves.crossings(data["t"], data["lsmon"], vdd / 2, "fall")
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        fail(f"converter: {len(rises)} LSMON rises and {len(falls)} falls, not one low-side pulse")
    return {"ip": float(data["il"].max()), "t_on": float(falls[0] - rises[0])}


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
    except spice_run.RunError as err:
        fail(str(err))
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

    try:
        cycle = transistor_cycle(folder, head, netlist, vdd)
    except spice_run.RunError as err:
        fail(str(err))
    print(f"transistor_ip_ma = {cycle['ip'] * 1e3:.4f}")
    print(f"transistor_t_on_us = {cycle['t_on'] * 1e6:.4f}")
    print(f"ip_err_pct = {(model['ip_ma'] / (cycle['ip'] * 1e3) - 1) * 100:.3f}")
    print(f"eta300_pct = {model['eta300_pct']:.3f}")


if __name__ == "__main__":
    main()
