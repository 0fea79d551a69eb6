CONFIG := signoff/bocquad.toml
CORNER ?= tt
N ?= 16
CORNERS := tt ss ff
SIM := build/signoff/bocquad.sim

.PHONY: test unit signoff lock plots tuning clean

# CI
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	@mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
	@echo "signoff/pending:"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -qE '^SIGNOFF (PASS|OPEN)$$'

# MAIN JOB
lock:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "CORNER must be one of: $(CORNERS)" >&2; exit 2;; esac
	@case "$(N)" in 10|11|12|13|14|15|16) ;; *) echo "N must be a whole number from 10 to 16" >&2; exit 2;; esac
	BOCQUAD_N=$(N) signoff sim $(CONFIG) closed_loop --corner $(CORNER)
	python3 bench/plot_lock.py $(SIM).closed_loop/spec/closed_loop/$(CORNER) doc/lock_transient.png

tuning:
	signoff sim $(CONFIG) ring_bands --corner tt
	python3 bench/plot_tuning.py $(SIM).ring_bands/spec/ring_bands/tt doc/tuning_curves.png

plots: lock tuning

clean:
	rm -rf build
