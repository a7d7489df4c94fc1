# ---------------------------------------------------------------------
# test.mk    Regression target for the Tcl layout library
# ---------------------------------------------------------------------

# Taken while this file is the last one read, so the target finds the
# project root whichever folder make was started from.
MILDLATCH_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

TCLSH ?= tclsh

.PHONY: test

test:
	cd $(MILDLATCH_ROOT) && $(TCLSH) tests/all.tcl
