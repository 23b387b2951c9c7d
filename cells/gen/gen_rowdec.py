#!/usr/bin/env python3
"""Type cells/rk_rowdec.spice, the row decoder (flat, one device a line with its reason).
Run: python3 cells/gen/gen_rowdec.py [sizes.json [output]]; the chosen sizes (W, L in um) are the
defaults in S below. Notes and figures: doc/blocks/rk_rowdec.md."""
import os
import sys, json
S = dict(
 ainv_n=(0.30,0.13), ainv_p=(0.30,0.20),
 nr_n=(0.30,0.13), nr_p=(0.40,0.20),
 foot=(1.00,0.13), ls_nd=(1.00,0.13), ls_pu=(0.15,0.13),
 ls_pur=(0.15,0.13), hd_nd=(1.50,0.25), hd_pu=(0.30,0.13), drvr_n=(2.00,0.13), drvr_p=(2.00,0.13), ls_pa=(0.80,0.15), ls_no=(0.40,0.13),
 n2_n=(0.80,0.13), n2_p=(0.60,0.13),
 drv_n=(2.00,0.13), drv_p=(1.50,0.13), hdr=(4.00,0.15),
)
# the sizes chosen at the five corners (doc/blocks/rk_rowdec.md)
S.update({"foot": [1.5, 0.13], "ls_nd": [1.0, 0.25], "ls_pa": [1.0, 0.13], "n2_p": [0.5, 0.13], "n2_n": [1.0, 0.13], "drv_p": [2.0, 0.13], "drvr_p": [0.7, 0.13], "drvr_n": [0.7, 0.13], "ndum": [3], "ncd": [0]})
if len(sys.argv)>1: S.update(json.loads(open(sys.argv[1]).read()))
def fmt(w,l):
    # fingers of at most 1.0 um
    ng=1
    cw=round(w*100)
    while cw/ng>100 or cw%ng: ng+=1
    assert cw/ng>=15
    return f"w={w:.2f}u l={l:.2f}u ng={ng}"
out=[]
def m(name,d,g,s,kind,key,why):
    w,l=S[key]
    b = "VSS" if kind=="n" else dom
    out.append(f"{name:10s} {d:8s} {g:8s} {s:8s} {b:4s} sg13_lv_{kind}mos {fmt(w,l):28s} $ {why}")
dom="VDD"
H = """* rk_rowdec: row decoder and level-shifting word-line driver (WL0..WL15, RWL)
* WLEN alone starts and ends the word line: a static VDD predecode of AL0..AL3, one split-input level
* shifter per predecoded line gated by WLEN, then a VPP NAND2 and driver per row; RWL copies a row.
"""
out.append(H)
out.append(".subckt rk_rowdec AL0 AL1 AL2 AL3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VPP VSS")
out.append("\n* ---- address complements (VDD); off device in hold depends on the address, so a long pMOS")
for i in range(4):
    m(f"XPAI{i}",f"ALB{i}",f"AL{i}","VDD","p","ainv_p","complement only, settles before WLEN; long L for hold leakage")
    m(f"XNAI{i}",f"ALB{i}",f"AL{i}","VSS","n","ainv_n","complement only; a narrower nMOS would leak no less on this kit")
def shifter(tag,k,o,da,vg):
    ob=f"HB{tag}{k}" if tag!="R" else "HRB"
    out.append(f"* predecoding level shifter: {ob} low and {o} at VPP when WLEN and {da}")
    m(f"XLND{tag}{k}",ob,da,vg,"n","ls_nd","split input: predecoded address device on the group's WLEN foot (two in series)")
    m(f"XLPU{tag}{k}",ob,"WLEN","VPP","p","ls_pu" if tag!="R" else "ls_pur","WLEN-gated pull-up: gate-source only VDD-VPP while WLEN is up (the split input wins), full VPP on WLEN fall")
    m(f"XLPA{tag}{k}",f"LSA{tag}{k}",ob,"VPP","p","ls_pa","output pull-up, off in hold with VPP across: two in series")
    m(f"XLPC{tag}{k}",o,ob,f"LSA{tag}{k}","p","ls_pa","second of the stacked output pull-up; drives four NAND2 inputs")
    m(f"XLNO{tag}{k}",o,ob,"VSS","n","ls_no","output pull-down, gate at VPP: fast on WLEN fall, on in hold")
def nor2(tag,k,y,a1,a0):
    out.append(f"* static address predecode {y} = not {a1} and not {a0}")
    m(f"XDP1{tag}{k}",f"DS{tag}{k}",a1,"VDD","p","nr_p","pull-up, two in series, long: off in hold for three lines of four")
    m(f"XDP0{tag}{k}",y,a0,f"DS{tag}{k}","p","nr_p","pull-up, two in series, long")
    m(f"XDN1{tag}{k}",y,a1,"VSS","n","nr_n","pull-down: settles with the address, before WLEN")
    m(f"XDN0{tag}{k}",y,a0,"VSS","n","nr_n","pull-down")
out.append("\n* ---- static 2-bit address predecode (VDD): DA k high when AL[1:0]=k, DB k when AL[3:2]=k")
dom="VDD"
for k in range(4):
    nor2("A",k,f"DA{k}","ALB1" if k&2 else "AL1","ALB0" if k&1 else "AL0")
for k in range(4):
    nor2("B",k,f"DB{k}","ALB3" if k&2 else "AL3","ALB2" if k&1 else "AL2")
out.append("\n* ---- WLEN feet of the split inputs (VDD-level gates on the WLEN pin)")
m("XFA","VGA","WLEN","VSS","n","foot","WLEN foot of the A group: one of its four shifters fires at a time")
m("XFB","VGB","WLEN","VSS","n","foot","WLEN foot of the B group")
m("XFR","VGR","WLEN","VSS","n","foot","WLEN foot of the replica shifter, same size")
dom="VPP"
out.append("\n* ---- level shifters, one per predecoded line (VPP), split input at VDD")
for k in range(4):
    shifter("A",k,f"HA{k}",f"DA{k}","VGA")
for k in range(4):
    shifter("B",k,f"HB{k}",f"DB{k}","VGB")
out.append("* replica shifter: the same devices, address input tied to VDD, on its own foot VGR")
shifter("R",0,"HR","VDD","VGR")
for j in range(int(S.get("ncd",[3])[0])):
    m(f"XCD{j}","VPP","VSS","VGR","n","ls_nd",f"dummy split-input device (unselected line {j+2} of 4): same junction load on the foot")
out.append("* replica shifter load: three NAND2 gate loads (a real line carries four NAND2 inputs; trimmed for RWL tracking)")
for j in range(int(S.get("ndum",[3])[0])):
    m(f"XCN{j}","VSS","HR","VSS","n","n2_n",f"gate load of one NAND2 nMOS (trimmed replica load {j+1})")
    m(f"XCP{j}","VPP","HR","VPP","p","n2_p",f"gate load of one NAND2 pMOS (trimmed replica load {j+1})")
def row(name,ha,hb,wl):
    out.append(f"* {wl}: NAND2({ha}, {hb}) and driver")
    m(f"XNP{name}a",f"NW{name}",ha,"VPP","p","n2_p","NAND2 pull-up, on in hold; raises the driver gate on WLEN fall")
    m(f"XNP{name}b",f"NW{name}",hb,"VPP","p","n2_p","NAND2 pull-up, on in hold")
    m(f"XNN{name}a",f"NW{name}",ha,f"NS{name}","n","n2_n","NAND2 nMOS, both off in hold (stacked); two in series")
    m(f"XNN{name}b",f"NS{name}",hb,"VSS","n","n2_n","NAND2 nMOS, both off in hold (stacked)")
    m(f"XDP{name}",wl,f"NW{name}","VPW","p","drv_p" if name!="R" else "drvr_p","WL pull-up from the header rail VPW (stacked on the header in hold); 30 fF to 50% in about 0.2 ns at ss" if name!="R" else "RWL pull-up from VPW: the row driver scaled to RWL's 10 fF")
    m(f"XDN{name}",wl,f"NW{name}","VSS","n","drv_n" if name!="R" else "drvr_n","WL pull-down: 30 fF below 0.1 V about 0.1 ns after the NAND2 rises (ss)" if name!="R" else "RWL pull-down: the row driver scaled to RWL's 10 fF")
out.append("\n* ---- header of the WL drivers' pull-ups: off in hold, so the 17 off pull-ups are stacked on it")
out.append("* header gate: a shifter of its own on the replica's WLEN input (the replica shifter stays an exact copy)")
m("XHND","HG","VDD","VGR","n","hd_nd","split input of the header shifter on the replica's foot (no further load on the WLEN pin)")
m("XHPU","HG","WLEN","VPP","p","hd_pu","WLEN-gated pull-up of the header gate, as in the shifters, sized for the header's gate")
m("XHDR","VPW","HG","VPP","p","hdr","on while WLEN is up (its gate falls with the shifters, two stages before any NAND2 output); carries one WL and RWL")
out.append("\n* ---- rows: NAND2 of HA(i mod 4) and HB(i div 4), WL driver (VPP)")
for i in range(16):
    row(f"{i}",f"HA{i%4}",f"HB{i//4}",f"WL{i}")
out.append("* replica row: the same NAND2, its top input tied to VPP and HR on the bottom device (so its middle node starts charged, as in a row whose inputs rise together); driver scaled to RWL's 10 fF")
row("R","VPP","HR","RWL")
out.append(".ends rk_rowdec")
out.insert(0, "* generated by cells/gen/gen_rowdec.py; do not edit by hand")
open(sys.argv[2] if len(sys.argv)>2 else os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "rk_rowdec.spice"),"w").write("\n".join(out)+"\n")
