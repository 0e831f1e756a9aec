# snarl_demo_ref on sky130_fd_sc_hd

export DESIGN_NAME = snarl_demo_ref
export DESIGN_NICKNAME = snarl_demo_ref
export PLATFORM = sky130hd

export VERILOG_FILES = $(SNARL_ROOT)/block/snarl_demo_ref.v
export SDC_FILE = $(SNARL_ROOT)/block/generic.sdc

# Synthesise for area, because the block is compared with snarl_demo by its
# area. The platform's adder map stays, so the sums use fa_1 and ha_1.
export ABC_AREA = 1

# Core and die from the driver, sized from the synthesised cell area at
# snarl_demo's utilisation
export CORE_AREA = $(SNARL_HD_CORE)
export DIE_AREA = $(SNARL_HD_DIE)

# Global placement refuses a target density below the core's utilisation,
# which the taps raise to 0.66
export PLACE_DENSITY = 0.75

# Leave the ports unbuffered, as in snarl_demo
export DONT_BUFFER_PORTS = 1

# The platform's grid has a met5 offset that does not fit a core this small
export PDN_TCL = $(SNARL_ROOT)/block/hd/pdn.tcl
