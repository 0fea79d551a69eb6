SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/bocquad.toml
CORNER ?= tt
CORNERS := tt ss ff
SIM := build/signoff/bocquad.sim

.PHONY: test unit signoff lock tuning noise-plot model-params pump-table clean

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
# OUT gives the run its own folder. Only tt writes the committed plot unless PLOT names another file.
LOCK_OUT = $(if $(OUT),$(OUT),$(SIM).closed_loop)
LOCK_RUN = $(LOCK_OUT)/spec/closed_loop/$(CORNER)
PLOT ?= $(if $(filter tt,$(CORNER)),doc/lock_transient.png,$(LOCK_RUN)/lock_transient.png)

lock:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "CORNER must be one of: $(CORNERS)" >&2; exit 2;; esac
	signoff sim $(CONFIG) closed_loop --corner $(CORNER) $(if $(OUT),--out $(OUT)); status=$$?; \
	python3 bench/plot_lock.py $(LOCK_RUN) $(PLOT) && exit $$status

# MODEL PARAMETERS
# A bench whose rows miss still leaves its parameters, so only a missing file stops the copy.
model-params:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "CORNER must be one of: $(CORNERS)" >&2; exit 2;; esac
	rm -f build/loop_model_$(CORNER)/spec/loop_model/$(CORNER)/params.txt
	-signoff sim $(CONFIG) loop_model --corner $(CORNER) --out build/loop_model_$(CORNER)
	@mkdir -p model/params
	cp build/loop_model_$(CORNER)/spec/loop_model/$(CORNER)/params.txt model/params/$(CORNER).txt

pump-table: model/params/tt.txt model/params/ss.txt model/params/ff.txt
	@mkdir -p rtl
	python3 bench/loop_model.py --pump-table model/params/tt.txt model/params/ss.txt model/params/ff.txt --output rtl/bocquad_pump_table.sv

# PLOTS
tuning:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "CORNER must be one of: $(CORNERS)" >&2; exit 2;; esac
	signoff sim $(CONFIG) ring_bands --corner $(CORNER)
	python3 bench/plot_tuning.py $(SIM).ring_bands/spec/ring_bands/$(CORNER) doc/tuning_curves.png

# The jitter row sits at ss, so the plot comes from a loop_model run there.
noise-plot:
	rm -f build/loop_model_ss/spec/loop_model/ss/budget.json
	-signoff sim $(CONFIG) loop_model --corner ss --out build/loop_model_ss
	python3 model/budget.py build/loop_model_ss/spec/loop_model/ss/budget.json --plot doc/phase_noise.png

clean:
	rm -rf build
