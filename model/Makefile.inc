# VERILOG-A MODEL
OPENVAF ?= openvaf
SIGNOFF ?= signoff
PYTHON ?= python3

MODEL_VA := model/nilecho_lna.va
MODEL_OSDI := build/model/nilecho_lna.osdi
MODEL_RECORDS := build/model-records

.PHONY: model model-records model-clean

model: $(MODEL_OSDI)

$(MODEL_OSDI): $(MODEL_VA)
	mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

# Gain curves and noise density, model against circuit at tt, outside CI.
model-records: $(MODEL_OSDI) ctrl layout
	rm -rf $(MODEL_RECORDS)
	$(SIGNOFF) sim signoff/nilecho.toml model --corner tt --samples 0 --out $(MODEL_RECORDS)/signoff
	$(PYTHON) model/records.py --run $(MODEL_RECORDS)/signoff/spec/model/tt --folder $(MODEL_RECORDS) \
		--output doc/model_records.md

model-clean:
	rm -rf build/model $(MODEL_RECORDS)
