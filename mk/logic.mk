# ==============================================================================
#  logic.mk
#  Calibration logic: co-simulation image and kit-cell netlist
# ==============================================================================

BUILD   ?= build
PYTHON  ?= python3
IVERILOG ?= iverilog
YOSYS   ?= yosys

LOGIC_RTL      := rtl/ossad_cal.sv
LOGIC_COSIM    := rtl/ossad_cal_cosim.sv
LOGIC_VVP      := $(BUILD)/rtl/ossad_cal_cosim.vvp
LOGIC_JSON     := $(BUILD)/rtl/ossad_cal.json
LOGIC_SPICE    := $(BUILD)/rtl/ossad_cal.spice
LOGIC_NETGEN   := scripts/spice_from_yosys.py

LOGIC_HD       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_LIBERTY  := $(LOGIC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_CELLS    := $(LOGIC_HD)/spice/sky130_fd_sc_hd.spice

LOGIC_PINS     := VDDD VSSD CLK EN CMP BIAS_EN TRK CAL FB ZERO \
                  B5 B4 B3 B2 B1 B0 HALF STROBE READY \
                  TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

# Probe and lpflow cells are kept out, as in the kit's own flow
LOGIC_DONT_USE := -dont_use sky130_fd_sc_hd__probe* \
                  -dont_use sky130_fd_sc_hd__lpflow_*

# ------------------------------------------------------------------------------
#  Yosys script
# ------------------------------------------------------------------------------
# The flops get a kit clock buffer where the flow would build its clock tree,
# so the transistor netlist does not hang 35 clock pins on the bench's CLK
# inverter.
LOGIC_YOSYS := \
  read_liberty -lib $(LOGIC_LIBERTY); \
  read_slang $(LOGIC_RTL) --top ossad_cal; \
  hierarchy -check -top ossad_cal; \
  synth -top ossad_cal -flatten; \
  dfflibmap -liberty $(LOGIC_LIBERTY) $(LOGIC_DONT_USE); \
  abc -liberty $(LOGIC_LIBERTY) $(LOGIC_DONT_USE); \
  opt_clean -purge; \
  setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__dfxtp_1/w:CLK; \
  clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A; \
  opt_clean -purge; \
  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI \
          -locell sky130_fd_sc_hd__conb_1 LO; \
  insbuf -buf sky130_fd_sc_hd__buf_2 A X; \
  opt_clean -purge; \
  check -assert; \
  tee -o $(BUILD)/rtl/ossad_cal.stat stat -liberty $(LOGIC_LIBERTY); \
  write_json $(LOGIC_JSON)

# ------------------------------------------------------------------------------
#  Targets
# ------------------------------------------------------------------------------
.PHONY: logic synth

logic: $(LOGIC_VVP)

synth: $(LOGIC_SPICE)

$(LOGIC_VVP): $(LOGIC_RTL) $(LOGIC_COSIM)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s ossad_cal_cosim -o $@ $(LOGIC_RTL) $(LOGIC_COSIM)

# abc can hang when TMPDIR points at an unusual place, so it is set here
$(LOGIC_JSON): $(LOGIC_RTL) $(LOGIC_LIBERTY) mk/logic.mk
	@mkdir -p $(@D)
	TMPDIR=/tmp $(YOSYS) -q -l $(BUILD)/rtl/ossad_cal.yosys.log \
	  -p "$(LOGIC_YOSYS)"

$(LOGIC_SPICE): $(LOGIC_JSON) $(LOGIC_NETGEN) $(LOGIC_CELLS)
	$(PYTHON) $(LOGIC_NETGEN) $(LOGIC_JSON) --kit $(LOGIC_CELLS) \
	  --top ossad_cal --pins "$(LOGIC_PINS)" -o $@
