* Generator of tests/cases/wrdata_rc_ramp.dat beside it (ngspice 45: OMP_NUM_THREADS=1 ngspice -b wrdata_rc_ramp.sp, in its own run folder).
* Linear ramps 0 <-> 1.8 V in 100 ps into R = 10 kOhm, C = 10 fF (tau = 100 ps); no device models.
* tests/test_measure.py reruns this deck, checks the fresh file against the fixture and
* measures both edges against the closed form.
Vr inr 0 PWL(0 0 100p 1.8)
Rr inr outr 10k
Cr outr 0 10f
Vf inf 0 PWL(0 1.8 100p 0)
Rf inf outf 10k
Cf outf 0 10f
.control
tran 1p 400p
set wr_singlescale
set wr_vecnames
wrdata wrdata_rc_ramp.dat v(inr) v(outr) v(inf) v(outf)
.endc
.end
