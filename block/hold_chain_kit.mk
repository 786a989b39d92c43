include $(dir $(lastword $(MAKEFILE_LIST)))hold_chain.mk

# the same chain with the project's hold cell dont_use, so that hold repair has only the kit's dlygates
export DONT_USE_CELLS += upd_hold1_1
