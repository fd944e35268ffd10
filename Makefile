# escarp-bench: thin targets (architecture §8). `make run` is the main job; `make test` is what CI runs.
PY      ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
JOBS    ?=
J       := $(if $(JOBS),-j $(JOBS),)
export OMP_NUM_THREADS := 1

.PHONY: venv run test unit signoff pending clean

$(BIN)/escarp: pyproject.toml
	$(PY) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e ".[test]"
	touch $@

venv: $(BIN)/escarp

# The embedded default: every cells/*.toml at changes/reference.toml.
run: venv
	$(BIN)/escarp build --change changes/reference.toml $(J)

unit: venv
	$(BIN)/python -m pytest -q

signoff: run
	signoff run signoff/escarp.toml

pending: venv
	$(BIN)/escarp pending signoff/pending

# Unit tests, the main job, signoff whole, then the list of what is unmet or not built; the list
# is printed even when signoff fails, and an accuracy gate standing on it fails the target.
test: unit run
	signoff run signoff/escarp.toml; s=$$?; $(BIN)/escarp medians; \
	$(BIN)/escarp pending signoff/pending; p=$$?; test $$s -eq 0 -a $$p -eq 0

clean:
	rm -rf build
