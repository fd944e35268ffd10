# Committed Liberty samples

`lib/<corner>/<cell>.lib` are copies of `build/out/<corner>/<cell>.lib`, made by `make samples`
(which runs `make run` first) and committed. Each file's first comment names its generator
(escarp.build), the change set, the code version and the ngspice version of the build that wrote it.
`signoff run signoff/escarp.toml` holds them to a fresh build ([[rebuilt]]: Liberty figures within
1% or 0.5 ps). After a change that moves a figure, run `make samples` and commit the result with it.
