* escarp deck clkbuf_edge: far-end edges of {cell} into a pi RC load (C1-R-C2), one corner
* Written by escarp.waveforms from escarp/decks/clkbuf_edge.sp; {job}
* One analysis a clkbuf setup (edge, input ramp, C1, R, C2), each after alterparam and reset, so that
* a setup's edge does not depend on which other setups share the job.
.lib {models} {section}
.include {netlist}
.temp {temp}
* The stimulus's own solver options, the same for every option set of a corner: a change of
* reltol or method under test must not change the test case it is judged on.
{options}
* The input ramp holds the collinear points off_dyadic would add (a third of a step before each
* corner), so that every setup has the same five-point source.
.param v0={v0} v1={v1} vm={vm} t1={t1} t2={t2} t3={t3} t4={t4} c1={c1} r={r} c2={c2}
Vvpwr VPWR 0 {vdd}
Vvgnd VGND 0 0
Vvpb VPB 0 {vdd}
Vvnb VNB 0 0
Va a 0 pwl(0 {{v0}} {{t1}} {{v0}} {{t2}} {{v0}} {{t3}} {{vm}} {{t4}} {{v1}})
Xbuf {ports} {cell}
C1 near 0 {{c1}}
R1 near far {{r}}
C2 far 0 {{c2}}
.control
* 13 significant digits: a step near a breakpoint can be 1e-17 s at 10 ns
set numdgt=12
set wr_singlescale
set wr_vecnames
save {saves}
{points}
.endc
.end
