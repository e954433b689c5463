LAYOUT_BUILD := build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-plot

layout: build/gds/olatap_array.gds

# magic loads any cell that it finds in its working folder, so every run starts from an empty one;
# the paths stay relative because a planted fault builds in a copy of the project
build/gds/olatap_array.gds: layout/olatap_array.tcl
	rm -rf $(LAYOUT_BUILD) $@
	mkdir -p $(LAYOUT_BUILD) build/gds
	cd $(LAYOUT_BUILD) && OLATAP_ARRAY_GDS=../gds/olatap_array.gds \
		magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/olatap_array.tcl < /dev/null > magic.log 2>&1 \
		|| (cat magic.log; false)
	test -f $@ || (cat $(LAYOUT_BUILD)/magic.log; false)

layout-plot: build/gds/olatap_array.gds
	$(KLAYOUT_PYTHON) layout/plot_layout.py array $< doc/array_layout.png
