PYTHON ?= python3

.PHONY: all test clean
all: rtl-cosim

include $(wildcard mk/*.mk)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
