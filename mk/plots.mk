.PHONY: plots

# the datasheet's plots in doc/, from the model and from signoff sim runs at tt and slow
plots: all
	$(PYTHON) -m doc.plots
