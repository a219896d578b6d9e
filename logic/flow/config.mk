# Decoder on sky130hd

# Locate the project and the kit
# The flow unsets the caller's environment in every sub-make and passes on only its
# command line, so PDK_ROOT must be given there and the project is found from DESIGN_CONFIG.
ifeq ($(PDK_ROOT),)
  $(error PDK_ROOT must be set on the make command line)
endif
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
KIT_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = decoder
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/logic/decoder.sv
export SDC_FILE = $(PROJECT_ROOT)/logic/flow/constraints.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# Synthesis
# Leave the code increment to ABC, because the half-adder cells gave a slower path.
# Keep out the OR gates and the three- and four-input NORs, because their series PMOS
# make them two to four times slower than a NAND at the slow corner (or3_1 1.09 ns
# against nand3_1 0.32 ns into 10 fF). ABC maps on the typical Liberty, where the gap is
# smaller, and put them on the critical paths.
export ADDER_MAP_FILE :=
export DONT_USE_CELLS += sky130_fd_sc_hd__or2* sky130_fd_sc_hd__or3* sky130_fd_sc_hd__or4* \
  sky130_fd_sc_hd__nor3* sky130_fd_sc_hd__nor4*

# Timing corners
# Take the cold Liberty at both ends, because on SKY130 a gate is slowest cold at the
# low supply and fastest cold at the high one. The kit has 1.60 and 1.95 V, the nearest
# to the 1.62 and 1.98 V of the supply range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair margins
# Repair setup 0.3 ns past zero, because the routed parasitics took back about 0.1 ns
# of what the repairs gained on estimated wires (-0.11 ns after the tree and -0.19 ns
# routed, on a decoder that decoded after its registers).
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
# Keep the pins 4 um clear of the core, because the power straps' via stacks at the core
# edge otherwise sit within met3 spacing of the pins, which took the detailed router
# 21 iterations and half an hour to clear.
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Port buffers and clock tree
# Leave the ports unbuffered and build the tree from clkbuf_1, because a port buffer and
# the default clkbuf_16 each cost about 0.3 ns of the 3 ns output budget at the slow corner.
# The repair sizes the last gate of each output for its load instead.
export DONT_BUFFER_PORTS = 1
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1
