.PHONY: model model_yield

YIELD_CORNERS := tt slow fast
# spec folder of a signoff run whose drift bench ran its seeds, and the words that name that run
SEEDS ?= build/signoff/norcab/spec
SEEDS_LABEL ?= $(SEEDS)

model: build/model/norcab.osdi

build/model/norcab.osdi: model/norcab.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# a thousand mismatch draws through the model fitted at each corner, beside the seeds of $(SEEDS)
model_yield: $(YIELD_CORNERS:%=build/yield/%/norcab_fit.mod)
	$(PYTHON) scripts/model_yield.py build/yield $(SEEDS) "$(SEEDS_LABEL)" > build/yield/model_yield.log
	cp build/yield/model_yield.log runs/model_yield.log
	@cat runs/model_yield.log

build/yield/%/norcab_fit.mod: model/norcab.va benches/model.py norcab/model.py
	@mkdir -p $(@D)
	$(SIGNOFF) sim signoff/norcab.toml model --corner $* --samples 0 --out build/yield/sim_$* > build/yield/$*.log
	cp build/yield/sim_$*/spec/model/$*/norcab_fit.mod $@
