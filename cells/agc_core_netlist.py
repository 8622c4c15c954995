#!/usr/bin/env python3
"""Gain core netlist from one stage template"""
import sys
from pathlib import Path

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent / "agc_core.spice"

SQ = "w=5u l=3u"
PX, PXC = "w=2.7u l=0.5u", "w=1.4u l=0.35u"
PO, POC = "w=6u l=0.5u ng=2", "w=2.1u l=0.35u"
NX = "w=6u l=1.5u"
PU, PUC = "w=2.4u l=0.5u", "w=0.52u l=0.35u"
NU, NUC = "w=1.8u l=1u", "w=0.8u l=0.35u"
PY9, PYC9 = "w=9u l=1u ng=9", "w=1.8u l=0.35u"
PY10, PYC10 = "w=10u l=1u ng=10", "w=2u l=0.35u"
NCTL = "w=1.5u l=2u"
NYB = "w=16u l=4u ng=4"
WEIGHT = {3: 4, 2: 6}
NZ, NZC = "w=2u l=1u", "w=0.6u l=0.35u"

lines = []
add = lines.append


def mult(m):
    return f" m={m}" if m > 1 else ""


def pdiode(name, node, size, csize, m=1):
    add(f"xmd{name} {node}m {node} VDD VDD sg13_lv_pmos {size}{mult(m)}")
    add(f"xmdc{name} {node} PC {node}m VDD sg13_lv_pmos {csize}{mult(m)}")


def ndiode(name, node, size, csize, m=1):
    add(f"xmd{name} {node}m {node} VSS VSS sg13_lv_nmos {size}{mult(m)}")
    add(f"xmdc{name} {node} NC {node}m VSS sg13_lv_nmos {csize}{mult(m)}")


def pcopy(name, gate, drain, size, csize, m=1):
    add(f"xmp{name} P{name}m {gate} VDD VDD sg13_lv_pmos {size}{mult(m)}")
    add(f"xmpc{name} {drain} PC P{name}m VDD sg13_lv_pmos {csize}{mult(m)}")


def ncopy(name, gate, drain, size, csize, m=1):
    add(f"xmn{name} N{name}m {gate} VSS VSS sg13_lv_nmos {size}{mult(m)}")
    add(f"xmnc{name} {drain} NC N{name}m VSS sg13_lv_nmos {csize}{mult(m)}")


def pr(name, drain, fingers, cw):
    """IREF copy in 2 um fingers, L trimmed to the 8 um unit's density."""
    pcopy(name, "PR", drain, f"w={2 * fingers}u l=2.15u ng={fingers}", f"w={cw}u l=0.35u")


add("* Gain core")
add("* Typed out by cells/agc_core_netlist.py. Change the script and run it again.")
add(".include agc_mult.spice")
add("")
add(".subckt agc_core VDD VSS IN VCM ICTL ICORE NB PB NC PC NR PR ENI ENB")
add("")
add("* switch the cell rail")
add("* short channel to block leakage in power-down, 10u for a drop of a few mV at 76 uA")
add("xmsw VDDQ ENB VDD VDD sg13_lv_pmos w=10u l=0.13u")
add("")
add("* hold the PMOS cascode gate")
add("* PC comes from about 80 kOhm in the bias block and 52 cascodes here load it. Their")
add("* gate charge carried signal from the later stages back into the input copies, a")
add("* doublet near 10 MHz. 2 pF puts the line's pole near 1 MHz")
add("xcpc PC VDD cap_cmim w=36u l=36u")
add("")
add("* make VTOP from a replica cell at Io")
add("* M1r and M2r are squaring devices with M2r's drain on the cell rail, so VTOP includes")
add("* its DIBL; M3r under an M4 copy, as in the cells, senses that M1r carries Io")
add("* Io = 1.5 IREF: six 2u fingers of the PR unit's density, short switch in series")
add("xmvs VTOPS ENB VDD VDD sg13_lv_pmos w=2u l=0.13u")
add("xmvp VTOP PR VTOPS VDD sg13_lv_pmos w=12u l=2.15u ng=6")
add("xmv4 VTOP VTOP VTOPK VSS sg13_lv_nmos w=4u l=0.5u")
add(f"xmv3 VTOPK VTOPR VSS VSS sg13_lv_nmos {SQ}")
add(f"xmv2 VDDQ VTOP VTOPR VSS sg13_lv_nmos {SQ}")
add(f"xmv1 VTOPR VTOPR VSS VSS sg13_lv_nmos {SQ}")
add("xmvoff VTOP ENB VSS VSS sg13_lv_nmos w=1u l=0.13u")
add("")
add("* local NMOS line at IREF")
add("* 0.5u fingers at L = 3u put VGS near 0.36 V, so the LV cascode fits and every copy")
add("* runs at the diode's VDS")
pr("ni", "NI", 4, 0.55)
ndiode("ni", "NI", "w=2u l=3u ng=4", "w=1.3u l=0.5u")
add("")
add("* bias the input follower at 2B")
add("* B = 2.5 IREF = 1.67 Io covers the X peak and leaves B - 1.4 Io for Ybar at the top clamp")
add("* Mx: ten fingers in weak inversion (gm/ID 22, L = 0.35u tt table) for a fast IN pole")
add("* My: four 1.3u fingers at L = 2u, the copies below two fingers each. Narrow for")
add("* FB: with 2u fingers FB fell to 0.33 V at ff, 85 C, 1.08 V, worst-case resistors, and")
add("* Mx had 60 mV of VDS; 1.3u lifts FB by 50 mV with less gate charge, where L = 3u cost")
add("* 0.5 MHz of bandwidth and raised THD")
pr("fb", "FB", 20, 2.7)
add("xmfx FB VB IN VSS sg13_lv_nmos w=20u l=0.35u ng=10")
add("xmfy IN FB VSS VSS sg13_lv_nmos w=5.2u l=2u ng=4")
add("xmfoff FB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u")
add("")
add("* copy half the input current, B + IN/2")
add("* cascodes at Mx's density hold each copy's drain at IN's voltage")
for k in (4, 3, 2, 1, 0):
    add(f"xmhy{k} H{k} FB VSS VSS sg13_lv_nmos w=2.6u l=2u ng=2")
    add(f"xmhx{k} S{k} VB H{k} VSS sg13_lv_nmos w=10u l=0.35u ng=5")
add("")
add("* replicate the input voltage on VCM")
add("* a fifth of the follower at Mx's density, sources up to 3 uA")
pr("rb", "RB", 4, 0.55)
add("* Mry at short L for its threshold: RB, its VGS, keeps Mrx saturated at ff, 85 C, where")
add("* a 2u/2u sink left it 65 mV in triode and the replica's loop gain near 1. Mrx then sees")
add("* about 0.2 V more VDS than Mx, and 3 kOhm takes back the 10 mV that its DIBL adds to VCM;")
add("* 20u x 20u on RB keeps the loop's margin with the faster sink")
add("xmrx RB VB RXS VSS sg13_lv_nmos w=4u l=0.35u ng=2")
add("xrrx RXS VCM VSS rppd w=0.5u l=5.5u")
add("xmry VCM RB VSS VSS sg13_lv_nmos w=0.5u l=0.13u")
add("xccr RB VSS cap_cmim w=20u l=20u")
add("")
add("* set the follower gate")
add("* IREF through 78 kOhm puts IN near 0.23 V: My saturated at 24 uA, Mx at 4 uA")
add("* 1.9 pF keeps VB quiet. The cascodes' gates on VB see their sources swing by about")
add("* 8 mV/uA, and with 0.9 pF VB followed IN above its 2 MHz pole, so Mx's gate moved")
add("* with its source and the input follower's loop gain peaked with a phase lead")
pr("vb", "VB", 4, 0.55)
add("xmbx VB VB VBL VSS sg13_lv_nmos w=4u l=0.35u ng=2")
add("xrbl VBL VSS VSS rppd w=0.5u l=150u")
add("xmboff VB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u")
add("xcvb VB VSS cap_cmim w=36u l=36u")
add("")
add("* take the control current")
add("* W = 1.5u at L = 2u holds ICTL between 0.3 and 0.6 V from 0.8 to 2.4 Io at every corner")
ndiode("ctl", "ICTL", NCTL, "w=3u l=0.35u")
add("")
add("* control rep YP = ICTL + B - Io")
add("* B - Io = IREF from the local line; a P copy feeds YN for the sinks into cells C")
ncopy("yp1", "ICTL", "YP", NCTL, "w=3u l=0.35u")
ncopy("yp2", "NI", "YP", "w=2u l=3u ng=4", "w=1.3u l=0.5u")
pdiode("yp", "YP", PY10, PYC10)
pcopy("yn", "YP", "YN", PY10, PYC10)
add(f"xmyn YN YN VSS VSS sg13_lv_nmos {NYB}")
add("")
add("* control rep YBP = B + Io - ICTL")
add("* 20 IREF fingers less a copy of YP, so YP + YBP = 2B does not depend on ICTL")
add("* YN and YBN at L = 4u: the cell nodes move 50 mV with Ic, long channels keep the sinks")
ncopy("ybp1", "NI", "YBP", "w=10u l=3u ng=20", "w=6.5u l=0.5u")
pcopy("ybp2", "YP", "YBP", PY10, PYC10)
pdiode("ybp", "YBP", PY10, PYC10)
pcopy("ybn", "YBP", "YBN", PY10, PYC10)
add(f"xmybn YBN YBN VSS VSS sg13_lv_nmos {NYB}")
add("")

for k in (4, 3, 2, 1):
    add(f"* stage {k}: sum node S{k}, signal copies")
    if k == 4:
        add("* PMOS at L = 0.5u, gm/ID 10 at B (tt table) for speed, LV cascode at PC")
        add("* XN at L = 1.5u puts VGS near the cell node, so its uncascoded copies match")
    pdiode(f"s{k}", f"S{k}", PX, PXC)
    pcopy(f"xa{k}", f"S{k}", f"A{k}", PX, PXC)
    pcopy(f"xc{k}", f"S{k}", f"C{k}", PX, PXC)
    pcopy(f"xn{k}", f"S{k}", f"XN{k}", PX, PXC)
    add(f"xmxn{k} XN{k} XN{k} VSS VSS sg13_lv_nmos {NX}")
    add(f"xmxb{k} B{k} XN{k} VSS VSS sg13_lv_nmos {NX}")
    add(f"xmxd{k} D{k} XN{k} VSS VSS sg13_lv_nmos {NX}")
    add("")
    add(f"* stage {k}: control copies")
    if k == 4:
        add("* a: B + X - (B - Ic), b: (B - Ic) - (B + X), c: B + X - (B + Ic), d: (B + Ic) - (B + X)")
    add(f"xmya{k} A{k} YBN VSS VSS sg13_lv_nmos {NYB}")
    pcopy(f"yb{k}", "YBP", f"B{k}", PY10, PYC10)
    add(f"xmyc{k} C{k} YN VSS VSS sg13_lv_nmos {NYB}")
    pcopy(f"yd{k}", "YP", f"D{k}", PY10, PYC10)
    add("")
    outp = "S3" if k == 4 else f"P{k}"
    add(f"* stage {k}: multiplier")
    add(f"xmul{k} VDDQ VSS VTOP A{k} B{k} C{k} D{k} {outp} Q{k} agc_mult")
    add("")
    add(f"* stage {k}: weighted output into S{k - 1}")
    if k == 4:
        add("* units of IREF at L = 0.5u (PMOS) and 1u (NMOS); cells A and B sink straight")
        add("* from S3, so only the C and D pair needs a mirror")
    elif k == 3:
        add("* weight 4/3: four units against three")
    elif k == 2:
        add("* weight 2: six units against three")
    else:
        add("* subtract at 1:1 into Z first, the weight of 4 costs less on a small bias")
    pdiode(f"q{k}", f"Q{k}", PU, PUC, m=3)
    if k == 4:
        pcopy("q4", "Q4", "S3", PU, PUC, m=3)
    elif k == 1:
        pdiode("p1", "P1", PU, PUC, m=3)
        pcopy("p1", "P1", "Z", PU, PUC, m=3)
        pcopy("q1", "Q1", "N1", PU, PUC, m=3)
        ndiode("n1", "N1", NU, NUC, m=3)
        ncopy("n1", "N1", "Z", NU, NUC, m=3)
        add("")
        add("* stage 1: scale the difference by 4 around Bm")
        add("* Bm = 1.5 IREF: 0.75 IREF starved Z at the top of the window in a mismatch sample")
        pr("zb", "Z", 6, 0.8)
        ndiode("z", "Z", NZ, NZC)
        ncopy("z", "Z", "S0", NZ, NZC, m=4)
        pr("zo", "S0", 24, 3.2)
    else:
        w = WEIGHT[k]
        pcopy(f"q{k}", f"Q{k}", f"S{k - 1}", PU, PUC, m=w)
        pdiode(f"p{k}", f"P{k}", PU, PUC, m=3)
        pcopy(f"p{k}", f"P{k}", f"N{k}", PU, PUC, m=3)
        ndiode(f"n{k}", f"N{k}", NU, NUC, m=3)
        ncopy(f"n{k}", f"N{k}", f"S{k - 1}", NU, NUC, m=w)
    add("")

add("* push-pull output")
add("* S0 carries 1.5 IREF above B so that the output swing clears the DC offsets")
add("* PMOS at twice PX for 50 mV margin with ICORE at 0.65 V, ss_cold")
pdiode("s0", "S0", PO, POC)
pcopy("o", "S0", "ICORE", PO, POC)
ncopy("s0b", "NI", "S0", "w=2.5u l=3u ng=5", "w=1.7u l=0.5u")
ncopy("o", "NI", "ICORE", "w=7.5u l=3u ng=15", "w=5u l=0.5u")
add("")
add(".ends agc_core")
OUT.write_text("\n".join(lines) + "\n")
print(f"wrote {OUT}")
