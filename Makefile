# escarp-bench: `make run` is the main job and `make test` is what CI runs.
PY      ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
JOBS    ?=
J       := $(if $(JOBS),-j $(JOBS),)
export OMP_NUM_THREADS := 1
# Run the package from this folder, never through the editable install, so that a copy of the
# project (a signoff fault) runs its own patched code.
ESCARP  := $(BIN)/python -m escarp.cli

.PHONY: venv run test unit signoff pending samples cases csm playback clean

$(BIN)/escarp: pyproject.toml
	$(PY) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e ".[test]"
	touch $@

venv: $(BIN)/escarp

# Build every cells/*.toml at changes/reference.toml
run: venv
	$(ESCARP) build --change changes/reference.toml $(J)

# Run the unit tests that need no build
unit: venv
	$(BIN)/python -m pytest -v -m "not built"

signoff: run
	signoff run signoff/escarp.toml

pending: venv
	$(ESCARP) pending signoff/pending --root .

# Run the unit tests, the build, signoff, the pending list, synth and the built-library tests.
# The list is printed even when signoff fails, and an accuracy gate standing on it fails the target.
test: unit run
	signoff run signoff/escarp.toml; s=$$?; $(ESCARP) medians; \
	$(ESCARP) pending signoff/pending --root .; p=$$?; \
	$(MAKE) --no-print-directory synth; y=$$?; $(BIN)/python -m pytest -v -m built; t=$$?; \
	echo "make test: signoff $$s, pending $$p, synth $$y, built-library tests $$t"; \
	test $$s -eq 0 -a $$p -eq 0 -a $$y -eq 0 -a $$t -eq 0

# Build the CLK-to-Q CSM alone (`run` builds it too for every cell whose file sets csm)
csm: venv
	$(ESCARP) csm --change changes/reference.toml $(J)

# Write the playback subcircuits again from the written CSM files
playback: venv
	for f in build/out/*/*.csm.json; do $(ESCARP) playback $$f || exit 1; done

# Render the unseen waveforms under tests/cases/<corner>/
cases: venv
	$(ESCARP) cases --change changes/reference.toml

# Copy the Liberty samples to commit, which signoff's [[rebuilt]] holds to a fresh build
samples: run
	mkdir -p lib/tt_027C_1v80
	cp build/out/tt_027C_1v80/*.lib lib/tt_027C_1v80/

clean:
	rm -rf build

# Map synth/gated_shift.v onto the Liberty files that `make run` wrote and check the cells.
# -e '.*' makes every Yosys warning an error. The target does not run the build again, because the
# CSM fits are not cached, so a missing Liberty file fails it.
.PHONY: synth
synth: venv
	test -f build/out/tt_027C_1v80/sky130_fd_sc_hd__dfxtp_1.lib -a -f build/out/tt_027C_1v80/sky130_fd_sc_hd__dlclkp_2.lib
	rm -f build/synth/gated_shift.mapped.v build/synth/gated_shift.mapped.json build/synth/stat.txt
	mkdir -p build/synth
	yosys -q -e '.*' -l build/synth/yosys.log -p "tcl synth/map.tcl build/out/tt_027C_1v80 build/synth"
	$(BIN)/python synth/check_mapped.py build/synth/gated_shift.mapped.json \
	  --liberty build/out/tt_027C_1v80/sky130_fd_sc_hd__dfxtp_1.lib \
	  --liberty build/out/tt_027C_1v80/sky130_fd_sc_hd__dlclkp_2.lib
