# Test case of tests/test_inputs.py: the reference change set with `temperature` beside `temp`.
# escarp.changes.load must refuse it rather than build at 27 C.
name = "change_unknown_key"
process = "tt"
temp = 27
temperature = 125
vdd = 1.80
reltol = 1e-3
method = "trap"
maxstep_ps = 10
