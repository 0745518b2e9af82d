# ----------------------------------------------------------------------------
# config8.mk  OpenROAD flow settings of the eight-channel control
# ----------------------------------------------------------------------------

CTRL_CHANNELS = 8

include $(dir $(lastword $(MAKEFILE_LIST)))config.mk
