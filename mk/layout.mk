PYTHON_EXE ?= python3
LAYOUT_BUILD := build/gds

.PHONY: layout layout-gds layout-plot

# the fine buffer core and the sampling switch of its bench, from the kit's pcells
layout: layout-gds build/extracted/buffer_fine_merged.spice

layout-gds: $(LAYOUT_BUILD)/buffer_fine.gds $(LAYOUT_BUILD)/switch_tg.gds

$(LAYOUT_BUILD)/%.gds: layout/%.py layout/kit.py
	mkdir -p $(LAYOUT_BUILD)
	$(PYTHON_EXE) $< $@

# the whole channel simulates the extracted core with its fingers merged
build/extracted/buffer_fine_merged.spice: $(LAYOUT_BUILD)/buffer_fine.gds layout/merge_fingers.py
	signoff extract signoff/buffer_fine.toml buffer_fine
	$(PYTHON) layout/merge_fingers.py build/extracted/buffer_fine.spice $@

# picture for the documentation, committed beside its generator
layout-plot: doc/buffer_fine_layout.png

doc/buffer_fine_layout.png: $(LAYOUT_BUILD)/buffer_fine.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@
