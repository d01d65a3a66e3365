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
	@echo "make model        the real-number model alone at each corner"
	@echo "make model-params model parameters from block simulations (model-params-update commits them)"
	@echo "make logic-bench  the calibration logic's testbench around the model"
	@echo "make flow         OpenROAD flow of the calibration logic"
	@echo "make plots        the datasheet's plots (model-plots for the model's two)"
	@echo "make clean        remove build/"

include $(wildcard mk/*.mk)

clean:
	rm -rf $(BUILD) spec
