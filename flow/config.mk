# ORFS design configuration for palisade_ctrl on ihp-sg13g2

export DESIGN_NAME = palisade_ctrl
export DESIGN_NICKNAME = palisade_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/palisade_ctrl.sv $(DESIGN_DIR)/../rtl/sar_cal.sv
export SDC_FILE = $(DESIGN_DIR)/palisade_ctrl.sdc

# slow and fast corners in one session, so that both get repaired
export CORNERS = slow fast

export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# post-route fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
