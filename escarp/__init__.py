"""escarp-bench: current-source models and NLDM Liberty of sky130_fd_sc_hd sequential cells, from ngspice."""

# Part of every cache key (DR1): bump when a deck template or a measurement changes meaning.
CODE_VERSION = "0.1.0"
