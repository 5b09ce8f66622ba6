# ==============================================================================
#  yield.mk
#  Residual-offset yield of the model over seeded draws
# ==============================================================================

BUILD   ?= build
VENV    ?= .venv
SIGNOFF ?= signoff

YIELD_DRAWS   ?= 10000
YIELD_WORKERS ?= 8
YIELD_CORNERS ?= tt ss_cold ff_hot
YIELD_PYTHON  ?= $(VENV)/bin/python
YIELD_WORK    ?= $(BUILD)/yield
YIELD_RST     ?= doc/yield.rst
YIELD_PNG     ?= doc/yield.png

# Made by the main Makefile's model, layout, extract and venv rules
YIELD_INPUTS  := $(BUILD)/model/ossad_buffer.osdi \
                 $(BUILD)/gds/ossad_opamp.gds $(BUILD)/gds/ossad_trimdac.gds \
                 $(BUILD)/extract/ossad_opamp.spice \
                 $(VENV)/.installed

# ------------------------------------------------------------------------------
#  Targets
# ------------------------------------------------------------------------------
.PHONY: yield

# The model bench runs first, at every corner side by side in its own folder,
# then the latch bench over 30 mismatch samples, whose sigma the draws use.
# A missed row of its own does not stop the yield run, but a missing or stale
# model_params.spice does: the stamp lets yield.py tell a rewritten file.
YIELD_BENCH   := $(YIELD_WORK)/bench
YIELD_COMMA   := ,
YIELD_LIST    := $(subst $(eval) ,$(YIELD_COMMA),$(strip $(YIELD_CORNERS)))

yield: $(YIELD_INPUTS)
	@mkdir -p $(YIELD_WORK)
	touch $(YIELD_WORK)/bench.stamp
	$(SIGNOFF) sim signoff/ossad.toml model --corner $(YIELD_LIST) \
	  -j $(words $(YIELD_CORNERS)) --out $(YIELD_BENCH) > $(YIELD_WORK)/bench.log 2>&1 \
	  || echo "model bench reported a failure, see $(YIELD_WORK)/bench.log"
	$(SIGNOFF) sim signoff/ossad.toml latch --corner $(YIELD_LIST) --samples 30 \
	  -j $(words $(YIELD_CORNERS)) --out $(YIELD_WORK)/latch > $(YIELD_WORK)/latch.log 2>&1 \
	  || echo "latch bench reported a failure, see $(YIELD_WORK)/latch.log"
	$(YIELD_PYTHON) scripts/yield.py --corners $(YIELD_CORNERS) \
	  --draws $(YIELD_DRAWS) --workers $(YIELD_WORKERS) \
	  --runs $(YIELD_BENCH)/spec/model --newer-than $(YIELD_WORK)/bench.stamp \
	  --latch-log $(YIELD_WORK)/latch.log \
	  --work $(YIELD_WORK) --rst $(YIELD_RST) --png $(YIELD_PNG)
