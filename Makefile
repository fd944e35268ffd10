# escarp-bench: thin targets (architecture §8). `make run` is the main job; `make test` is what CI runs.
PY      ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
JOBS    ?=
J       := $(if $(JOBS),-j $(JOBS),)
export OMP_NUM_THREADS := 1
# The package is run from this folder (python -m), never through the editable install's path, so
# that a copy of the project (a signoff fault) runs its own, patched code.
ESCARP  := $(BIN)/python -m escarp.cli

.PHONY: venv run test unit signoff pending samples cases csm playback clean

$(BIN)/escarp: pyproject.toml
	$(PY) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e ".[test]"
	touch $@

venv: $(BIN)/escarp

# The embedded default: every cells/*.toml at changes/reference.toml.
run: venv
	$(ESCARP) build --change changes/reference.toml $(J)

# Unit tests; those that read a build (-m built) run after it, in `test`.
unit: venv
	$(BIN)/python -m pytest -v -m "not built"

signoff: run
	signoff run signoff/escarp.toml

pending: venv
	$(ESCARP) pending signoff/pending --root .

# Unit tests, the main job, signoff whole, then the list of what is unmet or not built; the list
# is printed even when signoff fails, and an accuracy gate standing on it fails the target.
test: unit run
	signoff run signoff/escarp.toml; s=$$?; $(ESCARP) medians; \
	$(ESCARP) pending signoff/pending --root .; p=$$?; \
	$(MAKE) --no-print-directory synth; y=$$?; $(BIN)/python -m pytest -v -m built; t=$$?; \
	echo "make test: signoff $$s, pending $$p, synth $$y, built-library tests $$t"; \
	test $$s -eq 0 -a $$p -eq 0 -a $$y -eq 0 -a $$t -eq 0

# The CLK-to-Q CSM of every cell (tables, fits, tau, .csm.json, .csm.sp); not yet part of `run`.
csm: venv
	$(ESCARP) csm --change changes/reference.toml $(J)

# Write the playback subcircuits again from the written CSM files (what a signoff fault of the
# playback writer rebuilds).
playback: venv
	for f in build/out/*/*.csm.json; do $(ESCARP) playback $$f || exit 1; done

# Unseen waveforms of the CSM bench, rendered per corner under tests/cases/<corner>/ (git-ignored, DR7).
cases: venv
	$(ESCARP) cases --change changes/reference.toml

# Commit these after a build: small Liberty samples that signoff's [[rebuilt]] holds to the fresh build.
samples: run
	mkdir -p lib/tt_027C_1v80
	cp build/out/tt_027C_1v80/*.lib lib/tt_027C_1v80/

clean:
	rm -rf build

# Yosys maps synth/gated_shift.v with the Liberty files `make run` wrote (architecture §6), then
# synth/check_mapped.py fails on any cell not of those files. -e '.*': every Yosys warning is an error.
# It reads what `make run` wrote and does not run the build again (the CSM fits and playback are not
# cached); a missing Liberty file fails it.
.PHONY: synth
synth: venv
	test -f build/out/tt_027C_1v80/sky130_fd_sc_hd__dfxtp_1.lib -a -f build/out/tt_027C_1v80/sky130_fd_sc_hd__dlclkp_2.lib
	rm -f build/synth/gated_shift.mapped.v build/synth/gated_shift.mapped.json build/synth/stat.txt
	mkdir -p build/synth
	yosys -q -e '.*' -l build/synth/yosys.log -p "tcl synth/map.tcl build/out/tt_027C_1v80 build/synth"
	$(BIN)/python synth/check_mapped.py build/synth/gated_shift.mapped.json \
	  --liberty build/out/tt_027C_1v80/sky130_fd_sc_hd__dfxtp_1.lib \
	  --liberty build/out/tt_027C_1v80/sky130_fd_sc_hd__dlclkp_2.lib
