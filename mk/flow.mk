.PHONY: flow

# the stock OpenROAD flow on cal_ctrl, slow and fast corners, into build/flow
flow:
	@mkdir -p build/flow
	@SIGNOFF_DIR=build/flow $(PYTHON) benches/flow.py > build/flow/figures.log; status=$$?; cat build/flow/figures.log; exit $$status
