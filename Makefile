SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/bocquad.toml
CORNER ?= tt
CORNERS := tt ss ff
SIM := build/signoff/bocquad.sim

.PHONY: test unit signoff lock tuning clean

# CI
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	@mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
	@echo "signoff/pending:"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -qE '^SIGNOFF (PASS|OPEN) '

# MAIN JOB
lock:
	signoff sim $(CONFIG) closed_loop --corner tt
	python3 bench/plot_lock.py $(SIM).closed_loop/spec/closed_loop/tt doc/lock_transient.png

# PLOTS
tuning:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "CORNER must be one of: $(CORNERS)" >&2; exit 2;; esac
	signoff sim $(CONFIG) ring_bands --corner $(CORNER)
	python3 bench/plot_tuning.py $(SIM).ring_bands/spec/ring_bands/$(CORNER) doc/tuning_curves.png

clean:
	rm -rf build
