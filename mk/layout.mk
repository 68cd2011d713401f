PYTHON_EXE ?= python3
LAYOUT_BUILD := build/gds

.PHONY: layout layout-plot

# the fine buffer core and the sampling switch of its bench, from the kit's pcells
layout: $(LAYOUT_BUILD)/buffer_fine.gds $(LAYOUT_BUILD)/switch_tg.gds

$(LAYOUT_BUILD)/%.gds: layout/%.py
	mkdir -p $(LAYOUT_BUILD)
	$(PYTHON_EXE) $< $@

# picture for the documentation, committed beside its generator
layout-plot: doc/buffer_fine_layout.png

doc/buffer_fine_layout.png: $(LAYOUT_BUILD)/buffer_fine.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@
