# boost_ctl

boost_ctl is a hard macro for a wireless sensor chip: the control core and power switches of a
discontinuous-mode inductive boost converter that lifts a thermoelectric generator's 50 to 300 mV
onto a 1.2 V storage rail, in IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim), supplied from that rail.
Each rising CLK edge (10 kHz) starts one cycle. The low side conducts until a timer ends it: a
current g*V_I charges C_LS to V_REF, so T_ON = C_LS*V_REF/(g*V_I) and the peak inductor current
I_P = C_LS*V_REF/(g*L) is 25 mA whatever V_I and V_O are. The high side then passes the energy to
the storage until a zero-detect comparator sees the inductor current reach zero. C_LS is trimmed at
test by the trim_ctl logic, which counts T_ON in 100 MHz cycles and binary-searches a 6-bit code.

```
 V_G --3R--+-- VI -----------------------------+------------------------+ damping switch (idle)
           |100uF   L 10uH + 0.1R              |                        |
           +--------UUU------ LX ---+----------|----[power_stage]-------+
                                    |          |    LS NMOS, HS PMOS, tapered drivers
   VO (storage 1 mF) ---------------+          |        ^ ls_cmd  ^ hs_cmd  ^ damp
   CLK --edge--> [sequencer] ------------------+--------+---------+
                  ^ tap, done   ^ lsoff       ^ zout
                 [dly]       [cmp_az LS]   [cmp_az ZD] <- VO, LX, threshold step
                  ^ bias      ^ CLS vs VREF
                 [bias] --> currents to dly, both cmp_az, vi_conv
                 [vi_conv] -- g*V_I --> CLS = [cls_array] <- TRIM[5:0] <- trim_ctl (SV)
                                                   LSMON (LS gate copy) ------^
```

## Results

RESULTS_TABLE

## Use

```
make boost    # the converter at typical: eta, I_P and each cycle's T_ON, plot in build/boost_tt.png
make test     # unit tests, then every configuration through signoff (what CI runs)
```

`make sim BENCH=cycles CORNER=ss_cold` runs one bench at one corner while designing.

The project needs these tools on the PATH: `signoff` (the sign-off command: only its last line
SIGNOFF PASS means signed off; SIGNOFF OPEN means every miss is on the pending list), ngspice 45
with its XSPICE d_cosim library, Icarus Verilog, and Python 3 with numpy, matplotlib and pytest.
`.ci/run` installs the Python packages and any missing Debian package.

## Files

| folder | contents |
|---|---|
| cells | one leaf block a file (power_stage, sequencer, dly, bias, vi_conv, cls_array, cmp_az) and the macro top boost_ctl |
| rtl | trim_ctl, the trim logic |
| benches | ngspice decks, the shared off-chip network, the trim command bench and the wave measurement |
| signoff | the configuration, the locked limits and the list of open items (signoff/pending) |
| doc, docs | the design review, the review status, design failures |
| tests | unit tests of the measurement code; tests/cases holds their inputs |
