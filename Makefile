# bodkin-ilcm
CORNER ?= tt
PYTHON ?= .venv/bin/python
CONFIG := signoff/ilcm.toml
SIGNOFF ?= signoff

.PHONY: venv loop loop-behavioural blocks logic-fits ring-table model crossings budget wires2x flow datasheet rtl-test unit-test signoff test pending plots

venv: .venv/bin/python

.venv/bin/python: requirements.txt
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install --quiet --no-input -r requirements.txt
	touch $@

loop: venv
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

loop-behavioural: venv
	$(PYTHON) benches/loop_behavioural.py

# the block benches and the model fit at one corner, each in its own run folder; no bench reads another's
BLOCKS := build/blocks_$(CORNER)
FITTED := $(BLOCKS)/model/spec/model/$(CORNER)/model_parameters.txt

blocks: venv
	for bench in bias ring conv div model; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) --out $(BLOCKS)/$$bench \
	        || echo "make blocks: the $$bench bench exited $$?"; \
	done
	test -f $(FITTED)
	@echo "make blocks: the model's parameters fitted at $(CORNER) are in $(FITTED)"

# the logic bench's fits at tt, ss and ff, from the model bench on the committed circuits
logic-fits: venv
	$(PYTHON) tools/logic_fits.py

# the ring bench on the whole 16 x 3 tuning table, recorded in runs/
ring-table: venv
	RING_TABLE=runs/ring_table_$(CORNER).md $(SIGNOFF) sim $(CONFIG) ring --corner $(CORNER) --out build/ring_table_$(CORNER)

model: venv
	bash tb/run_logic.sh
	bash tb/run_scale.sh
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

crossings: venv
	$(PYTHON) tools/crossings.py

# every analog bench at tt, ss and ff with the wire loads doubled, into runs/wires2x.md (outside CI)
wires2x: venv
	$(PYTHON) tools/wires2x.py $(WIRES2X_ARGS)

budget flow datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

rtl-test:
	bash tb/run_track.sh
	bash tb/run_reset.sh
	bash tb/run_start.sh
	bash benches/cosim/build.sh
	ngspice -b benches/cosim/smoke.sp

unit-test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending

plots: venv
	for corner in tt ss ff; do $(PYTHON) tools/plot_tuning.py --corner $$corner || exit 1; done
	$(PYTHON) tools/plot_lock.py

test: unit-test rtl-test signoff pending
