import os
out = []
HALF = os.environ.get("HALF", "0.18")
SCALE = os.environ.get("SCALE", "5")
out.append("folder_bank bench: zero crossings of the 16 fine outputs, output common mode, bandwidth and fold settling")
out.append("* Written by tools/folder_bank_bench.py (python3 tools/folder_bank_bench.py > benches/folder_bank.sp).")
out.append(".include ../spice/folder_bank.spice")
out.append("")
out.append("vdd vdd 0 {vdd}")
out.append(".param vcm = {vdd - 0.36}")
out.append("")
out.append("* NFOLD BIAS")
out.append("ibias vdd nbias 20u")
out.append("xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=2 ad=0.84 as=1.74 pd=6.56 ps=13.16")
out.append("")
out.append("* PREAMP STAND-IN")
out.append("* The input x is the node voltage of x, in LSB.")
out.append("vx x 0 dc 32 pwl(0 31.5 1n 31.5 1.1n 47.5)")
for k in range(17):
    if k == 8:
        out.append(f"bsrc{k}p src{k}p_dc 0 v = vcm + {HALF} * tanh((v(x) - {4*k}) / {SCALE})")
        out.append(f"bsrc{k}n src{k}n_dc 0 v = vcm - {HALF} * tanh((v(x) - {4*k}) / {SCALE})")
        out.append(f"vac{k}p src{k}p src{k}p_dc dc 0 ac 0.5")
        out.append(f"vac{k}n src{k}n src{k}n_dc dc 0 ac 0.5 180")
    else:
        out.append(f"bsrc{k}p src{k}p 0 v = vcm + {HALF} * tanh((v(x) - {4*k}) / {SCALE})")
        out.append(f"bsrc{k}n src{k}n 0 v = vcm - {HALF} * tanh((v(x) - {4*k}) / {SCALE})")
    out.append(f"xrsrc{k}p src{k}p p{k}p 0 sky130_fd_pr__res_high_po w=1 l=21")
    out.append(f"xrsrc{k}n src{k}n p{k}n 0 sky130_fd_pr__res_high_po w=1 l=21")
out.append("")
out.append("* BANK")
ports = ["vdd", "0", "nbias"] + [f"p{k}{s}" for k in range(17) for s in "pn"] + [f"s{i}{s}" for i in range(16) for s in "pn"]
lines = []; cur = "xdut"
for p in ports:
    if len(cur) + len(p) + 1 > 100:
        lines.append(cur); cur = "+"
    cur += " " + p
lines.append(cur + " folder_bank")
out += lines
out.append("")
out.append("* FINE COMPARATOR INPUTS")
out.append("vcmp cmp 0 0.3")
for i in range(16):
    for s in "pn":
        out.append(f"xcmp{i}{s} cmp s{i}{s} cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16")
out.append("")
out.append(".save " + " ".join(f"v(s{i}{s})" for i in range(16) for s in "pn") + " v(p8p) v(p8n)")
out.append("")
out.append(".control")
out.append("set num_threads=1")
out.append("")
out.append("* CROSSINGS")
out.append("dc vx -2 66 0.02")
for i in range(16):
    out.append(f"let d{i} = v(s{i}p) - v(s{i}n)")
out.append("let errmax = 0")
out.append("let errsum = 0")
n = 0
for i in range(16):
    for m in range(4):
        ideal = i + 16 * m
        if ideal == 0:
            continue
        name = f"cross_s{i}_{ideal}_lsb"
        out.append(f"let {name} = 999")
        out.append(f"meas dc {name} when d{i}=0 from={ideal-1.5} to={ideal+1.5}")
        out.append(f"let err = abs({name} - {ideal})")
        out.append("let errmax = (err > errmax) ? err : errmax" if False else "if err > errmax\n  let errmax = err\nend")
        out.append("let errsum = errsum + err * err")
        n += 1
assert n == 63, n
out.append(f"let errrms = sqrt(errsum / {n})")
out.append("let scm = (v(s0p) + v(s0n)) / 2")
out.append("meas dc out_cm_v find scm at=32")
out.append("let s0_lo_v = 0")
out.append("let s0_hi_v = 0")
out.append("meas dc s0_lo_v find d0 at=47.45")
out.append("meas dc s0_hi_v find d0 at=47.55")
out.append("let slope = abs(s0_hi_v - s0_lo_v) / 0.1")
out.append("let tol = 0.05 * slope")
out.append("set tolerance = \"$&tol\"")
out.append("echo \"crossing_error_max_lsb = $&errmax\"")
out.append("echo \"crossing_error_rms_lsb = $&errrms\"")
out.append("let slope_mv = slope * 1000")
out.append("echo \"s0_slope_mv_per_lsb = $&slope_mv\"")
out.append("")
out.append("* BANDWIDTH AT X = 32")
out.append("alter vx dc = 32")
out.append("ac dec 40 1meg 10g")
out.append("let gain = abs(v(s0p) - v(s0n))")
out.append("let gain_dc = 0")
out.append("let f3db_hz = 0")
out.append("let bank_gain_dc = 0")
out.append("let bank_f3db_hz = 0")
out.append("meas ac gain_dc find gain at=1meg")
out.append("let gain_3db = gain_dc / sqrt(2)")
out.append("meas ac f3db_hz when gain=gain_3db fall=1")
out.append("let f3db_mhz = f3db_hz / 1e6")
out.append("let bank_gain = gain / abs(v(p8p) - v(p8n))")
out.append("meas ac bank_gain_dc find bank_gain at=1meg")
out.append("let bank_gain_3db = bank_gain_dc / sqrt(2)")
out.append("meas ac bank_f3db_hz when bank_gain=bank_gain_3db fall=1")
out.append("let bank_f3db_mhz = bank_f3db_hz / 1e6")
out.append("echo \"f3db_mhz = $&f3db_mhz\"")
out.append("echo \"bank_f3db_mhz = $&bank_f3db_mhz\"")
out.append("")
out.append("* FOLD STEP 31.5 TO 47.5")
out.append("* Settling runs from the middle of the x edge until S0 stays within 0.05 LSB of its final value,\n* 0.05 LSB being taken from the S0 slope at its x = 48 crossing.")
out.append("tran 5p 12n")
out.append("let s0 = v(s0p) - v(s0n)")
out.append("let s0_final_v = 0")
out.append("let t_settle_s = 12n")
out.append("meas tran s0_final_v avg s0 from=11n to=12n")
out.append("let s0_error = abs(s0 - s0_final_v) - $tolerance")
out.append("meas tran t_settle_s when s0_error=0 cross=last")
out.append("let settle_ns = (t_settle_s - 1.05n) * 1e9")
out.append("echo \"settle_ns = $&settle_ns\"")
out.append(".endc")
out.append("")
out.append(".end")
print("\n".join(out))
