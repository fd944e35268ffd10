* escarp deck clkbuf_edge: far-end edges of {cell} into a pi RC load (C1-R-C2), one corner
* Written by escarp.waveforms from escarp/decks/clkbuf_edge.sp; {job}
.lib {models} {section}
.include {netlist}
.temp {temp}
* Fix the options per corner, so that an option set under test never changes its own test case
{options}
* Input ramp with the third-step points
.param v0={v0} v1={v1} vm={vm} t1={t1} t2={t2} t3={t3} t4={t4} c1={c1} r={r} c2={c2}
* Supplies
Vvpwr VPWR 0 {vdd}
Vvgnd VGND 0 0
Vvpb VPB 0 {vdd}
Vvnb VNB 0 0
* Clock ramp and pi load
Va a 0 pwl(0 {{v0}} {{t1}} {{v0}} {{t2}} {{v0}} {{t3}} {{vm}} {{t4}} {{v1}})
Xbuf {ports} {cell}
C1 near 0 {{c1}}
R1 near far {{r}}
C2 far 0 {{c2}}
.control
* Print 13 digits, because a step near a breakpoint can be 1e-17 s at 10 ns
set numdgt=12
set wr_singlescale
set wr_vecnames
save {saves}
{points}
.endc
.end
