#!/usr/bin/env python3
# writes circuits/pfd_dac.sp, whose 32 unit cells are repetitive
from pathlib import Path

UNITS = 32
sel_ports = " ".join(f"sel{j}" for j in range(UNITS - 1, -1, -1))
local = []

def dev(name, d, g, s, b, model, nfin, m=1, note="", l=None):
    f = nfin * m
    size = f"nfin={nfin}" + (f" m={m}" if m > 1 else "") + (f" l={l}" if l else "")
    line = f"{name} {d} {g} {s} {b} {model} {size} delvtrand={{dvt({f})}}"
    if not note:
        note = "minimum logic size" if (nfin, m) == (2, 1) else "light load, one fin" if nfin == 1 else "drive"
    return line + f" $ {note}"

def nmos(name, d, g, s, nfin=2, m=1, model="nmos_lvt", note="", l=None):
    return dev(name, d, g, s, "vss", model, nfin, m, note, l)

def pmos(name, d, g, s, nfin=2, m=1, model="pmos_lvt", note="", l=None):
    return dev(name, d, g, s, "vdd", model, nfin, m, note, l)

def inv(name, a, y, nfin=2, m=1, note=""):
    return [pmos(f"NP{name}", y, a, "vdd", nfin, m, note=note), nmos(f"NN{name}", y, a, "vss", nfin, m, note=note)]

def tg(name, a, y, gn, gp, note=""):
    return [nmos(f"NN{name}", y, gn, a, note=note or "minimum pass gate"), pmos(f"NP{name}", y, gp, a, note=note or "minimum pass gate")]

def tspc(p, d, ck, q):
    local.extend([f"{p}_p1", f"{p}_s1", f"{p}_s2", f"{p}_n2", f"{p}_qb", f"{p}_n4", q])
    return [
        pmos(f"NP{p}1", f"{p}_p1", d, "vdd", note="min size, runs at the vco rate"),
        pmos(f"NP{p}2", f"{p}_s1", ck, f"{p}_p1"),
        nmos(f"NN{p}1", f"{p}_s1", d, "vss"),
        pmos(f"NP{p}3", f"{p}_s2", ck, "vdd"),
        nmos(f"NN{p}2", f"{p}_s2", f"{p}_s1", f"{p}_n2"),
        nmos(f"NN{p}3", f"{p}_n2", ck, "vss"),
        pmos(f"NP{p}4", f"{p}_qb", f"{p}_s2", "vdd"),
        nmos(f"NN{p}4", f"{p}_qb", ck, f"{p}_n4"),
        nmos(f"NN{p}5", f"{p}_n4", f"{p}_s2", "vss"),
        pmos(f"NP{p}k", f"{p}_qb", q, "vdd", nfin=1, model="pmos_rvt", note="weak keeper, defines qb while the clock is low"),
    ] + inv(f"{p}q", f"{p}_qb", q)

def cell(p, ck, ub, q, keeper_note=""):
    local.extend([f"{p}_p1", f"{p}_x", ub, f"{p}_n2", q])
    return [
        pmos(f"NP{p}1", f"{p}_p1", ck, "vdd", note="edge-set state, reset by rst"),
        pmos(f"NP{p}2", f"{p}_x", "rst", f"{p}_p1"),
        nmos(f"NN{p}1", f"{p}_x", "rst", "vss"),
        pmos(f"NP{p}3", ub, f"{p}_x", "vdd"),
        nmos(f"NN{p}2", ub, ck, f"{p}_n2"),
        nmos(f"NN{p}3", f"{p}_n2", f"{p}_x", "vss"),
        pmos(f"NP{p}k", ub, q, "vdd", nfin=1, model="pmos_rvt", note="weak keeper, holds the idle state"),
    ] + inv(f"{p}q", ub, q)

out = []
out.append(f".subckt pfd_dac ref divout ckr {sel_ports} swap hold rstb upb ni np vbi vbp div1 vdd vss")
out.append("")
out.append("* retiming flops and swap multiplexers")
out += inv("swb", "swap", "swapb")
local.append("swapb")
out += tspc("fa", "fa_d", "ckr", "fa_q")
out += tspc("fb", "fb_d", "ckr", "fb_q")
out += tg("da0", "divout", "fa_d", "swapb", "swap", note="d inputs: swap=1 makes flop b the div0 flop")
out += tg("da1", "fb_q", "fa_d", "swap", "swapb")
out += tg("db0", "fa_q", "fb_d", "swapb", "swap")
out += tg("db1", "divout", "fb_d", "swap", "swapb")
out += tg("oa0", "fa_q", "div0", "swapb", "swap", note="outputs follow the same swap")
out += tg("oa1", "fb_q", "div0", "swap", "swapb")
out += tg("ob0", "fb_q", "dv1", "swapb", "swap")
out += tg("ob1", "fa_q", "dv1", "swap", "swapb")
local += ["fa_d", "fb_d", "div0", "dv1"]
out.append("")
out.append("* logic clock, with a matching load on div0")
out += inv("do1", "dv1", "dvb")
out += inv("do2", "dvb", "div1", m=2, note="drives the logic clock")
out += inv("dd1", "div0", "dummy0", note="dummy, equal load on div0")
local += ["dvb", "dummy0"]
out.append("")
out.append("* up and start states")
out += cell("cu", "ref", "ubu", "up")
out += cell("c0", "div0", "ub0", "q0")
out += cell("c1", "dv1", "ub1", "q1")
out.append("")
out.append("* start drivers, paths a and b must stay identical")
out += inv("a2", "q0", "a2")
out += inv("a3", "a2", "a3", m=2, note="predriver of a 32-gate line")
out += inv("b2", "q1", "b2")
out += inv("b3", "b2", "b3", m=2, note="predriver of a 32-gate line")
out += [pmos("NPna1", "boxb", "a3", "vdd", m=4, note="drives 32 unit gates"),
        pmos("NPna2", "boxb", "dn1e", "vdd", m=4, note="drives 32 unit gates"),
        nmos("NNna1", "boxb", "dn1e", "na", m=4, note="drives 32 unit gates"),
        nmos("NNna2", "na", "a3", "vss", m=4, note="drives 32 unit gates")]
out += [pmos("NPnb1", "dn1b", "b3", "vdd", m=4, note="same gate as boxb, one input tied high"),
        pmos("NPnb2", "dn1b", "vdd", "vdd", m=4, note="same as the boxb gate"),
        nmos("NNnb1", "dn1b", "vdd", "nb", m=4, note="same as the boxb gate"),
        nmos("NNnb2", "nb", "b3", "vss", m=4, note="same as the boxb gate")]
out += inv("n0", "q0", "dn0b", m=2, note="releases the unit pull-downs two stages early")
out += inv("n1", "q1", "dn1e", m=2, note="equal load on q1")
local += ["a2", "a3", "b2", "b3", "boxb", "dn1b", "na", "nb", "dn0b", "dn1e"]
out.append("")
out.append("* box width w: the reset waits for the up state through an rc delay")
out.append("Rw up rw {180k*rfactor}")
out.append("Cw rw vss {5f*cfactor}")
out += inv("w1", "rw", "w1", nfin=1, note="slow input, keep the crowbar current small")
out += inv("w2", "w1", "w2")
out += inv("w3", "w2", "updb")
local += ["rw", "w1", "w2", "updb"]
out.append("")
out.append("* reset")
out += [pmos("NPe1", "e1", "updb", "vdd"), pmos("NPe2", "e", "dn1e", "e1"),
        nmos("NNe1", "e", "updb", "vss"), nmos("NNe2", "e", "dn1e", "vss")]
out += inv("rb", "rstb", "rstbb", nfin=1)
out += [pmos("NPr1", "r1", "rstbb", "vdd"), pmos("NPr2", "r2", "hold", "r1"), pmos("NPr3", "rstn", "e", "r2"),
        nmos("NNr1", "rstn", "rstbb", "vss"), nmos("NNr2", "rstn", "hold", "vss"), nmos("NNr3", "rstn", "e", "vss")]
out += inv("rs", "rstn", "rst", m=2, note="drives six reset gates")
out += inv("ub", "up", "upb", m=2, note="drives both up switches")
local += ["e1", "e", "rstbb", "r1", "r2", "rstn", "rst", "up"]
out.append("")
out.append("* unit cells: sel=1 starts at div0 from the sel rail, sel=0 at div1 from vdd")
for j in range(UNITS):
    out.append(pmos(f"NPua{j}", f"pulse{j}", "boxb", f"sel{j}", nfin=1, note="start at div0, one fin"))
    out.append(pmos(f"NPus{j}", f"m{j}", "vss", "vdd", nfin=3, m=2, model="pmos_rvt", note="same as the sel buffer pull-up"))
    out.append(pmos(f"NPub{j}", f"pulse{j}", "dn1b", f"m{j}", nfin=1, note="start at div1, one fin"))
    out.append(nmos(f"NNuo{j}", f"pulse{j}", "dn0b", "vss", nfin=1, note="stop at the reset, one fin"))
    out.append(nmos(f"NNmi{j}", "ni", "vbi", f"xi{j}", nfin=2, note="integral unit sink, 2 fins"))
    out.append(nmos(f"NNsi{j}", f"xi{j}", f"pulse{j}", "vss", nfin=1, note="switch in the source, full gate drive"))
    out.append(nmos(f"NNmp{j}", "np", "vbp", f"xp{j}", nfin=2, note="proportional unit sink, 2 fins"))
    out.append(nmos(f"NNsp{j}", f"xp{j}", f"pulse{j}", "vss", nfin=1, note="switch in the source, full gate drive"))
    local += [f"pulse{j}", f"m{j}", f"xi{j}", f"xp{j}"]
out.append("")
out.append("* wire load")
seen = []
for net in local:
    if net not in seen:
        seen.append(net)
for net in seen:
    out.append(f"C{net} {net} vss {{cwire*cfactor}}")
out.append(".ends pfd_dac")
text = "* generated by circuits/gen_pfd_dac.py, edit that script instead\n" + "\n".join(out) + "\n"
Path(__file__).with_name("pfd_dac.sp").write_text(text)
print(len([l for l in out if l.startswith("N")]), "devices")
