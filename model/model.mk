# The Verilog-A model of kuscap: included by the Makefile, or run alone from the
# project root (make -f model/model.mk model).
#   make model      OpenVAF compiles model/kuscap.va to build/model/kuscap.osdi (not committed)
#   make model_tt   the model alone in the bench fixture at tt with its typical defaults
#                   (tools/model_run.py: corner_hz, ecg_err_pct), in build/model/tt/

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
OPENVAF ?= openvaf
MODEL_OSDI := build/model/kuscap.osdi

.PHONY: model model_tt

model: $(MODEL_OSDI)

# compiled into a temporary name first, so that a failed compile leaves no old model behind
$(MODEL_OSDI): model/kuscap.va
	@command -v $(OPENVAF) >/dev/null || { echo "model: $(OPENVAF) not found"; exit 1; }
	@mkdir -p build/model
	rm -f $@ $@.tmp
	$(OPENVAF) model/kuscap.va -o $@.tmp || { rm -f $@.tmp; echo "model: openvaf failed on model/kuscap.va"; exit 1; }
	@test -s $@.tmp || { echo "model: openvaf wrote no $@"; exit 1; }
	mv $@.tmp $@

model_tt: $(MODEL_OSDI)
	$(PYTHON) tools/model_run.py --header model/tt.spice --run build/model/tt
