# Coetherm build and checks

SHELL := /bin/bash
BUILD := build

.PHONY: all help sim test clean
all: help

help:
	@echo "make sim          whole channel at tt, figures and a plot from one run"
	@echo "make test         every test, then signoff run on each configuration"
	@echo "make rtl          calibration logic for d_cosim"
	@echo "make layout       drawn blocks into build/layout"
	@echo "make generated    netlists and fits typed out by scripts"
	@echo "make crossings    short benches at the crossings of the ranges"
	@echo "make clean        remove build/"

include $(wildcard mk/*.mk)

clean:
	rm -rf $(BUILD) spec
