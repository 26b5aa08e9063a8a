FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export PLATFORM           = asap7
export DESIGN_NAME        = pumice_logic
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(PROJECT_DIR)/rtl/, calibration_pkg.sv sync2.sv div_counter.sv word_cdc.sv \
                              regs.sv band_search.sv gain_trim.sv lock_detect.sv sequencer.sv mash111.sv pumice_logic.sv)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# CORNERS
# Synthesis maps at the slow corner; the platform's default is the fast one
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20

# FLOORPLAN
export CORE_UTILIZATION   = 40
